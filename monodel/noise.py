"""Transient noise sources sized from .noise."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls
from scipy.signal import welch

from monodel import spice
from monodel.kits import ihp_sg13g2 as kit

ROOT = Path(__file__).resolve().parent.parent
MODELS = (kit.NMOS, kit.PMOS)
FIGURE = re.compile(r"^\s*([\w.#\[\]()]+) = (\S+)\s*$", re.M)

# Frequencies of the .noise runs and of the fit
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e10
NOISE_POINTS_PER_DECADE = 4
FIT_STOP_HZ = 3e9
ALPHAS = np.round(np.arange(0.6, 1.61, 0.02), 2)

# Static stage check
STAGE = ROOT / "tests" / "cases" / "noise_stage.spice"
STAGE_LOAD_F = 20e-15
STAGE_BAND_HZ = (3e8, 1e9)
STAGE_TOLERANCE_DB = 1.0
STAGE_SAMPLE_S = 10e-12
STAGE_STOP_S = 1e-6
STAGE_SEED = "pid 1"


class NoiseError(ValueError):
    """A netlist, operating point or .noise output that can't be read."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str


@dataclass(frozen=True)
class Source:
    """Drain current noise of one device: white in A^2/Hz, flicker as k / f^alpha."""
    device: Device
    white: float
    flicker: float
    alpha: float

    def density(self, f):
        return self.white + self.flicker / np.power(f, self.alpha)

    def trnoise(self, sample_s, scale=1.0):
        """Return (na, namp) of a trnoise source with this density, each times scale.

        trnoise holds white samples of rms na every sample_s, one-sided density 2 na^2 sample_s, and its
        1/f^alpha part is Kasdin's sequence, one-sided density 2 namp^2 sample_s / (2 pi f sample_s)^alpha.
        """
        na = math.sqrt(self.white / (2 * sample_s))
        namp = math.sqrt(self.flicker * (2 * math.pi * sample_s) ** self.alpha / (2 * sample_s))
        return scale * na, scale * namp


# Netlists

def read_devices(text, cell):
    """Return (ports, devices) of the kit transistors in a flat subcircuit."""
    ports, devices, inside, found = None, [], False, False
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports, inside, found = words[2:], True, True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("+"):
            raise NoiseError(f"{cell}: continued line {raw[:40]!r} is not read")
        positional = [w for w in words if "=" not in w]
        if head.startswith("x") and len(positional) >= 6 and positional[5] in MODELS:
            if len(positional) != 6:
                raise NoiseError(f"{cell}: {words[0]} has {len(positional) - 2} pins, not 4")
            devices.append(Device(words[0], *positional[1:5], positional[5]))
        elif head.startswith(("x", "m")):
            raise NoiseError(f"{cell}: {words[0]} is not a {' or '.join(MODELS)} device")
    if not found:
        raise NoiseError(f"the netlist has no subcircuit {cell}")
    if not devices:
        raise NoiseError(f"{cell}: no {' or '.join(MODELS)} device")
    return ports, devices


def noisy_copy(text, cell, sources, sample_s, seed, note, scale=1.0):
    """Return the netlist with one trnoise current source across each device's channel.

    seed names the noise sequence: ngspice draws trnoise from a pool it fills from its process id, so a
    run as process 1 of its own pid namespace always draws the same one, which the copy calls "pid 1".
    """
    by_name = {s.device.name: s for s in sources}
    out = [f"* Noise copy of {cell}, written by monodel.noise: trnoise sample time "
           f"{sample_s * 1e12:g} ps, seed {seed}, {note}, amplitudes times {scale:g}"]
    inside = False
    for raw in text.splitlines():
        out.append(raw)
        words = raw.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and words[0] in by_name:
            source = by_name.pop(words[0])
            na, namp = source.trnoise(sample_s, scale)
            d = source.device
            out.append(f"inz_{d.name} {d.drain} {d.source} dc 0 "
                       f"trnoise({na:.6g} {sample_s:.6g} {source.alpha:g} {namp:.6g})")
    if by_name:
        raise NoiseError(f"{cell}: devices {sorted(by_name)[:3]} not found in the netlist")
    return "\n".join(out) + "\n"


# Operating point

