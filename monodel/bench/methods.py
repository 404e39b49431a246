"""Second methods for the run500 figures, the sweep's period and the period jitter."""

import argparse
import math
import re
import sys
from pathlib import Path

from monodel.bench import commit, crosscheck, probe, sweep

CORNERS = ("tt", "ss", "ff")
PERIOD_PCT = 0.1
IDD_PCT = 25.0
JITTER_PCT = 30.0
OFFSET_HZ = 1e6
TARGET_MHZ = 500.0
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class MethodsError(ValueError):
    """A run whose figures or tables are missing or garbled."""


def figures(log, names):
    """Return {name: value} of the figures a bench printed into its log; fail on a missing or garbled one."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as err:
        raise MethodsError(f"{log}: {err}") from err
    return parse_figures(text, names, log)


def parse_figures(text, names, where):
    """Return {name: value} of the named figures in a bench's output; fail on a missing, repeated or garbled one."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise MethodsError(f"{where}: {name} printed twice")
            try:
                found[name] = float(value)
            except ValueError as err:
                raise MethodsError(f"{where}: {name} = {value} is not a number") from err
    missing = [n for n in names if n not in found]
    if missing:
        raise MethodsError(f"{where}: no {', '.join(missing)}")
    return found


def split(code, nf):
    """Return (c, f) of a whole code."""
    if code != int(code) or code < 0:
        raise MethodsError(f"code {code} is not a whole code")
    return int(code) >> nf, int(code) & ((1 << nf) - 1)


def nearest(table, target=TARGET_MHZ):
    """Return the code of a per-code period table whose frequency lies nearest the target."""
    if not table:
        raise MethodsError("the sweep table holds no code")
    return min(table, key=lambda code: abs(1e6 / table[code] - target))


def difference_pct(value, reference):
    """Return value less reference as a percentage of the reference."""
    if reference <= 0:
        raise MethodsError(f"reference {reference} is not positive")
    return 100.0 * (value - reference) / reference


def compare_code(table, code, tie_mhz):
    """Return (sweep's nearest code, its distance, the distance of code, met) from a per-code period table.

    A different code is met only as a near tie, its distance within tie_mhz of the least.
    """
    if code not in table:
        raise MethodsError(f"the sweep has no code ({code[0]},{code[1]})")
    best = nearest(table)
    least = abs(1e6 / table[best] - TARGET_MHZ)
    distance = abs(1e6 / table[code] - TARGET_MHZ)
    return best, least, distance, code == best or distance - least <= tie_mhz


def white_fm_jitter_ps(pn_dbc, f_mhz, offset_hz=OFFSET_HZ):
    """Return the RMS period jitter in ps of white FM noise of L(f) = f0^3 sigma_T^2 / f^2, from L at an offset."""
    if f_mhz <= 0 or offset_hz <= 0:
        raise MethodsError(f"carrier {f_mhz} MHz or offset {offset_hz} Hz is not positive")
    f0 = f_mhz * 1e6
    return math.sqrt(10 ** (pn_dbc / 10) * offset_hz ** 2 / f0 ** 3) * 1e12


def jitter_row(run, corner="tt"):
    """Return the pnoise bench's white phase noise as a period jitter beside the jitter bench's figure."""
    spec = Path(run) / "spec"
    pn = figures(spec / "pnoise" / corner / "command.log", ("pn_white_1mhz_dbc", "f_mhz"))
    jitter = figures(spec / "jitter" / corner / "command.log", ("period_jitter_ps",))
    return {"corner": corner, "pn_white_dbc": pn["pn_white_1mhz_dbc"], "f_mhz": pn["f_mhz"],
            "pn_jitter_ps": white_fm_jitter_ps(pn["pn_white_1mhz_dbc"], pn["f_mhz"]),
            "period_jitter_ps": jitter["period_jitter_ps"]}


def judge_jitter(row, pct=JITTER_PCT):
    """Add the difference of the jitter from phase noise against the jitter bench's, and its verdict."""
    row["jitter_pct"] = difference_pct(row["pn_jitter_ps"], row["period_jitter_ps"])
    row["jitter_met"] = abs(row["jitter_pct"]) <= pct
    return row


