"""Sweep resolution: the time step and the settling after a code change."""

import argparse
import subprocess
import sys
from pathlib import Path

from monodel import limits
from monodel.bench import commit, sweep

RUNS = Path("build/signoff")


class ResolutionError(ValueError):
    """A slice that did not run or whose tables don't match."""


def read_table(path):
    """Return {(c, f): period_ps} from a sweep table."""
    try:
        return sweep.read_table(path)
    except sweep.SweepError as err:
        raise ResolutionError(str(err)) from err


def compare(a, b):
    """Return (largest period difference, its code) and (largest difference of a step, the code it ends at)."""
    if set(a) != set(b):
        raise ResolutionError("the two tables do not hold the same codes")
    codes = sorted(a)
    periods = max(((abs(a[k] - b[k]), k) for k in codes), key=lambda d: d[0])
    steps = [(abs((a[x] - a[y]) - (b[x] - b[y])), y) for x, y in zip(codes, codes[1:])]
    return periods, (max(steps, key=lambda d: d[0]) if steps else (0.0, codes[0]))


def simulate(config, corners, at):
    """Run the sweep bench with signoff sim; return its run folder."""
    cmd = ["signoff", "sim", config, "sweep", "--corner", ",".join(corners)]
    for key, value in at.items():
        cmd += ["--at", f"{key}={value}"]
    print("resolution: " + " ".join(cmd), flush=True)
    result = subprocess.run(cmd, capture_output=True, text=True)

    # A slice prints no range figures, so signoff sim exits 1 for the rows it can't judge; a failed
    # simulation or reader shows in its output, and a missing table fails below
    text = result.stdout + result.stderr
    if result.returncode not in (0, 1) or "exited with" in text or "error" in text.lower():
        raise ResolutionError(f"signoff sim exited with {result.returncode}: {text[-3000:]}")
    folders = sorted(RUNS.glob("*.sim.sweep/spec/sweep"))
    if len(folders) != 1:
        raise ResolutionError(f"expected one sweep run folder under {RUNS}, found {len(folders)}")
    return folders[0], " ".join(cmd)


def run_folder(folder, corner, at):
    """Find the run of one corner and set of parameters."""
    tags = [f"{key}_{float(value)}" for key, value in at.items() if "," not in str(value)]
    hits = [p for p in folder.glob(f"{corner}_*") if all(t in p.name for t in tags)]
    if len(hits) != 1:
        raise ResolutionError(f"expected one run for {corner} {at} under {folder}, found {len(hits)}")
    return hits[0]


def step_study(config, corner, start, last, steps):
    """Run a slice at two time steps; return both tables' comparison."""
    folder, cmd = simulate(config, [corner], {"start": start, "last": last, "step_ps": f"{steps[0]:g},{steps[1]:g}"})
    coarse = read_table(run_folder(folder, corner, {"start": start, "last": last, "step_ps": steps[0]}) / sweep.TABLE)
    fine = read_table(run_folder(folder, corner, {"start": start, "last": last, "step_ps": steps[1]}) / sweep.TABLE)
    return compare(coarse, fine), cmd, coarse, fine


def settle_study(config, corners, start, last, hold):
    """Run a slice holding each code hold periods; compare the second period with the last at each corner."""
    folder, cmd = simulate(config, corners, {"start": start, "last": last, "hold": hold})
    out = {}
    for corner in corners:
        run = run_folder(folder, corner, {"start": start, "last": last, "hold": hold})
        out[corner] = compare(read_table(run / "sweep_table_2.csv"), read_table(run / sweep.TABLE))
    return out, cmd


def _code(index):
    return f"({index[0]},{index[1]})"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.bench.resolution", description=__doc__)
    parser.add_argument("--config", default="signoff/dco.toml")
    parser.add_argument("--report", help="write the result to this Markdown file")
    parser.add_argument("--where", help="the tree the runs were made on, for the report (default: its commit)")
    args = parser.parse_args(argv)

    # Slices: the fastest coarse code at ff; the largest coarse carry, (7,63) to (8,0), and the largest
    # fine carry, (0,31) to (0,32), whose first periods are furthest off, at every corner
    fast = (960, 1023)
    slices = {"(7,56) to (8,8)": (7 * 64 + 56, 8 * 64 + 8), "(0,28) to (0,36)": (28, 36)}
    corners = ["tt", "ss", "ff"]
    try:
        (step_period, step_step), step_cmd, coarse, fine = step_study(args.config, "ff", *fast, (10.0, 2.0))
        commands = [step_cmd]
        rows = [("time step, 10 ps against 2 ps", "ff", "(15,0) to (15,63)", step_period, step_step)]
        for codes, (start, last) in slices.items():
            settled, cmd = settle_study(args.config, corners, start, last, 4)
            commands.append(cmd)
            rows += [("second period against the fourth", c, codes, *settled[c]) for c in corners]
        settled, cmd = settle_study(args.config, ["ff"], *fast, 4)
        commands.append(cmd)
        rows.append(("second period against the fourth", "ff", "(15,0) to (15,63)", *settled["ff"]))
    except (ResolutionError, limits.LimitsError) as err:
        print(f"resolution: failed: {err}", file=sys.stderr)
        return 1

    resolution = max(r[4][0] for r in rows)
    for what, corner, codes, period, step in rows:
        print(f"resolution: {what} at {corner}, {codes}: period_diff_ps = {period[0]:.4f} at {_code(period[1])}, "
              f"step_diff_ps = {step[0]:.4f} at the step to {_code(step[1])}")
    print(f"resolution: resolution_ps = {resolution:.4f}")

    if args.report:
        lines = [
            "# Sweep resolution",
            "",
            "<!-- Generated by `make sweep-resolution` (python -m monodel.bench.resolution); do not edit. -->",
            "",
            "The sweep holds each code for two periods and times the second, at a 10 ps maximum step. Two",
            "things limit how well it resolves a step: the time step, and how far the second period after a",
            "code change still differs from the settled one. Slices of the code range were run again on the",
            "extracted netlist at a 2 ps step, and holding each code for four periods, and the per-code",
            "tables compared.",
            "",
            "| Comparison | Corner | Codes | Largest period difference | Largest step difference |",
            "|---|---|---|---|---|",
        ]
        for what, corner, codes, period, step in rows:
            lines.append(f"| {what} | {corner} | {codes} | {period[0]:.3f} ps at {_code(period[1])} | "
                         f"{step[0]:.3f} ps at the step to {_code(step[1])} |")
        lines += [
            "",
            f"The sweep's resolution is the largest step difference, {resolution:.3f} ps. The reader counts a",
            "step that lowers the period by no more than this as a reversal.",
            "",
            f"Runs at {args.where or commit()}, read by `python -m monodel.bench.resolution`:",
            "",
        ] + [f"    {cmd}" for cmd in commands]
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text("\n".join(lines) + "\n")
        print(f"resolution: wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