def read_op(log):
    """Return {node: volts} from ngspice's print all after op; fail when it printed none."""
    values = {}
    for name, text in FIGURE.findall(log):
        try:
            values[name.lower()] = float(text)
        except ValueError as err:
            raise NoiseError(f"operating point: {name} = {text} is not a number") from err
    if not values:
        raise NoiseError("operating point: ngspice printed no node voltage")
    return values


def terminal_bias(devices, op, ports, nodes, instance):
    """Return {device name: (vd, vg, vs, vb)} from the node voltages of an instance of the cell.

    nodes are the bench's nets on the instance's ports, in the order of ports.
    """
    outside = {p.lower(): n.lower() for p, n in zip(ports, nodes)}

    def volts(node):
        node = node.lower()
        key = outside.get(node, f"{instance}.{node}")
        if key == "0":
            return 0.0
        if key not in op:
            raise NoiseError(f"operating point: no voltage of node {key}")
        return op[key]

    return {d.name: tuple(volts(n) for n in (d.drain, d.gate, d.source, d.bulk)) for d in devices}


# Drain current noise

def noise_deck(title, header, devices, bias, params):
    """Return a deck that biases a copy of each device alone and runs .noise on its drain current.

    params maps a device name to its parameter text (w=, l=, areas). A 1-ohm CCVS turns the drain
    current of each copy into a voltage, so onoise_spectrum is the drain current density in A/rtHz.
    """
    # .noise refuses KLU, which the sign-off header selects
    lines = [f"* {title}", header.rstrip(), ".option sparse"]
    for k, d in enumerate(devices):
        vd, vg, vs, vb = bias[d.name]
        lines += [f"vd{k} nd{k} 0 {vd:.6f}", f"vi{k} nd{k} dd{k} 0", f"vg{k} ng{k} 0 dc {vg:.6f} ac 1",
                  f"vs{k} ns{k} 0 {vs:.6f}", f"vb{k} nb{k} 0 {vb:.6f}",
                  f"xq{k} dd{k} ng{k} ns{k} nb{k} {d.model} {params[d.name]}", f"h{k} no{k} 0 vi{k} 1"]
    lines.append(".control")
    for k in range(len(devices)):
        lines += [f"noise v(no{k}) vg{k} dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
                  f"setplot noise{2 * k + 1}", f"wrdata noise_{k}.txt onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_params(text, devices):
    """Return {device name: its parameter words} from the netlist's device lines."""
    names = {d.name for d in devices}
    out = {}
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0] in names:
            out[words[0]] = " ".join(w for w in words if "=" in w)
    missing = names - set(out)
    if missing:
        raise NoiseError(f"no device line for {sorted(missing)[:3]}")
    return out


