"""Period jitter at the code nearest 500 MHz, from a transient with trnoise sources."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from monodel import noise, spice
from monodel.bench import methods, sweep_run

ROOT = Path(__file__).resolve().parent.parent.parent
SEARCH = ROOT / "benches" / "run500.sp"

SAMPLE_S = 20e-12
STEP_S = 10e-12
SETTLE_PERIODS = 20
PERIODS = 160
MIN_PERIODS = 150
FLOOR_RATIO = 0.1
# Zero sources still break the time step at every sample, so the floor run keeps the noisy run's grid
FLOOR_SCALE = 0.0
WORKERS = 4
# Noise sequence: ngspice's trnoise pool as filled by process 1 of a pid namespace of its own
SEED = "pid 1"


class JitterError(ValueError):
    """A record or figure that can't give a period jitter."""


def rising_edges(t, v, level):
    """Return the times at which v rises through level, interpolated between samples."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) < 2 or len(t) != len(v) or not np.all(np.isfinite(v)) or np.any(np.diff(t) < 0):
        raise JitterError("a record that is empty, out of order or not finite")
    below = v[:-1] < level
    above = v[1:] >= level
    k = np.nonzero(below & above)[0]
    return t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k])


def periods(t, v, level, settle, need=MIN_PERIODS):
    """Return the periods between rising edges after the first settle ones; fail when fewer than need."""
    edges = rising_edges(t, v, level)
    kept = np.diff(edges[settle:]) if len(edges) > settle else np.array([])
    if len(kept) < need:
        raise JitterError(f"{len(kept)} periods after {settle} to settle, fewer than {need}")
    return kept


def rms_jitter(values):
    """Return the RMS deviation of the periods from their mean."""
    values = np.asarray(values, float)
    if len(values) < 2:
        raise JitterError("fewer than two periods")
    return float(np.std(values, ddof=1))


def code_pins(ports):
    """Return (nc, nf) from the cell's ports C<k>, CB<k>, F<k> and FB<k>."""
    names = {p.upper() for p in ports}
    nc = sum(1 for p in names if re.fullmatch(r"C\d+", p))
    nf = sum(1 for p in names if re.fullmatch(r"F\d+", p))
    for k in range(nc):
        if f"CB{k}" not in names or f"C{k}" not in names:
            raise JitterError(f"the cell has no pair C{k} and CB{k}")
    for k in range(nf):
        if f"FB{k}" not in names or f"F{k}" not in names:
            raise JitterError(f"the cell has no pair F{k} and FB{k}")
    if not nc or not nf:
        raise JitterError("the cell has no coarse or fine code pins")
    return nc, nf


def drive(code, nc, nf, vdd, enable):
    """Return the bench's sources: supplies, EN and static code pins for a whole code."""
    if not 0 <= code < 1 << (nc + nf):
        raise JitterError(f"code {code} lies outside {nc} + {nf} bits")
    lines = [f"vdd VDD 0 {vdd}", "vss VSS 0 0", f"ven EN 0 {enable}"]
    c, f = code >> nf, code & ((1 << nf) - 1)
    for name, value, bits in (("C", c, nc), ("F", f, nf)):
        for k in range(bits):
            b = (value >> k) & 1
            lines += [f"v{name.lower()}{k} {name}{k} 0 {b * vdd:g}", f"v{name.lower()}b{k} {name}B{k} 0 {(1 - b) * vdd:g}"]
    return lines


def figures(log, names):
    """Return {name: value} of the figures in a log; fail on a missing or garbled one."""
    try:
        return methods.parse_figures(log, names, "the search")
    except methods.MethodsError as err:
        raise JitterError(str(err)) from err


def signoff_inputs():
    """Return (run folder, header text, netlist, supply, corner) of a command bench from signoff's environment."""
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
            os.environ.get("SIGNOFF_CORNER", "unnamed"))


def nearest_code(run_dir, header, netlist):
    """Run the run500 bench's search; return (code, f_mhz)."""
    folder = run_dir / "search"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / "run.sp").write_text(sweep_run.deck(SEARCH.read_text(), header, netlist, {}))
    found = figures(spice.simulate(folder), ("code", "f_mhz"))
    return int(found["code"]), found["f_mhz"]


