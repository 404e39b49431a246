"""Code sweep in slices run side by side, then read as one."""

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from monodel import design as design_mod
from monodel.bench import sweep
from monodel.model import predict
from monodel.spice import TIME, RunError, simulate, spiceinit

ROOT = Path(__file__).resolve().parent.parent.parent
DECK = ROOT / "benches" / "sweep.sp"
SLICES = 8


def slices(first, last, count=SLICES):
    """Split codes first to last into at most count runs of whole codes, in order, as (start, last) pairs."""
    if last < first:
        raise RunError(f"no codes from {first} to {last}")
    total = last - first + 1
    count = max(1, min(count, total))
    bounds = [first + round(k * total / count) for k in range(count + 1)]
    return [(bounds[k], bounds[k + 1] - 1) for k in range(count)]


def deck(body, header, netlist, params):
    """Return a slice's deck: signoff's header, the netlist and the bench with its parameters set."""
    lines = body.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise RunError("the sweep bench has no title line")
    # The header sets vdd and any parameter given with --at; the slice's own values replace the latter
    kept = [h for h in header.rstrip().splitlines()
            if not any(re.match(rf"^\.param {name}\s*=", h) for name in params)]
    out = [lines[0], *kept, f".include {netlist}"]
    found = set()
    for line in lines[1:]:
        m = re.match(r"^\.param (\w+) = ", line)
        if m and m.group(1) == "vdd":
            continue
        if m and m.group(1) in params:
            line = f".param {m.group(1)} = {params[m.group(1)]}"
            found.add(m.group(1))
        out.append(line.replace("$ROOT", str(ROOT)))
    missing = set(params) - found
    if missing:
        raise RunError(f"the sweep bench sets no .param {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def merge(parts, nf):
    """Join the kept periods of consecutive slices; fail where a slice leaves a gap or overlaps the next."""
    kept = []
    for part in parts:
        if kept and part:
            before = (kept[-1].c << nf) + kept[-1].f
            after = (part[0].c << nf) + part[0].f
            if after != before + 1:
                raise RunError(f"slice starting at ({part[0].c},{part[0].f}) does not follow "
                               f"({kept[-1].c},{kept[-1].f})")
        kept.extend(part)
    return kept


def parameter(name, default):
    """Return a bench parameter from signoff's environment (SIGNOFF_<NAME>), else its default."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}", "")
    return int(float(text)) if text else default


def prediction(kept, predicted):
    """Print the share of codes predicted within the band and every code that misses; return the exit code."""
    simulated = {(p.c, p.f): p.f_mhz for p in kept}
    try:
        e = predict.compare(predicted, simulated)
    except predict.PredictError as err:
        print(f"sweep: failed: {err}", file=sys.stderr)
        return 1
    c, f = e["worst_code"]
    print(f"predict_within_10pct = {e['within_pct']:.2f}")
    print(f"sweep: predict_within_10pct over {e['codes']} codes; largest error {e['worst_err_pct']:+.2f} % at ({c},{f}), "
          f"median of the sizes {e['median_abs_pct']:.2f} %")
    for code in e["misses"]:
        print(f"sweep: prediction misses ({code[0]},{code[1]}): predicted {predicted[code]:.3f} MHz, "
              f"simulated {simulated[code]:.3f} MHz, error {e['errors'][code]:+.2f} %")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.bench.sweep_run", description=__doc__)
    parser.add_argument("--slices", type=int, default=SLICES, help="slices run side by side, one ngspice thread each")
    parser.add_argument("--resolution-ps", type=float, default=0.0,
                        help="a step that lowers the period by no more than this counts as a reversal")
    parser.add_argument("--design", required=True, help="design file of the swept cell")
    parser.add_argument("--predicted", required=True, help="folder of the predicted tables (DESIGN.CORNER.csv)")
    args = parser.parse_args(argv)

    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        netlist.read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        body = DECK.read_text()
        bits = len(re.findall(r"^vcode\d+ ", body, re.M))
        if bits == 0:
            raise RunError(f"{DECK} drives no code input")
        top = (1 << bits) - 1
        first, last = parameter("start", 0), parameter("last", top)
        hold, step_ps = parameter("hold", sweep.HOLD), parameter("step_ps", 10)
        parts = slices(first, last, args.slices)

        # Predicted table of this corner, read before simulating so that a missing one fails at once
        d = design_mod.load(args.design)
        corner = os.environ["SIGNOFF_CORNER"]
        path = Path(args.predicted) / f"{d.name}.{corner}.csv"
        predicted = predict.read_table(path, d, args.design)
        print(f"sweep: predicted frequencies from {path}", flush=True)
    except (KeyError, OSError, ValueError, RunError, design_mod.DesignError) as err:
        print(f"sweep: failed: {err}", file=sys.stderr)
        return 1

    # Slice folders, decks and .spiceinit
    folders = []
    for n, (start, end) in enumerate(parts):
        folder = run_dir / f"slice{n}"
        folder.mkdir(parents=True, exist_ok=True)
        params = {"start": start, "last": end, "hold": hold, "step_ps": step_ps}
        try:
            (folder / "run.sp").write_text(deck(body, header, netlist, params))
            (folder / ".spiceinit").write_text(spiceinit())
        except (OSError, RunError) as err:
            print(f"sweep: failed: {err}", file=sys.stderr)
            return 1
        folders.append(folder)
    print(f"sweep: codes {first} to {last} at {os.environ.get('SIGNOFF_CORNER', '?')}, {hold} periods a code, "
          f"{step_ps} ps step, in {len(parts)} slices", flush=True)

    # Slices side by side, one ngspice thread each
    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        futures = [pool.submit(simulate, f) for f in folders]
        errors = []
        for f in futures:
            try:
                f.result()
            except RunError as err:
                errors.append(str(err))
    if errors:
        print(f"sweep: failed: {'; '.join(errors)}", file=sys.stderr)
        return 1
    seconds = [float(m) for f in folders for m in TIME.findall((f / "run.log").read_text())]
    if len(seconds) != len(folders):
        print("sweep: failed: a slice's log gives no analysis time", file=sys.stderr)
        return 1

    # ngspice's analysis time runs on while a slice waits for a core, so CPU time comes from the OS
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sweep: slices simulated, {usage.ru_utime + usage.ru_stime:.1f} CPU-seconds in all "
          f"({sum(seconds):.1f} s of ngspice analysis time)")

    # Read each slice, then the whole
    try:
        kept_parts = {k: [] for k in range(2, hold + 1)} if hold > 2 else {hold: []}
        for folder, (start, end) in zip(folders, parts):
            record = sweep.read(folder / sweep.RECORD)
            spans = sweep.periods(record, vdd)
            for k in kept_parts:
                kept_parts[k].append(sweep.keep(spans, record.nc, record.nf, start, hold, end, k))
        tables = {k: merge(v, record.nf) for k, v in kept_parts.items()}
        kept = tables[hold]
        sweep.write_table(kept, run_dir / sweep.TABLE)
        for k, table in tables.items():
            if k != hold:
                sweep.write_table(table, run_dir / f"sweep_table_{k}.csv")
    except (sweep.SweepError, RunError, OSError) as err:
        print(f"sweep: failed: {err}", file=sys.stderr)
        return 1
    status = sweep.report(kept, record.nc, record.nf, first, last if last != top else None, hold, args.resolution_ps,
                          run_dir / sweep.TABLE)
    if status != 0 or first != 0 or last != top:
        return status
    return prediction(kept, predicted)


if __name__ == "__main__":
    sys.exit(main())