def corner_rows(run, corner):
    """Return the run500 figures and the sweep table of one corner of a signoff run folder."""
    spec = Path(run) / "spec"
    run500 = figures(spec / "run500" / corner / "run.log", ("code", "f_mhz", "idd_ua"))
    table = sweep.read_table(spec / "sweep" / corner / sweep.TABLE)
    return run500, table


def judge(rows, period_pct=PERIOD_PCT, idd_pct=IDD_PCT):
    """Add the verdicts to each corner's row; return the worst period and idd differences with their corners."""
    tie_mhz = TARGET_MHZ * period_pct / 100
    for row in rows:
        code = (row["corner"], *row["code"])
        try:
            row["period_pct"] = crosscheck.compare({row["corner"]: row["table"]}, {code: (row["probe_mhz"], None)})[0][5]
        except crosscheck.CrosscheckError as err:
            raise MethodsError(str(err)) from err
        row["idd_pct"] = difference_pct(row["idd_ua"], row["lumped_ua"])
        row["nearest"], row["least_mhz"], row["distance_mhz"], row["code_met"] = compare_code(
            row["table"], row["code"], tie_mhz)
        row["period_met"] = abs(row["period_pct"]) <= period_pct
        row["idd_met"] = abs(row["idd_pct"]) <= idd_pct
    worst_period = max(rows, key=lambda r: abs(r["period_pct"]))
    worst_idd = max(rows, key=lambda r: abs(r["idd_pct"]))
    return worst_period, worst_idd


def _pair(code):
    return f"({code[0]},{code[1]})"


def report(rows, where, jitter=None):
    lines = [
        "# Second methods for run500 and the sweep",
        "",
        "<!-- Generated by `python -m monodel.bench.methods` (make methods) from a signoff run; do not edit. -->",
        "",
        f"Each row compares a figure of the signoff run with a second simulation of the same code, from {where}.",
        "The code is run500's code nearest 500 MHz at that corner. The probe bench times ten periods of OUT at",
        "static code inputs, against the sweep's kept period of that code. The lumped bench runs the",
        "schematic with pre_layout=0 and every extracted wiring capacitor to ground at both of its nets,",
        "against run500's supply current. Each difference is the signoff run's figure less the second",
        "method's, over the second method's.",
        "",
        "| Corner | run500 code | Sweep's nearest | Sweep period (ps) | Probe period (ps) | Difference | run500 idd (uA) | Lumped idd (uA) | Difference | Lumped f (MHz) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        lines.append(
            f"| {r['corner']} | {_pair(r['code'])} | {_pair(r['nearest'])} | {r['sweep_ps']:.2f} | "
            f"{1e6 / r['probe_mhz']:.2f} | {r['period_pct']:+.3f} % | {r['idd_ua']:.1f} | {r['lumped_ua']:.1f} | "
            f"{r['idd_pct']:+.1f} % | {r['lumped_mhz']:.1f} |")
    lines += [
        "",
        f"The limits are {PERIOD_PCT} % for the period, {IDD_PCT:g} % for idd, and the sweep's nearest code for",
        f"run500's code (another code only as a tie within {TARGET_MHZ * PERIOD_PCT / 100:g} MHz of the least distance).",
    ]
    if jitter:
        lines += [
            "",
            "## Period jitter",
            "",
            "The pnoise bench's white phase noise at 1 MHz is taken as white FM noise, L(f) = f0^3 sigma_T^2 / f^2,",
            "and the period jitter sigma_T it gives is compared with the jitter bench's RMS period jitter from the",
            "same run. The difference is the figure from phase noise less the jitter bench's, over the latter's.",
            "",
            "| Corner | f0 (MHz) | White L(1 MHz) (dBc/Hz) | sigma_T from L (ps) | Jitter bench (ps) | Difference |",
            "|---|---|---|---|---|---|",
            f"| {jitter['corner']} | {jitter['f_mhz']:.2f} | {jitter['pn_white_dbc']:.2f} | "
            f"{jitter['pn_jitter_ps']:.4f} | {jitter['period_jitter_ps']:.4f} | {jitter['jitter_pct']:+.1f} % |",
            "",
            f"The limit is {JITTER_PCT:g} %.",
        ]
    return "\n".join(lines) + "\n"