def read_spectrum(path):
    """Return (frequency, density in A^2/Hz) of a wrdata'd onoise_spectrum; fail on a missing or garbled file."""
    try:
        rows = Path(path).read_text().split("\n")
    except OSError as err:
        raise NoiseError(f"{path}: {err}") from err
    f, s = [], []
    for row in rows:
        if not row.strip():
            continue
        words = row.split()
        try:
            if len(words) != 2:
                raise ValueError
            f.append(float(words[0]))
            s.append(float(words[1]) ** 2)
        except ValueError as err:
            raise NoiseError(f"{path}: unread row {row.strip()[:40]!r}") from err
    if len(f) < 8:
        raise NoiseError(f"{path}: {len(f)} frequencies, fewer than 8")
    f, s = np.array(f), np.array(s)
    if not np.all(np.isfinite(s)) or np.any(s <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError(f"{path}: a density that is not positive and finite, or frequencies out of order")
    return f, s


def fit(f, s):
    """Return (white, flicker, alpha) of s = white + flicker / f^alpha, least relative error, both terms >= 0."""
    keep = f <= FIT_STOP_HZ
    f, s = f[keep], s[keep]
    if len(f) < 4:
        raise NoiseError("fewer than 4 frequencies under the fit's top")
    best = None
    for alpha in ALPHAS:
        a = np.column_stack([1 / s, np.power(f, -alpha) / s])
        coef, residual = nnls(a, np.ones(len(f)))
        if best is None or residual < best[0]:
            best = (residual, coef[0], coef[1], float(alpha))
    residual, white, flicker, alpha = best
    if white <= 0:
        raise NoiseError("the fit found no white noise")
    return white, flicker, alpha


def densities(run_dir, header, text, devices, bias, parallel=1):
    """Run .noise on every device at its bias; return [Source] in the order of devices."""
    run_dir = Path(run_dir)
    params = device_params(text, devices)
    groups = [devices[k::parallel] for k in range(parallel)]
    groups = [g for g in groups if g]

    def one(index):
        folder = run_dir / f"noise{index}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spice.spiceinit())
        group = groups[index]
        (folder / "run.sp").write_text(noise_deck("drain current noise of each device at its bias", header,
                                                  group, bias, params))
        spice.simulate(folder)
        return [Source(d, *fit(*read_spectrum(folder / f"noise_{k}.txt"))) for k, d in enumerate(group)]

    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        results = list(pool.map(one, range(len(groups))))
    by_name = {s.device.name: s for part in results for s in part}
    return [by_name[d.name] for d in devices]


def op_deck(title, header, netlist, cell, nodes, drive, instance="xdut"):
    """Return a deck that finds the DC operating point of the cell under drive and prints every node."""
    lines = [f"* {title}", header.rstrip(), f".include {netlist}", *drive,
             f"{instance} {' '.join(nodes)} {cell}", ".control", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def size(run_dir, header, netlist, cell, drive, nodes=None, parallel=1):
    """Return [Source] of every device of the cell at the operating point that drive sets.

    nodes are the bench's nets on the cell's ports, by default the ports' own names.

    A ring has no stable DC point, so op lands on its balanced one, where each stage sits at its switching
    point; that bias is what a stage's noise is sized at.
    """
    run_dir = Path(run_dir)
    text = Path(netlist).read_text()
    ports, devices = read_devices(text, cell)
    nodes = list(nodes or ports)
    if len(nodes) != len(ports):
        raise NoiseError(f"{cell}: {len(nodes)} nets for {len(ports)} ports")
    folder = run_dir / "op"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / "run.sp").write_text(op_deck("operating point for the noise sources", header, Path(netlist).resolve(),
                                           cell, nodes, drive))
    op = read_op(spice.simulate(folder))
    bias = terminal_bias(devices, op, ports, nodes, "xdut")
    sources = densities(run_dir, header, text, devices, bias, parallel)
    write_table(run_dir / "noise_sources.csv", sources, bias)
    return sources


def write_table(path, sources, bias):
    """Write each device's bias and fitted density."""
    rows = ["device,model,vd,vg,vs,vb,white_a2_per_hz,flicker_a2,alpha"]
    for s in sources:
        d = s.device
        rows.append(",".join([d.name, d.model, *(f"{v:.4f}" for v in bias[d.name]),
                              f"{s.white:.4e}", f"{s.flicker:.4e}", f"{s.alpha:g}"]))
    Path(path).write_text("\n".join(rows) + "\n")


def loudest(sources):
    """Return the source with the largest white density."""
    if not sources:
        raise NoiseError("no source")
    return max(sources, key=lambda s: s.white)


# Spectra of transient records

def psd(t, y, sample_s, segment=2048):
    """Return (frequency, one-sided density) of a record, resampled on a uniform grid, by Welch's method."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if len(t) < 2 or len(t) != len(y) or np.any(np.diff(t) < 0) or not np.all(np.isfinite(y)):
        raise NoiseError("a transient record that is empty, out of order or not finite")
    grid = np.arange(t[0], t[-1], sample_s)
    if len(grid) < 4 * segment:
        raise NoiseError(f"a record of {len(grid)} samples, fewer than {4 * segment}")
    return welch(np.interp(grid, t, y), fs=1 / sample_s, nperseg=segment)


def band_db(f, s, band):
    """Return 10 log10 of the mean density in a band; fail when no frequency lies in it."""
    keep = (f >= band[0]) & (f <= band[1])
    if not np.any(keep):
        raise NoiseError(f"no frequency within {band[0]:g} to {band[1]:g} Hz")
    return 10 * math.log10(float(np.mean(s[keep])))


def read_wrdata(path, columns):
    """Return the columns of a wrdata file (time and value pairs) as arrays: t, then each value."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise NoiseError(f"{path}: {err}") from err
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise NoiseError(f"{path}: {data.shape[1]} columns, not {2 * columns}, or too few rows")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]


