"""Fine steps from the probe bench."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

LINE = r"^{bench} (\w+) (.*?): (.*)$"
FIGURE = re.compile(r"(\w+)=(\S+?),?(?=\s|$)")
WINDOW_MHZ = (490.0, 510.0)


class ProbeError(ValueError):
    """Probe output that can't be read."""


def parse(text, bench="probe"):
    """Return {(corner, c, f): (f_mhz, idd_ua)} from `signoff sim ... probe` output; fail on a garbled probe line."""
    table = {}
    line_re = re.compile(LINE.format(bench=bench))
    for line in text.splitlines():
        if not line.startswith(f"{bench} "):
            continue
        m = line_re.match(line)
        if not m:
            raise ProbeError(f"unread {bench} line: {line!r}")
        corner, at, figures = m.groups()
        try:
            codes = dict(part.split("=") for part in at.split())
            c, f = int(float(codes["c"])), int(float(codes["f"]))
            values = {k: float(v) for k, v in FIGURE.findall(figures)}
            row = (values["f_mhz"], values["idd_ua"])
        except (KeyError, ValueError) as err:
            raise ProbeError(f"unread {bench} line: {line!r} ({err})") from err
        table[(corner, c, f)] = row
    if not table:
        raise ProbeError(f"no {bench} lines")
    return table


def fine_steps(table, corner, c, nf):
    """Return [(f, step_mhz)] from (c, f) to (c, f + 1); fail where a fine code is missing."""
    missing = [f for f in range(1 << nf) if (corner, c, f) not in table]
    if missing:
        raise ProbeError(f"{corner} coarse code {c}: fine codes {missing[:8]} missing")
    freq = [table[(corner, c, f)][0] for f in range(1 << nf)]
    return [(f, freq[f + 1] - freq[f]) for f in range((1 << nf) - 1)]


def window_codes(table, corner, nc, nf, window=WINDOW_MHZ):
    """Return the coarse codes whose fine range meets the window; fail where an end of a range is missing."""
    top = (1 << nf) - 1
    codes = []
    for c in range(1 << nc):
        ends = [(corner, c, 0), (corner, c, top)]
        if any(e not in table for e in ends):
            raise ProbeError(f"{corner} coarse code {c}: the ends of its fine range are missing")
        lo, hi = sorted(table[e][0] for e in ends)
        if lo <= window[1] and hi >= window[0]:
            codes.append(c)
    return codes


def summary(table, corner, nc, nf, window=WINDOW_MHZ):
    """Return the worst step in the window, the worst and least step at the window's coarse codes, and the range."""
    top = (1 << nf) - 1
    codes = window_codes(table, corner, nc, nf, window)
    if not codes:
        raise ProbeError(f"{corner}: no coarse code meets {window[0]} to {window[1]} MHz")
    steps = []
    for c in codes:
        freq = {f: table[(corner, c, f)][0] for f in range(1 << nf)}
        for f, step in fine_steps(table, corner, c, nf):
            inside = any(window[0] <= freq[x] <= window[1] for x in (f, f + 1))
            steps.append((step, c, f, inside))
    in_window = [s for s in steps if s[3]]
    return {
        "codes": codes,
        "worst_window": max(in_window, key=lambda s: abs(s[0])) if in_window else None,
        "worst": max(steps, key=lambda s: abs(s[0])),
        "least": min(steps, key=lambda s: s[0]),
        "fmin": table[(corner, 0, 0)][0],
        "fmax": table[(corner, (1 << nc) - 1, top)][0],
    }


def run(config, bench, corner, coarse, fine, log):
    """Run the probe bench at every pair of codes and append its output to log."""
    cmd = ["signoff", "sim", config, bench, "--corner", corner,
           "--at", "c=" + ",".join(map(str, coarse)), "--at", "f=" + ",".join(map(str, fine))]
    print("probe: " + " ".join(cmd), flush=True)
    result = subprocess.run(cmd, capture_output=True, text=True)
    with open(log, "a") as out:
        out.write(result.stdout)
    if result.returncode != 0:
        raise ProbeError(f"signoff sim failed ({result.returncode}): {result.stderr[-2000:]}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.bench.probe", description="fine steps near 500 MHz from the probe bench")
    parser.add_argument("design")
    parser.add_argument("--config", default="signoff/dco.toml")
    parser.add_argument("--corner", action="append", default=[])
    parser.add_argument("--log", default="build/probe/steps.txt", help="probe output; read only with --read")
    parser.add_argument("--read", action="store_true", help="read an earlier log instead of simulating")
    args = parser.parse_args(argv)

    from monodel import design as design_mod

    d = design_mod.load(args.design)
    corners = args.corner or ["tt", "ss", "ff"]
    log = Path(args.log)
    try:
        if not args.read:
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text("")
            for corner in corners:
                ends = run(args.config, "probe", corner, range(1 << d.nc), [0, (1 << d.nf) - 1], log)
                codes = window_codes(parse(ends), corner, d.nc, d.nf)
                print(f"probe: {corner} coarse codes meeting 490 to 510 MHz: {codes}", flush=True)
                run(args.config, "probe", corner, codes, range(1 << d.nf), log)
        table = parse(log.read_text())
        for corner in corners:
            s = summary(table, corner, d.nc, d.nf)
            idd = [table[(corner, c, f)][1] for c in s["codes"] for f in range(1 << d.nf)]
            w, a, least = s["worst_window"], s["worst"], s["least"]
            print(f"{corner}: fmin_mhz = {s['fmin']:.2f} fmax_mhz = {s['fmax']:.2f} coarse codes {s['codes']}")
            if w:
                print(f"{corner}: fine_step_mhz = {w[0]:.3f} from ({w[1]},{w[2]}) to ({w[1]},{w[2] + 1}), in 490 to 510 MHz")
            print(f"{corner}: worst_step_mhz = {a[0]:.3f} from ({a[1]},{a[2]}); least_step_mhz = {least[0]:.3f} from ({least[1]},{least[2]})")
            print(f"{corner}: idd_ua = {min(idd):.1f} to {max(idd):.1f} at those codes")
    except (ProbeError, OSError) as err:
        print(f"probe: failed: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