def simulate(config, corner, code, log_dir):
    """Run the probe and lumped benches at one code of one corner; return their (f_mhz, idd_ua)."""
    c, f = code
    out = {}
    for bench in ("probe", "lumped"):
        log = Path(log_dir) / f"{bench}_{corner}.txt"
        log.write_text("")
        text = probe.run(config, bench, corner, [c], [f], log)
        table = probe.parse(text, bench)
        if (corner, c, f) not in table:
            raise MethodsError(f"{bench} at {corner} printed no figures for {_pair(code)}")
        out[bench] = table[(corner, c, f)]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.bench.methods", description=__doc__)
    parser.add_argument("--run", default="build/signoff/dco-conv", help="signoff run folder")
    parser.add_argument("--config", default="signoff/dco.toml")
    parser.add_argument("--design", default="designs/dco_conv.toml")
    parser.add_argument("--corner", action="append", default=[])
    parser.add_argument("--out", default="build/methods", help="folder for the logs and the report")
    parser.add_argument("--where", help="the run, for the report")
    args = parser.parse_args(argv)

    from monodel import design as design_mod

    corners = args.corner or list(CORNERS)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        nf = design_mod.load(args.design).nf
        rows = []
        for corner in corners:
            run500, table = corner_rows(args.run, corner)
            code = split(run500["code"], nf)
            if code not in table:
                raise MethodsError(f"the sweep at {corner} has no code {_pair(code)}")
            rows.append({"corner": corner, "code": code, "idd_ua": run500["idd_ua"], "table": table,
                         "sweep_ps": table[code]})
            print(f"methods: {corner}: run500 code {_pair(code)}, idd_ua {run500['idd_ua']:.2f}", flush=True)

        # Period jitter from the phase noise, which the run holds at tt only
        jitter = judge_jitter(jitter_row(args.run)) if "tt" in corners else None

        # One corner at a time, because signoff sim keeps one run folder a bench
        for row in rows:
            sims = simulate(args.config, row["corner"], row["code"], out)
            row["probe_mhz"] = sims["probe"][0]
            row["lumped_mhz"], row["lumped_ua"] = sims["lumped"]
        worst_period, worst_idd = judge(rows)
    except (MethodsError, probe.ProbeError, sweep.SweepError, design_mod.DesignError, OSError) as err:
        print(f"methods: failed: {err}", file=sys.stderr)
        return 1

    failed = []
    for r in rows:
        print(f"methods: {r['corner']} {_pair(r['code'])}: sweep {r['sweep_ps']:.2f} ps, probe "
              f"{1e6 / r['probe_mhz']:.2f} ps, {r['period_pct']:+.3f} %; idd {r['idd_ua']:.1f} uA, lumped "
              f"{r['lumped_ua']:.1f} uA, {r['idd_pct']:+.1f} %; sweep's nearest {_pair(r['nearest'])}")
        for what, met in (("period", r["period_met"]), ("idd", r["idd_met"]), ("code", r["code_met"])):
            if not met:
                failed.append(f"{what} at {r['corner']}")
    print(f"methods: largest period difference {worst_period['period_pct']:+.3f} % at {worst_period['corner']}, "
          f"largest idd difference {worst_idd['idd_pct']:+.1f} % at {worst_idd['corner']}")
    if jitter:
        print(f"methods: tt period jitter {jitter['pn_jitter_ps']:.4f} ps from white phase noise "
              f"{jitter['pn_white_dbc']:.2f} dBc/Hz at 1 MHz, jitter bench {jitter['period_jitter_ps']:.4f} ps, "
              f"{jitter['jitter_pct']:+.1f} %")
        if not jitter["jitter_met"]:
            failed.append("jitter at tt")
    path = out / "second_methods.md"
    path.write_text(report(rows, args.where or f"make methods at {commit()}", jitter))
    print(f"methods: wrote {path}")
    if failed:
        print(f"methods: FAIL: {', '.join(failed)}", file=sys.stderr)
        return 1
    print("methods: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
