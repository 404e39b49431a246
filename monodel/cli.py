"""The monodel command."""

import argparse
import sys

from monodel import design as design_mod

PENDING = {
    "handover": "the hand-over views",
    "report": "the power comparison and Table 2 reports",
}


def cmd_render(args):
    from monodel import render

    d = design_mod.load(args.design)
    out = render.write(d, args.build)
    print(f"render: wrote {out} and the benches under {args.build}/benches")
    return 0


def cmd_layout(args):
    from monodel import limits
    from monodel.layout import run

    d = design_mod.load(args.design)
    gds, lef, area = run.layout(d, args.build)
    print(f"layout: wrote {gds} and {lef}")
    row = limits.load()["area"]
    met, share = limits.margin(row, area)
    print(f"layout: area_um2 = {area:.1f}, limit {row['max']}, margin {100 * share:.0f} %{'' if met else ', NOT MET'}")
    return 0


def cmd_pending(args):
    print(f"monodel {args.verb}: {PENDING[args.verb]} is not built yet (see signoff/pending)", file=sys.stderr)
    return 1


# Verbs with their own argument parsers
OWN = {"characterise": "monodel.char", "fit": "monodel.model.fit", "size": "monodel.size", "verify": "monodel.verify"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] in OWN:
        import importlib

        return importlib.import_module(OWN[argv[0]]).main(argv[1:])

    parser = argparse.ArgumentParser(prog="monodel", description="Sizing of digitally controlled ring oscillators")
    verbs = parser.add_subparsers(dest="verb", required=True)

    # Listed for the help only; main hands them to their own parsers above
    verbs.add_parser("characterise", help="characterise unit branches and gates into data/char")
    verbs.add_parser("fit", help="fit the per-branch delay model into models/")
    verbs.add_parser("size", help="size a ring from a target file over every characterised point")
    verbs.add_parser("verify", help="predict every code from the extracted layout and compare it with a sweep")

    p = verbs.add_parser("render", help="write the netlists of a design under build/")
    p.add_argument("design")
    p.add_argument("--build", default="build")
    p.set_defaults(func=cmd_render)

    p = verbs.add_parser("layout", help="draw the GDS and LEF of a design under build/")
    p.add_argument("design")
    p.add_argument("--build", default="build")
    p.set_defaults(func=cmd_layout)

    for verb, what in PENDING.items():
        p = verbs.add_parser(verb, help=f"{what} (not built yet)")
        p.add_argument("rest", nargs="*")
        p.set_defaults(func=cmd_pending)

    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except design_mod.DesignError as err:
        print(f"monodel {args.verb}: {err}", file=sys.stderr)
        return 2
    except RuntimeError as err:
        print(f"monodel {args.verb}: failed: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