# Static stage check

def stage_header():
    return "\n".join([kit.corner_include("tt"), ".temp 27", ".option klu"])


def check_stage(run_dir, stage=STAGE):
    """Compare the stage's output noise in a transient with the sources against .noise; return (delta_db, pass)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    header = stage_header()
    vdd = kit.VDD_NOMINAL
    # Tie the stage's input to its output, so both sit at its switching point
    drive = [f"vdd VDD 0 {vdd} ac 1", "vss VSS 0 0", f"cl A 0 {STAGE_LOAD_F:g}"]
    text = Path(stage).read_text()
    ports, _ = read_devices(text, "stage")
    if [p.lower() for p in ports] != ["in", "out", "vdd", "vss"]:
        raise NoiseError(f"{stage}: the stage's ports are {ports}, not in out vdd vss")
    netlist = run_dir / "stage.spice"
    netlist.write_text(text)
    print("noise: sizing the stage's sources at its switching point", flush=True)
    sources = size(run_dir, header, netlist, "stage", drive, nodes=["A", "A", "VDD", "VSS"])
    print("noise: .noise of the stage", flush=True)

    # .noise of the stage's output
    folder = run_dir / "ac"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / "run.sp").write_text("\n".join([
        "* stage output noise by .noise", header, ".option sparse", f".include {netlist}", *drive, "xdut A A VDD VSS stage",
        ".control", "noise v(A) vdd dec 20 1e6 1e11", "setplot noise1", "wrdata out.txt onoise_spectrum",
        ".endc", ".end"]) + "\n")
    spice.simulate(folder)
    f_ac, s_ac = read_spectrum(folder / "out.txt")
    reference = band_db(f_ac, s_ac, STAGE_BAND_HZ)

    # Transient with the sources, by Welch's method
    print("noise: transient of the stage with the sources", flush=True)
    folder = run_dir / "tran"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    noisy = folder / "stage_noisy.spice"
    noisy.write_text(noisy_copy(text, "stage", sources, STAGE_SAMPLE_S, STAGE_SEED, "static stage at tt"))
    (folder / "run.sp").write_text("\n".join([
        "* stage output noise by a transient with trnoise sources", header, f".include {noisy}", *drive,
        "xdut A A VDD VSS stage", ".control", f"tran {STAGE_SAMPLE_S:g} {STAGE_STOP_S:g} 0 {STAGE_SAMPLE_S:g}",
        "wrdata out.txt v(A)", ".endc", ".end"]) + "\n")
    spice.simulate(folder, own_pid=True)
    t, v = read_wrdata(folder / "out.txt", 1)
    settle = t >= 20e-9
    f_tr, s_tr = psd(t[settle], v[settle], STAGE_SAMPLE_S)
    measured = band_db(f_tr, s_tr, STAGE_BAND_HZ)
    delta = measured - reference
    ok = abs(delta) <= STAGE_TOLERANCE_DB
    print(f"noise: stage output {STAGE_BAND_HZ[0] / 1e6:g} to {STAGE_BAND_HZ[1] / 1e6:g} MHz: "
          f".noise {reference:.2f} dB, transient {measured:.2f} dB (V^2/Hz)", flush=True)
    print(f"stage_delta_db = {delta:.3f}")
    return delta, ok


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.noise", description=__doc__)
    parser.add_argument("--check-stage", metavar="RUN", help="run the static stage check in folder RUN")
    parser.add_argument("--stage", default=str(STAGE), help="the stage's netlist")
    args = parser.parse_args(argv)
    if not args.check_stage:
        parser.error("nothing to do: give --check-stage RUN")
    try:
        delta, ok = check_stage(args.check_stage, args.stage)
    except (NoiseError, spice.RunError, OSError) as err:
        print(f"noise: failed: {err}", file=sys.stderr)
        return 1
    if not ok:
        print(f"noise: FAIL, the transient lies {delta:+.2f} dB from .noise, past {STAGE_TOLERANCE_DB} dB")
        return 1
    print(f"noise: pass, the transient lies {delta:+.2f} dB from .noise, within {STAGE_TOLERANCE_DB} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