def transient_deck(title, header, netlist, cell, ports, sources, stop_s, step_s=STEP_S):
    """Return a deck that runs the ring from a stopped state and records OUT."""
    lines = [f"* {title}", header.rstrip(), f".include {netlist}", *sources,
             f"xdut {' '.join(ports)} {cell}", "cload OUT 0 10f", ".control",
             f"tran {step_s:g} {stop_s:g} 0 {step_s:g}", "wrdata out.txt v(OUT)", "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(run_dir, header, netlist, cell, vdd, corner, sample_s=SAMPLE_S, measured=PERIODS):
    """Return the bench's figures at one corner."""
    run_dir = Path(run_dir)
    text = Path(netlist).read_text()
    ports, _ = noise.read_devices(text, cell)
    nc, nf = code_pins(ports)

    print("jitter: searching for the code nearest 500 MHz", flush=True)
    code, f_mhz = nearest_code(run_dir, header, netlist)
    print(f"jitter: code {code} ({code >> nf},{code & ((1 << nf) - 1)}) at {f_mhz:.3f} MHz", flush=True)

    print("jitter: sizing the sources at the ring's switching point", flush=True)
    sources = noise.size(run_dir / "sources", header, netlist, cell, drive(code, nc, nf, vdd, vdd),
                         parallel=WORKERS)
    top = noise.loudest(sources)
    print(f"jitter: {len(sources)} sources, loudest {top.device.name} at {top.white:.3g} A^2/Hz", flush=True)

    stop_s = 0.3e-9 + (SETTLE_PERIODS + measured + 3) * 1e-6 / f_mhz
    enable = f"pwl 0 0 0.2n 0 0.3n {vdd}"
    pins = drive(code, nc, nf, vdd, enable)
    cases = {"noisy": 1.0, "floor": FLOOR_SCALE}

    def one(name):
        folder = run_dir / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spice.spiceinit())
        copy = folder / f"{cell}_noise.spice"
        copy.write_text(noise.noisy_copy(text, cell, sources, sample_s, SEED, f"corner {corner}",
                                         scale=cases[name]))
        (folder / "run.sp").write_text(transient_deck(f"jitter: {name} ring at code {code}", header, copy, cell,
                                                      ports, pins, stop_s, min(STEP_S, sample_s)))
        spice.simulate(folder, own_pid=True)
        t, v = noise.read_wrdata(folder / "out.txt", 1)
        return periods(t, v, vdd / 2, SETTLE_PERIODS, measured)

    print(f"jitter: noisy and floor transients, {stop_s * 1e9:.0f} ns each", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        noisy, floor = pool.map(one, cases)
    jitter, floor_jitter = rms_jitter(noisy), rms_jitter(floor)
    return {"code": code, "f_mhz": 1e-6 / float(np.mean(noisy)), "periods": len(noisy),
            "period_jitter_ps": jitter * 1e12, "floor_jitter_ps": floor_jitter * 1e12,
            "sample_ps": sample_s * 1e12, "step_ps": min(STEP_S, sample_s) * 1e12}


def judge(result):
    """Return the lines to print; fail when the numerical floor is not under a tenth of the noisy figure."""
    if result["floor_jitter_ps"] >= FLOOR_RATIO * result["period_jitter_ps"]:
        raise JitterError(f"the numerical floor {result['floor_jitter_ps']:.4f} ps is not under "
                          f"{FLOOR_RATIO:g} of the noisy figure {result['period_jitter_ps']:.4f} ps")
    return [f"{name} = {result[name]:.6g}" for name in
            ("code", "f_mhz", "periods", "sample_ps", "step_ps", "floor_jitter_ps", "period_jitter_ps")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.bench.jitter", description=__doc__)
    parser.add_argument("--cell", default="dco_conv", help="the block")
    parser.add_argument("--sample-ps", type=float, default=SAMPLE_S * 1e12, help="trnoise sample time")
    parser.add_argument("--periods", type=int, default=PERIODS, help="periods measured after settling")
    args = parser.parse_args(argv)
    try:
        if args.periods < MIN_PERIODS:
            raise JitterError(f"{args.periods} periods, fewer than {MIN_PERIODS}")
        run_dir, header, netlist, vdd, corner = signoff_inputs()
        result = run(run_dir, header, netlist, args.cell, vdd, corner, args.sample_ps * 1e-12, args.periods)
        lines = judge(result)
    except (KeyError, ValueError, OSError, spice.RunError) as err:
        print(f"jitter: failed: {err}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
