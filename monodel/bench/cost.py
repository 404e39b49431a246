"""CPU time of the benches: the sweep and the overlap bench from a signoff run's logs, the others from signoff sim."""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

from monodel.bench import commit

CPU = re.compile(r"^sweep: slices simulated, ([0-9.eE+-]+) CPU-seconds in all", re.M)
CORNERS = ("tt", "ss", "ff")
# ngspice's own figure, printed once a run
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
# Temperatures of the coarse_overlap row at each corner
OVERLAP_POINTS = 5

# Plan's budget table, CPU-minutes for three corners
BUDGET = {"sweep": "41 (measured)", "msb_quarter": "41 (measured)", "others": "3 for run500, enable and supply",
          "coarse_overlap": "at most 10", "coarse_gap": "none in the plan"}
# Benches the plan budgets apart, CPU-minutes at the corners they run at; run500, enable and supply share one line
BENCH_BUDGET = {"jitter": 6.0, "pnoise": 3.0}
SHARED = ("run500", "enable", "supply")
SHARED_BUDGET = 3.0


class CostError(ValueError):
    """A sweep run whose log gives no analysis time."""


def seconds(log):
    """Return the CPU-seconds that the sweep command printed into its log."""
    try:
        found = CPU.findall(Path(log).read_text(errors="replace"))
    except OSError as err:
        raise CostError(f"{log}: {err}") from err
    if len(found) != 1:
        raise CostError(f"{log}: {len(found)} CPU times, not one")
    return float(found[0])


def sweep_logs(folder):
    """Return {corner: command.log} of the sweep bench under a folder; fail unless tt, ss and ff are there."""
    logs = {log.parent.name: log for log in Path(folder).glob("**/sweep/*/command.log")}
    missing = [c for c in CORNERS if c not in logs]
    if missing:
        raise CostError(f"{folder}: no sweep run at {', '.join(missing)}")
    return {c: logs[c] for c in CORNERS}


def overlap_minutes(folder):
    """Return {corner: minutes} of the overlap bench's runs under a folder, from ngspice's analysis time.

    Every corner must hold one run at each of the row's temperatures, and each log one analysis time.
    """
    minutes = {c: 0.0 for c in CORNERS}
    count = {c: 0 for c in CORNERS}
    for log in sorted(Path(folder).glob("**/overlap/*/run.log")):
        corner = log.parent.name.split("_")[0]
        if corner not in minutes:
            raise CostError(f"{log}: run of no corner of {', '.join(CORNERS)}")
        found = ANALYSIS.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise CostError(f"{log}: {len(found)} analysis times, not one")
        minutes[corner] += float(found[0]) / 60
        count[corner] += 1
    short = [f"{c} ({count[c]})" for c in CORNERS if count[c] != OVERLAP_POINTS]
    if short:
        raise CostError(f"{folder}: not {OVERLAP_POINTS} overlap runs at {', '.join(short)}")
    return minutes


def measure(run):
    """Return the minutes of each corner of the sweep, the overlap bench and their faults in a signoff run folder."""
    run = Path(run)
    spec = run / "spec"
    if not (spec / "sweep").is_dir():
        raise CostError(f"{run}: no spec/sweep folder")
    out = {"main": {c: seconds(log) / 60 for c, log in sweep_logs(spec).items()}}
    fault = run / "faults" / "msb_quarter"
    if not fault.is_dir():
        raise CostError(f"{run}: no msb_quarter fault run")
    out["msb_quarter"] = {c: seconds(log) / 60 for c, log in sweep_logs(fault).items()}
    out["coarse_overlap"] = overlap_minutes(spec)
    gap = run / "faults" / "coarse_gap"
    if not gap.is_dir():
        raise CostError(f"{run}: no coarse_gap fault run")
    out["coarse_gap"] = overlap_minutes(gap)
    return out


