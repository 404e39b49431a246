"""Sweep periods against the probe bench's plain measurement of single codes."""

import argparse
import sys
from pathlib import Path

from monodel.bench import probe, sweep

TOLERANCE_PCT = 1.0


class CrosscheckError(ValueError):
    """Tables that can't be read or don't hold the codes compared."""


def compare(sweeps, probes):
    """Return [(corner, c, f, sweep_ps, probe_ps, diff_pct)] for every probed code, largest difference first.

    sweeps is {corner: {(c, f): period_ps}}, probes {(corner, c, f): (f_mhz, idd_ua)}.
    """
    out = []
    for (corner, c, f), (f_mhz, _) in probes.items():
        table = sweeps.get(corner)
        if table is None or (c, f) not in table:
            raise CrosscheckError(f"the sweep at {corner} has no code ({c},{f})")
        if f_mhz <= 0:
            raise CrosscheckError(f"the probe at {corner} ({c},{f}) gives {f_mhz} MHz")
        probe_ps = 1e6 / f_mhz
        sweep_ps = table[(c, f)]
        out.append((corner, c, f, sweep_ps, probe_ps, 100 * (sweep_ps - probe_ps) / probe_ps))
    if not out:
        raise CrosscheckError("no probed code")
    return sorted(out, key=lambda r: -abs(r[5]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.bench.crosscheck", description=__doc__)
    parser.add_argument("probe_log", help="output of signoff sim ... probe")
    parser.add_argument("--sweep", action="append", required=True, metavar="CORNER=TABLE",
                        help="a corner's sweep table (sweep_table.csv of a signoff run)")
    parser.add_argument("--tolerance-pct", type=float, default=TOLERANCE_PCT)
    args = parser.parse_args(argv)
    try:
        sweeps = {}
        for item in args.sweep:
            corner, _, path = item.partition("=")
            if not path:
                raise CrosscheckError(f"--sweep {item!r} is not CORNER=TABLE")
            sweeps[corner] = sweep.read_table(path)
        rows = compare(sweeps, probe.parse(Path(args.probe_log).read_text()))
    except (CrosscheckError, sweep.SweepError, probe.ProbeError, OSError) as err:
        print(f"crosscheck: failed: {err}", file=sys.stderr)
        return 1
    for corner, c, f, sweep_ps, probe_ps, pct in rows:
        print(f"crosscheck: {corner} ({c},{f}): sweep {sweep_ps:.2f} ps, probe {probe_ps:.2f} ps, {pct:+.3f} %")
    worst = rows[0]
    print(f"crosscheck: largest difference {worst[5]:+.3f} % at {worst[0]} ({worst[1]},{worst[2]}) over {len(rows)} codes")
    if abs(worst[5]) > args.tolerance_pct:
        print(f"crosscheck: FAIL: past {args.tolerance_pct} %", file=sys.stderr)
        return 1
    print("crosscheck: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
