"""CI time of a candidate block, from signoff's two phases."""

import argparse
import math
import sys

# Cores of the machine that runs CI, and the bar a candidate must meet before its bits land in CI
CORES = 8
BAR_MINUTES = 45.0

# Measured on the signed 4 + 6 block (1024 codes). CPU-minutes of three corners unless named.
# Sweep and msb_quarter: report "Bench cost", .ci/run on a clean clone of 5fb8f32 on two cores.
# Overlap and coarse_gap: the same run. The other benches: signoff sim at 88e0901, one run at a time.
MEASURED = {
    "sweep": 55.5,
    "msb_quarter": 49.5,
    "coarse_overlap": 10.4,
    "run500_enable_supply": 7.5,
    "jitter": 23.2,
    "pnoise": 2.8,
    "stop": 0.3,
}
# Wall minutes of .ci/run on a clean clone of cee82ae, 8 cores, from the files of its signoff run:
# the rows phase, the faults phase (coarse_gap's 15 overlap points one after another set it), and the rest
ROWS_PHASE_MIN = 13.2
COARSE_GAP_MIN = 11.6
REST_MIN = 3.4
# Carries bench: 30 samples of the locked code set (192 codes at 4 + 6, 384 at 5 + 6) at the sweep's
# 0.87 CPU-seconds a code at tt (plan, "Budgets")
CARRY_SAMPLES = 30
SECONDS_PER_CODE = 0.87
# Items whose codes double with the bit count; the others time one code or a search near 500 MHz
BY_CODES = ("sweep", "msb_quarter", "coarse_overlap")


class EstimateError(ValueError):
    """A ratio or bit count that can't be estimated."""


def carry_codes(nc, nf):
    """Return the carries bench's codes a sample: every coarse step at both fine ends, every fine carry a coarse code."""
    from monodel import steps

    return len({code for step in steps.carry_steps(nc, nf) for code in step})


def estimate(ratio, nc, nf, base_bits=10, carries=True):
    """Return the estimated CI minutes on CORES cores and its parts, for a block ratio times as costly a code.

    The rows phase packs every row's CPU time onto the cores; the faults phase runs each fault as one
    job, so coarse_gap's overlap points run one after another and set it.
    """
    if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and ratio > 0):
        raise EstimateError(f"cost ratio {ratio!r} is not a positive number")
    if nc + nf not in (10, 11) or nc < 1 or nf < 1:
        raise EstimateError(f"{nc} + {nf} code bits; the estimate takes 10 or 11")
    scale = 2 ** (nc + nf - base_bits)
    cpu = {name: minutes * ratio * (scale if name in BY_CODES else 1) for name, minutes in MEASURED.items()}
    if carries:
        cpu["carries"] = CARRY_SAMPLES * carry_codes(nc, nf) * SECONDS_PER_CODE * ratio / 60
    rows_cpu = sum(v for name, v in cpu.items() if name != "msb_quarter")
    base_rows_cpu = sum(v for name, v in MEASURED.items() if name != "msb_quarter")
    # Keep the measured rows phase's overhead (extraction, DRC, LVS) beside the packed CPU time
    rows = ROWS_PHASE_MIN - base_rows_cpu / CORES + rows_cpu / CORES
    faults = max(COARSE_GAP_MIN * ratio * scale, cpu["msb_quarter"] / (CORES - 1))
    total = rows + faults + REST_MIN
    return {"cpu": cpu, "rows_min": rows, "faults_min": faults, "rest_min": REST_MIN, "total_min": total,
            "fits": total <= BAR_MINUTES}


def lines(result, label):
    out = [f"ci_estimate: {label}: rows {result['rows_min']:.1f} min, faults {result['faults_min']:.1f} min, "
           f"rest {result['rest_min']:.1f} min, total_min = {result['total_min']:.1f} "
           f"({'inside' if result['fits'] else 'past'} {BAR_MINUTES:g} on {CORES} cores)"]
    out += [f"ci_estimate: {label}: {name} {value:.1f} CPU-minutes" for name, value in result["cpu"].items()]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.bench.ci_estimate",
                                     description="Estimate CI minutes of a block from its cost a code")
    parser.add_argument("--ratio", type=float, required=True, help="CPU time of one timed code against the signed block's")
    parser.add_argument("--nc", type=int, required=True)
    parser.add_argument("--nf", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        result = estimate(args.ratio, args.nc, args.nf)
    except EstimateError as err:
        print(f"ci_estimate: {err}", file=sys.stderr)
        return 2
    for line in lines(result, f"{args.nc} + {args.nf} bits at {args.ratio:.3f} times a code"):
        print(line)
    return 0 if result["fits"] else 1


if __name__ == "__main__":
    sys.exit(main())