def simulated_seconds(config, bench, corner):
    """Run `signoff sim` of one bench at one corner; return the CPU-seconds of it and its children."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner], capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise CostError(f"signoff sim {bench} at {corner} failed ({result.returncode}): {result.stderr[-500:]}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def bench_corners(spec):
    """Return (bench, corners) of a --benches item: NAME at every corner, or NAME@tt+ss at those named."""
    name, _, named = spec.partition("@")
    corners = tuple(named.split("+")) if named else CORNERS
    unknown = [c for c in corners if c not in CORNERS]
    if not name or unknown:
        raise CostError(f"bench {spec!r}: no name, or corners outside {', '.join(CORNERS)}")
    return name, corners


def bench_minutes(benches, corners=CORNERS, run=None, config="signoff/dco.toml"):
    """Return {bench: {corner: minutes}}, one `signoff sim` at a time; run(config, bench, corner) gives seconds.

    A bench given as NAME@tt runs at the corners named only.
    """
    run = run or simulated_seconds
    out = {}
    for spec in benches:
        bench, named = bench_corners(spec)
        out[bench] = {}
        for corner in (named if "@" in spec else corners):
            seconds = run(config, bench, corner)
            if not seconds > 0:
                raise CostError(f"{bench} at {corner}: {seconds} CPU-seconds")
            out[bench][corner] = seconds / 60
            print(f"cost: {bench} at {corner}: {seconds:.1f} CPU-seconds", flush=True)
    return out


def _row(name, per_corner, budget):
    cells = " | ".join(f"{per_corner[c]:.1f}" if c in per_corner else "not run" for c in CORNERS)
    return f"| {name} | {cells} | {sum(per_corner.values()):.1f} | {budget} |"


def budget_lines(benches):
    """Return a sentence for each budget line of the plan that the benches fill."""
    lines = []
    shared = [b for b in SHARED if b in benches]
    if shared:
        total = sum(sum(benches[b].values()) for b in shared)
        lines.append(f"{', '.join(shared)} take {total:.1f} CPU-minutes against the plan's {SHARED_BUDGET:g}.")
    for name, budget in BENCH_BUDGET.items():
        if name in benches:
            lines.append(f"{name} takes {sum(benches[name].values()):.1f} CPU-minutes against the plan's {budget:g}.")
    return lines


def report(figures, ci_seconds, where, benches=None, bench_where=None, two_cores=None):
    main, fault = figures["main"], figures["msb_quarter"]
    lines = [
        "# Bench cost",
        "",
        "<!-- Generated by `python -m monodel.bench.cost` from the logs of a signoff run and from signoff sim; do not edit. -->",
        "",
        "The sweep holds each of the 1024 codes for two periods on the extracted netlist, with KLU at a 10 ps",
        "maximum step, in eight slices of one ngspice thread each. Each figure is the CPU time (user and",
        f"system) of a corner's slices, as the sweep command reads it from the OS, from {where}.",
        "",
        "| Run | tt | ss | ff | Three corners | Plan's budget |",
        "|---|---|---|---|---|---|",
        _row("sweep", main, BUDGET["sweep"]),
        _row("msb_quarter fault", fault, BUDGET["msb_quarter"]),
        "",
        "All figures are CPU-minutes.",
        "",
        "## Coarse overlap",
        "",
        f"The overlap bench runs at {OVERLAP_POINTS} temperatures at each corner. Each figure is the sum of",
        "ngspice's analysis time over a corner's runs in the same signoff run, without the extraction. These",
        "runs share the cores with the sweep's slices and pytest, so they read higher than the bench alone.",
        "",
        "| Run | tt | ss | ff | Three corners | Plan's budget |",
        "|---|---|---|---|---|---|",
        _row("coarse_overlap", figures["coarse_overlap"], BUDGET["coarse_overlap"]),
        _row("coarse_gap fault", figures["coarse_gap"], BUDGET["coarse_gap"]),
    ]
    if ci_seconds is not None:
        lines += ["", f"`make test` took {ci_seconds / 60:.1f} minutes of wall time in that run."]
    if benches:
        total = sum(sum(v.values()) for v in benches.values())
        lines += [
            "",
            "## The other benches",
            "",
            "Each figure is the CPU time of one `signoff sim` of the bench at one corner on the extracted netlist,",
            "the simulation and one extraction of the layout together, read from the OS one run at a time,",
            f"from {bench_where or where}.",
            "",
            "| Bench | tt | ss | ff | Three corners | Plan's budget |",
            "|---|---|---|---|---|---|",
        ]
        lines += [_row(name, per_corner, f"{BENCH_BUDGET[name]:g}" if name in BENCH_BUDGET else "")
                  for name, per_corner in benches.items()]
        lines += ["", f"They take {total:.1f} CPU-minutes in all. " + " ".join(budget_lines(benches))]
    if two_cores:
        seconds, run = two_cores
        lines += ["", "## Two cores", "",
                  f"`.ci/run` took {seconds / 60:.1f} minutes of wall time on two cores, from {run}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.bench.cost", description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/dco-conv", help="signoff run folder")
    parser.add_argument("--ci-seconds", type=float, help="wall time of make test in that run")
    parser.add_argument("--where", help="the run, for the report")
    parser.add_argument("--report", help="write a Markdown report here")
    parser.add_argument("--benches", help="deck benches to time with signoff sim, comma-separated (minutes)")
    parser.add_argument("--config", default="signoff/dco.toml")
    parser.add_argument("--two-cores-seconds", type=float, help="wall time of .ci/run pinned to two cores")
    parser.add_argument("--two-cores-where", help="that run, for the report")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.run)
        benches = bench_minutes(args.benches.split(","), config=args.config) if args.benches else None
    except CostError as err:
        print(f"cost: failed: {err}", file=sys.stderr)
        return 1
    for name, per_corner in {**figures, **(benches or {})}.items():
        text = ", ".join(f"{c} {m:.2f}" for c, m in per_corner.items())
        print(f"cost: {name}: {text} CPU-minutes, {sum(per_corner.values()):.2f} in all")
    if args.report:
        two_cores = None
        if args.two_cores_seconds:
            two_cores = (args.two_cores_seconds, args.two_cores_where or "an unnamed run")
        Path(args.report).write_text(report(figures, args.ci_seconds, args.where or f"make test at {commit()}",
                                            benches, f"signoff sim at {commit()}", two_cores))
        print(f"cost: wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
