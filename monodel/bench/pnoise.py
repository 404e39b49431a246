"""Phase noise by the impulse sensitivity function."""

import argparse
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import welch

from monodel import noise, spice
from monodel.bench import jitter

RING = ("s0", "s1", "s2", "s3", "x4_nb")
PROBE = "s0"
OFFSET_HZ = 1e6
WORKERS = 4

# Injections
PHASES = 16
CHARGE_C = 1e-15
RAMP_S = 1e-12
TOP_S = 2e-12
STEP_S = 10e-12
SETTLE_PERIODS = 6
SPACING_PERIODS = 2
PLACEMENT_PERIODS = 4
LINEAR_PCT = 5.0

# Study against a long noisy transient, outside CI
STUDY_RECORDS = 4
STUDY_RECORD_S = 1.9e-6
STUDY_SAMPLE_S = 50e-12
STUDY_SETTLE_PERIODS = 20
STUDY_SEGMENT = 512
STUDY_BAND_HZ = (0.5e6, 10e6)
STUDY_SEED = 11
DC_CURRENT_A = 1e-6
DC_PERIODS = 8
QUIET_RATIO = 0.01


class PnoiseError(ValueError):
    """A netlist, record or figure that can't give a phase noise."""


@dataclass(frozen=True)
class Schedule:
    """Injection times, phases and signs, and the index of the rising edge that starts each one's period."""
    times: tuple
    phases: tuple
    signs: tuple
    edges: tuple
    stop: float


# Nets of the ring

def base(node):
    """Return the net of a node: the extractor names a net's pieces NET__*."""
    return node.split("__")[0].lower()


def assign(devices, ports, ring=RING):
    """Return ({ring net: [device]}, [device driving no ring net]).

    A device belongs to the ring net on its drain or source, and so does a device in series with it through
    an inner node (the switch of a branch stack).
    """
    ring = tuple(n.lower() for n in ring)
    outside = {p.lower() for p in ports} | {"0"}
    owner = {}
    for d in devices:
        ends = {base(d.drain), base(d.source)} & set(ring)
        if len(ends) > 1:
            raise PnoiseError(f"{d.name} joins the ring nets {sorted(ends)}")
        if ends:
            owner[d.name] = ends.pop()

    # Follow inner nodes from the ring's own devices to the switches below them
    inner = {}
    changed = True
    while changed:
        changed = False
        for d in devices:
            ends = [base(d.drain), base(d.source)]
            if d.name in owner:
                for node in ends:
                    if node in ring or node in outside:
                        continue
                    if inner.setdefault(node, owner[d.name]) != owner[d.name]:
                        raise PnoiseError(f"inner node {node} lies below both {inner[node]} and {owner[d.name]}")
            else:
                found = {inner[n] for n in ends if n in inner}
                if len(found) > 1:
                    raise PnoiseError(f"{d.name} lies below the ring nets {sorted(found)}")
                if found:
                    owner[d.name] = found.pop()
                    changed = True

    groups = {net: [d for d in devices if owner.get(d.name) == net] for net in ring}
    empty = [net for net, members in groups.items() if not members]
    if empty:
        raise PnoiseError(f"no device drives the ring nets {empty}")
    return groups, [d for d in devices if d.name not in owner]


def pins(devices, net):
    """Return {piece: count of device pins on it} of a net."""
    count = {}
    for d in devices:
        for node in (d.drain, d.gate, d.source):
            if base(node) == net.lower():
                count[node] = count.get(node, 0) + 1
    if not count:
        raise PnoiseError(f"no device pin on net {net}")
    return count


def injection_piece(devices, net):
    """Return the piece of a net with the most device pins on it, the first by name among equals."""
    count = pins(devices, net)
    return min(count, key=lambda node: (-count[node], node))


# Phase noise

def net_noise(groups, sources):
    """Return {net: (white A^2/Hz, [(flicker, alpha)])} summed over the devices of each net.

    The sum takes each device's drain current noise at fixed terminal voltages, so it counts the full noise
    of a device whose source sits on a stack's inner node, which the switch below degenerates in the ring.
    """
    by_name = {s.device.name: s for s in sources}
    out = {}
    for net, members in groups.items():
        missing = [d.name for d in members if d.name not in by_name]
        if missing:
            raise PnoiseError(f"no noise source for {missing[:3]}")
        parts = [by_name[d.name] for d in members]
        out[net] = (sum(s.white for s in parts), [(s.flicker, s.alpha) for s in parts])
    return out


def isf_moments(h, phase):
    """Return (mean, mean square) over one period of ISF samples at phases in [0, 1), by the trapezoid rule."""
    h, phase = np.asarray(h, float), np.asarray(phase, float)
    if len(h) < 2 or len(h) != len(phase) or not np.all(np.isfinite(h)) or not np.all(np.isfinite(phase)):
        raise PnoiseError("fewer than two ISF samples, or samples without a phase or not finite")
    if np.any(phase < 0) or np.any(phase >= 1) or len(set(phase)) != len(phase):
        raise PnoiseError("ISF phases outside one period, or repeated")
    order = np.argsort(phase)
    x = np.append(phase[order], phase[order][0] + 1)
    widths = np.diff(x)

    def integral(y):
        y = np.append(y[order], y[order][0])
        return float(np.sum((y[:-1] + y[1:]) / 2 * widths))

    return integral(h), integral(h ** 2)


def contributions(isf, densities, f):
    """Return {net: (white, flicker)} parts of the one-sided phase noise density S_phi(f) in rad^2/Hz.

    isf maps each net to its ISF samples and their phases, densities to its noise as net_noise returns it.
    """
    if f <= 0:
        raise PnoiseError(f"offset {f} Hz is not positive")
    missing = set(isf) ^ set(densities)
    if missing:
        raise PnoiseError(f"the nets {sorted(missing)} have an ISF or a density, not both")
    out = {}
    for net, (h, phase) in isf.items():
        mean, square = isf_moments(h, phase)
        white, flickers = densities[net]
        flicker = sum(k / f ** alpha for k, alpha in flickers)
        w = 2 * math.pi * f
        out[net] = (square * white / w ** 2, mean ** 2 * flicker / w ** 2)
    return out


def dbc(s_phi):
    """Return L = S_phi / 2 in dBc/Hz."""
    if not s_phi > 0:
        raise PnoiseError(f"phase noise density {s_phi} is not positive")
    return 10 * math.log10(s_phi / 2)


def loudest_net(parts):
    """Return the net with the greatest total contribution."""
    if not parts:
        raise PnoiseError("no net")
    return max(parts, key=lambda net: sum(parts[net]))


def norton_deck(title, header, netlist, cell, ports, stimulus, holds):
    """Return a deck of .noise on the current of a source that holds each ring net at its balance point.

    holds maps each net to (piece, volts). The held nets break the loop, and the inner nodes of the stacks
    stay free, so a switch degenerates the device above it as in the ring.
    """
    # .noise refuses KLU, which the sign-off header selects
    lines = [f"* {title}", header.rstrip(), ".option sparse", f".include {netlist}", *stimulus,
             f"xdut {' '.join(ports)} {cell}", "vin in 0 dc 0 ac 1", "rin in 0 1k"]
    for k, (piece, volts) in enumerate(holds.values()):
        lines += [f"vhold{k} hold{k} 0 {volts:.6f}", f"vsense{k} hold{k} xdut.{piece} 0",
                  f"hsense{k} sense{k} 0 vsense{k} 1"]
    lines.append(".control")
    for k in range(len(holds)):
        lines += [f"noise v(sense{k}) vin dec {noise.NOISE_POINTS_PER_DECADE} {noise.NOISE_START_HZ:g} "
                  f"{noise.NOISE_STOP_HZ:g}", f"setplot noise{2 * k + 1}", f"wrdata net_{k}.txt onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def norton_noise(run_dir, header, netlist, cell, ports, stimulus, pieces):
    """Return {net: (white A^2/Hz, [(flicker, alpha)])} of the current into each ring net held at the balance point."""
    run_dir = Path(run_dir)
    folder = run_dir / "op"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / "run.sp").write_text(noise.op_deck("pnoise: balance point of the ring", header,
                                                 Path(netlist).resolve(), cell, ports, stimulus))
    try:
        op = noise.read_op(spice.simulate(folder))
        holds = {net: (piece, op[f"xdut.{piece}".lower()]) for net, piece in pieces.items()}
    except KeyError as err:
        raise PnoiseError(f"the balance point holds no voltage of {err.args[0]}") from err

    folder = run_dir / "norton"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / "run.sp").write_text(norton_deck("pnoise: noise current into each ring net held at the balance point",
                                               header, Path(netlist).resolve(), cell, ports, stimulus, holds))
    spice.simulate(folder)
    out = {}
    for k, net in enumerate(holds):
        white, flicker, alpha = noise.fit(*noise.read_spectrum(folder / f"net_{k}.txt"))
        out[net] = (white, [(flicker, alpha)])
    return out


# Injection runs

def schedule(edges, period, phases=PHASES, settle=SETTLE_PERIODS, spacing=SPACING_PERIODS):
    """Return the injection times at phases (k + 1/2) / phases, placed from a run's rising edges of the probe.

    Injection j falls in the period that starts at edge settle + spacing * j; edges past the end of the run
    are extrapolated at the period. The charge's sign alternates, so the lag of the injections before one
    stays near a single shift and each lands close to its phase.
    """
    edges = np.asarray(edges, float)
    if len(edges) < 2 or period <= 0:
        raise PnoiseError(f"{len(edges)} rising edges and a period of {period} s can't place the injections")
    slots = tuple(settle + spacing * j for j in range(phases))

    def edge(k):
        return edges[k] if k < len(edges) else edges[-1] + (k - len(edges) + 1) * period

    fractions = tuple((j + 0.5) / phases for j in range(phases))
    times = tuple(float(edge(k) + x * period) for k, x in zip(slots, fractions))
    signs = tuple(1 - 2 * (j % 2) for j in range(phases))
    stop = float(edge(slots[-1] + 2) + 0.3 * period)
    return Schedule(times, fractions, signs, slots, stop)


def pulse(times, charges):
    """Return a pwl text of trapezoid current pulses centred on each time, each carrying its charge."""
    half = TOP_S / 2 + RAMP_S
    points = ["0 0"]
    for t, charge in zip(times, charges, strict=True):
        amp = charge / (TOP_S + RAMP_S)
        for at, value in ((t - half, 0), (t - TOP_S / 2, amp), (t + TOP_S / 2, amp), (t + half, 0)):
            points.append(f"{at:.6e} {value:.6e}")
    return "pwl(" + " ".join(points) + ")"


def ring_deck(title, header, netlist, cell, ports, stimulus, extra, probe, stop, step, seed=None):
    """Return a deck that runs the ring from a stopped state with extra elements and records one vector."""
    lines = [f"* {title}", header.rstrip(), f".include {netlist}", *stimulus,
             f"xdut {' '.join(ports)} {cell}", "cload OUT 0 10f", *extra, ".control"]
    if seed is not None:
        lines.append(f"set rndseed={seed}")
    # Keep the probe alone, so a long run holds one vector
    lines += [f"save {probe}", f"tran {step:g} {stop:g} 0 {step:g}", f"wrdata probe.txt {probe}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def isf_deck(title, header, netlist, cell, ports, stimulus, probe, piece, times, charges, stop, step):
    """Return a deck that runs the ring from a stopped state, injects charges on a piece and records the probe."""
    # Current flows from node 0 through the source into the piece
    extra = [f"iq 0 xdut.{piece} {pulse(times, charges)}"] if times else []
    return ring_deck(title, header, netlist, cell, ports, stimulus, extra, f"v(xdut.{probe})", stop, step)


def rising_edges(t, v, level):
    """Return the times at which v rises through level, from a cubic through the two samples either side.

    A straight line between samples 10 ps apart puts an edge up to 0.05 ps off, in a pattern that beats
    with the time grid, so the cubic is used instead; a crossing at either end of the record stays linear.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) < 4 or len(t) != len(v) or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise PnoiseError("a probe record that is short, out of order or not finite")
    out = []
    for k in np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]:
        line = t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k])
        if 1 <= k <= len(t) - 3:
            x = (t[k - 1:k + 3] - t[k]) / (t[k + 1] - t[k])
            roots = np.roots(np.polyfit(x, v[k - 1:k + 3] - level, 3))
            roots = [r.real for r in roots if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= 1 + 1e-9]
            if len(roots) == 1:
                line = t[k] + roots[0] * (t[k + 1] - t[k])
        out.append(line)
    return np.array(out)


def read_edges(path, level):
    """Return the rising edges of a wrdata'd probe; fail on a missing or garbled record."""
    try:
        t, v = noise.read_wrdata(path, 1)
    except noise.NoiseError as err:
        raise PnoiseError(str(err)) from err
    return rising_edges(t, v, level)


def shifts(reference, perturbed, sched, period):
    """Return (shift in seconds, phase) of each injection.

    The shift is the perturbed run's lag on the reference at the edge two periods on, less its lag at the
    edge that starts the injection's period. The phase is taken from that edge of the perturbed run, so it
    holds the lag of the injections before.
    """
    reference, perturbed = np.asarray(reference, float), np.asarray(perturbed, float)
    need = sched.edges[-1] + 3
    if len(reference) < need or len(perturbed) < need:
        raise PnoiseError(f"{min(len(reference), len(perturbed))} rising edges, fewer than {need}")
    lag = perturbed[:need] - reference[:need]
    dt = np.array([lag[k + 2] - lag[k] for k in sched.edges])
    phase = np.array([(t - perturbed[k]) / period for t, k in zip(sched.times, sched.edges)])
    if np.any(phase <= 0) or np.any(phase >= 1):
        raise PnoiseError("an injection lies outside the period it was placed in")
    return dt, phase


def isf(dt, period, charges):
    """Return h = dphi/dq in rad/C from edge shifts and the charges that made them: a later edge is a phase lag."""
    dt, charges = np.asarray(dt, float), np.asarray(charges, float)
    if dt.shape != charges.shape or np.any(charges == 0):
        raise PnoiseError("edge shifts and charges of different counts, or a charge of zero")
    return -2 * math.pi * dt / (period * charges)


def nonlinearity_pct(h, phase, h_double, phase_double):
    """Return the larger change of the ISF's RMS and mean at twice the charge, in percent of its RMS."""
    mean, square = isf_moments(h, phase)
    mean_double, square_double = isf_moments(h_double, phase_double)
    if square <= 0:
        raise PnoiseError("an ISF that is zero")
    rms = math.sqrt(square)
    return 100 * max(abs(math.sqrt(square_double) - rms), abs(mean_double - mean)) / rms


def cpu_seconds():
    """Return the CPU seconds of every finished child process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def transient(folder, deck, level):
    """Run a deck in its own folder; return the probe's rising edges."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / "run.sp").write_text(deck)
    spice.simulate(folder)
    return read_edges(folder / "probe.txt", level)


def run(run_dir, header, netlist, cell, vdd, step=STEP_S, phases=PHASES, charge=CHARGE_C):
    """Return the bench's figures."""
    run_dir, netlist = Path(run_dir).resolve(), Path(netlist).resolve()
    text = netlist.read_text()
    ports, devices = noise.read_devices(text, cell)
    nc, nf = jitter.code_pins(ports)
    groups, idle = assign(devices, ports)
    pieces = {net: injection_piece(devices, net) for net in RING}
    # The output buffer hangs off s0 outside the loop and the row-end dummies sit between the rails, so their
    # devices add no phase noise to the ring
    print(f"pnoise: {', '.join(f'{net} {len(groups[net])}' for net in RING)} devices a net; "
          f"{len(idle)} outside the ring ({', '.join(d.name for d in idle)})", flush=True)

    print("pnoise: searching for the code nearest 500 MHz", flush=True)
    code, f_mhz = jitter.nearest_code(run_dir, header, netlist)
    print(f"pnoise: code {code} ({code >> nf},{code & ((1 << nf) - 1)}) at {f_mhz:.3f} MHz", flush=True)

    print("pnoise: sizing the sources at the ring's switching point", flush=True)
    static = jitter.drive(code, nc, nf, vdd, vdd)
    sources = noise.size(run_dir / "sources", header, netlist, cell, static, parallel=WORKERS)
    summed = net_noise(groups, sources)
    densities = norton_noise(run_dir, header, netlist, cell, ports, static, pieces)
    print("pnoise: white noise into each net held at the balance point against its devices' sum: "
          + ", ".join(f"{net} {densities[net][0]:.3g} against {summed[net][0]:.3g} A^2/Hz" for net in RING),
          flush=True)

    # Place the injections on a short run from a stopped state
    stimulus = jitter.drive(code, nc, nf, vdd, f"pwl 0 0 0.2n 0 0.3n {vdd}")
    level = vdd / 2
    guess = 1e-6 / f_mhz
    probe = pieces[PROBE]
    stop = 0.3e-9 + (SETTLE_PERIODS + PLACEMENT_PERIODS + 1) * guess
    print(f"pnoise: placing {phases} injections on a run of {stop * 1e9:.1f} ns", flush=True)
    deck = isf_deck("pnoise: placement run", header, netlist, cell, ports, stimulus, probe, probe, (), (), stop, step)
    placed = transient(run_dir / "place", deck, level)
    if len(placed) < SETTLE_PERIODS + 2:
        raise PnoiseError(f"the placement run has {len(placed)} rising edges, fewer than {SETTLE_PERIODS + 2}")
    sched = schedule(placed, float(np.mean(np.diff(placed[-PLACEMENT_PERIODS:]))), phases)

    # Inject on each net, and once more at twice the charge on the net with the fewest pins, where a charge
    # moves the voltage most
    linear = min(RING, key=lambda net: (sum(pins(devices, net).values()), net))
    cases = {"reference": (probe, 0.0), **{net: (pieces[net], charge) for net in RING},
             "double": (pieces[linear], 2 * charge)}

    def one(name):
        piece, q = cases[name]
        charges = [sign * q for sign in sched.signs]
        deck = isf_deck(f"pnoise: {q * 1e15:g} fC of alternate signs on {piece} at code {code}", header, netlist,
                        cell, ports, stimulus, probe, piece, sched.times, charges, sched.stop, step)
        return transient(run_dir / name, deck, level)

    print(f"pnoise: {len(cases)} runs of {sched.stop * 1e9:.1f} ns at a {step * 1e12:g} ps step, "
          f"{WORKERS} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        edges = dict(zip(cases, pool.map(one, cases)))

    reference = edges["reference"]
    period = float(np.mean(np.diff(reference[sched.edges[0]:sched.edges[-1] + 3])))

    def measured(name, q):
        dt, phase = shifts(reference, edges[name], sched, period)
        return isf(dt, period, [sign * q for sign in sched.signs]), phase

    h = {net: measured(net, charge) for net in RING}
    h_double = measured("double", 2 * charge)
    write_isf(run_dir / "isf.csv", h, h_double, linear)

    parts = contributions(h, densities, OFFSET_HZ)
    white = sum(w for w, _ in parts.values())
    flicker = sum(k for _, k in parts.values())
    result = {"code": code, "f_mhz": 1e-6 / period, "phases": phases, "charge_fc": charge * 1e15,
              "step_ps": step * 1e12, "pn_1mhz_dbc": dbc(white + flicker), "pn_white_1mhz_dbc": dbc(white),
              "isf_nonlinearity_pct": nonlinearity_pct(*h[linear], *h_double)}
    if flicker > 0:
        result["pn_flicker_1mhz_dbc"] = dbc(flicker)
    result["pn_device_sum_1mhz_dbc"] = dbc(sum(map(sum, contributions(h, summed, OFFSET_HZ).values())))
    for net in RING:
        mean, square = isf_moments(*h[net])
        result[f"isf_rms_{net}_rad_per_fc"] = math.sqrt(square) * 1e-15
        result[f"isf_mean_{net}_rad_per_fc"] = mean * 1e-15
        result[f"pn_{net}_1mhz_dbc"] = dbc(sum(parts[net]))
    top = loudest_net(parts)
    print(f"pnoise: {top} contributes most, {dbc(sum(parts[top])):.2f} dBc/Hz; linearity checked on {linear}",
          flush=True)
    return result


def write_isf(path, h, h_double, linear):
    """Write each net's ISF samples with the phases they were taken at."""
    columns = {**h, f"{linear}_double": h_double}
    rows = [",".join(f"{name}_phase,{name}_rad_per_fc" for name in columns)]
    for k in range(len(h_double[0])):
        rows.append(",".join(f"{phase[k]:.5f},{values[k] * 1e-15:.6g}" for values, phase in columns.values()))
    Path(path).write_text("\n".join(rows) + "\n")


def judge(result):
    """Return the lines to print; fail when the ISF at twice the charge departs past LINEAR_PCT."""
    if result["isf_nonlinearity_pct"] > LINEAR_PCT:
        raise PnoiseError(f"the ISF at twice the charge departs by {result['isf_nonlinearity_pct']:.2f} % of its "
                          f"RMS, past {LINEAR_PCT:g} %: the charge is outside the linear range")
    return [f"{name} = {value:.6g}" for name, value in result.items()]


# Study against a long noisy transient and the jitter bench

def timing_error(edges):
    """Return (timing error of each edge against a line fitted through them all, period)."""
    edges = np.asarray(edges, float)
    if len(edges) < 3:
        raise PnoiseError(f"{len(edges)} edges, fewer than 3")
    k = np.arange(len(edges))
    slope, start = np.polyfit(k, edges, 1)
    return edges - (start + slope * k), float(slope)


def welch_phase_noise(records, segment=STUDY_SEGMENT):
    """Return (f, L(f) in 1/Hz, segments, period) of the excess phase of edge records, by Welch's method.

    Welch runs on the period deviations, whose spectrum is nearly flat, and the timing error's spectrum is
    theirs over |2 sin(pi f / f0)|^2; a Hann window on the timing error itself leaks its 1/f^2 rise into the
    lowest bins.
    """
    spectra, counts, periods = [], [], []
    for edges in records:
        x, period = timing_error(edges)
        deviations = np.diff(x)
        if len(deviations) < segment:
            raise PnoiseError(f"a record of {len(deviations)} periods, fewer than a segment of {segment}")
        # Leave each segment's mean in: the deviations have none over the record, and taking it out of a
        # Hann segment drops the first bin by 0.9 dB
        f, density = welch(deviations, fs=1 / period, window="hann", nperseg=segment, noverlap=segment // 2,
                           detrend=False)
        spectra.append(density)
        counts.append(1 + (len(deviations) - segment) // (segment // 2))
        periods.append(period)
    period = float(np.mean(periods))
    density = np.average(spectra, axis=0, weights=counts)
    f0 = 1 / period
    s_x = density[1:] / (2 * np.sin(np.pi * f[1:] / f0)) ** 2
    return f[1:], 0.5 * (2 * np.pi * f0) ** 2 * s_x, int(sum(counts)), period


def band_dbc(f, level, band, at=OFFSET_HZ):
    """Return L at an offset in dBc/Hz from the mean of f^2 L over a band, as white FM noise would give."""
    keep = (f >= band[0]) & (f <= band[1])
    if not np.any(keep):
        raise PnoiseError(f"no frequency within {band[0]:g} to {band[1]:g} Hz")
    return 10 * math.log10(float(np.mean(level[keep] * f[keep] ** 2)) / at ** 2)


def white_fm_dbc(jitter_s, f0, at=OFFSET_HZ):
    """Return L at an offset in dBc/Hz of white FM noise with an RMS period jitter: L = f0^3 sigma^2 / f^2."""
    if jitter_s <= 0 or f0 <= 0:
        raise PnoiseError(f"period jitter {jitter_s} s or carrier {f0} Hz is not positive")
    return 10 * math.log10(f0 ** 3 * jitter_s ** 2 / at ** 2)


def read_figures(path, names):
    """Return {name: value} of the figures in a bench's log."""
    try:
        return jitter.figures(Path(path).read_text(errors="replace"), names)
    except (OSError, jitter.JitterError) as err:
        raise PnoiseError(f"{path}: {err}") from err


def inner_nodes(groups, ports, ring=RING):
    """Return {inner node: ring net} of the stacks: a drain or source of a ring net's device on no ring net or port."""
    outside = {p.lower() for p in ports} | {"0"} | {n.lower() for n in ring}
    out = {}
    for net, members in groups.items():
        for d in members:
            for node in (base(d.drain), base(d.source)):
                if node not in outside:
                    out[node] = net
    return out


def on_phases(values, phase, grid):
    """Return ISF samples taken at phases, interpolated over one period onto the grid."""
    return np.interp(grid, np.asarray(phase, float), np.asarray(values, float), period=1.0)


def device_contributions(sources, h, grid, f):
    """Return {device: (white, flicker)} parts of S_phi(f) in rad^2/Hz, each source across its own channel.

    h maps a net to its ISF samples on the grid of phases; a node of no such net (a rail, a port, a quiet inner
    node) has none. A channel current from drain to source moves charge from the drain's net to the source's,
    so its ISF is h(source) - h(drain).
    """
    w = 2 * math.pi * f
    zero = np.zeros(len(grid))
    out = {}
    for source in sources:
        d = source.device
        g = h.get(base(d.source), zero) - h.get(base(d.drain), zero)
        mean, square = isf_moments(g, grid)
        out[d.name] = (square * source.white / w ** 2, mean ** 2 * source.flicker / f ** source.alpha / w ** 2)
    return out


def record(folder, deck, level, reuse):
    """Return the probe's rising edges of a run, from the record already in its folder when reuse is set."""
    if reuse and (folder / "probe.txt").exists():
        return read_edges(folder / "probe.txt", level)
    return transient(folder, deck, level)


def study(out, isf_run, jitter_log, cell="dco_conv", vdd=1.2, records=STUDY_RECORDS, record_s=STUDY_RECORD_S,
          segment=STUDY_SEGMENT, reuse=False):
    """Return the pnoise run's figure beside the ISF of every device, a long noisy transient by Welch's method and
    the jitter bench's white FM."""
    out, isf_run = Path(out).resolve(), Path(isf_run).resolve()
    header = (isf_run / "header.spice").read_text()
    netlist = isf_run / "cells.spice"
    text = netlist.read_text()
    ports, devices = noise.read_devices(text, cell)
    nc, nf = jitter.code_pins(ports)
    groups, _ = assign(devices, ports)
    pieces = {net: injection_piece(devices, net) for net in RING}
    isf_names = ("code", "f_mhz", "pn_1mhz_dbc", "pn_white_1mhz_dbc", *(f"isf_mean_{net}_rad_per_fc" for net in RING))
    found = read_figures(isf_run / "command.log", isf_names)
    measured = read_figures(jitter_log, ("period_jitter_ps", "f_mhz"))
    code = int(found["code"])
    stimulus = jitter.drive(code, nc, nf, vdd, f"pwl 0 0 0.2n 0 0.3n {vdd}")
    static = jitter.drive(code, nc, nf, vdd, vdd)
    guess = 1e-6 / found["f_mhz"]
    level = vdd / 2

    print(f"pnoise: sizing the sources at code {code}", flush=True)
    sources = noise.size(out / "sources", header, netlist, cell, static, parallel=WORKERS)
    loudest = max(s.white for s in sources)
    loud = {s.device.name for s in sources if s.white > QUIET_RATIO * loudest}
    inner = sorted(node for node in inner_nodes(groups, ports)
                   if any(d.name in loud and node in (base(d.drain), base(d.source)) for d in devices))

    # Inject on the ring's nets and the loud inner nodes at the pnoise run's phases
    placed = read_edges(isf_run / "place" / "probe.txt", level)
    sched = schedule(placed, float(np.mean(np.diff(placed[-PLACEMENT_PERIODS:]))))
    targets = {**pieces, **{node: node for node in inner}}
    probe = pieces[PROBE]

    # Noisy records, and the ring with a small DC current into each net
    stop = 0.3e-9 + STUDY_SETTLE_PERIODS * guess + record_s
    dc_stop = 0.3e-9 + (SETTLE_PERIODS + DC_PERIODS + 1) * guess
    cases = ([("noisy", k) for k in range(records)] + [("isf", name) for name in ["reference", *targets]]
             + [(net, sign) for net in RING for sign in (1, -1)])

    def one(case):
        name, k = case
        if name == "noisy":
            folder = out / f"noisy{k}"
            folder.mkdir(parents=True, exist_ok=True)
            copy = folder / f"{cell}_noise.spice"
            copy.write_text(noise.noisy_copy(text, cell, sources, STUDY_SAMPLE_S, STUDY_SEED + k, f"record {k}"))
            deck = ring_deck(f"pnoise: noisy record {k} at code {code}", header, copy, cell, ports, stimulus, [],
                             "v(OUT)", stop, STEP_S, seed=STUDY_SEED + k)
            return record(folder, deck, level, reuse)[STUDY_SETTLE_PERIODS:]
        if name == "isf":
            q = 0.0 if k == "reference" else CHARGE_C
            deck = isf_deck(f"pnoise: {q * 1e15:g} fC of alternate signs on {targets.get(k, probe)}", header,
                            netlist, cell, ports, stimulus, probe, targets.get(k, probe), sched.times,
                            [sign * q for sign in sched.signs], sched.stop, STEP_S)
            return record(out / f"isf_{k}", deck, level, reuse)
        deck = ring_deck(f"pnoise: {k * DC_CURRENT_A * 1e6:g} uA into {name} at code {code}", header, netlist, cell,
                         ports, stimulus, [f"idc 0 xdut.{pieces[name]} dc {k * DC_CURRENT_A:g}"],
                         f"v(xdut.{probe})", dc_stop, STEP_S)
        edges = record(out / f"dc_{name}_{'up' if k > 0 else 'down'}", deck, level, reuse)
        if len(edges) < SETTLE_PERIODS + DC_PERIODS:
            raise PnoiseError(f"{len(edges)} rising edges with a DC current into {name}")
        return (edges[-1] - edges[-1 - DC_PERIODS]) / DC_PERIODS

    print(f"pnoise: {records} noisy records of {record_s * 1e6:g} us (trnoise every {STUDY_SAMPLE_S * 1e12:g} ps), "
          f"{len(targets) + 1} ISF runs ({len(inner)} on inner nodes) and {2 * len(RING)} DC runs, "
          f"{WORKERS} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(cases, pool.map(one, cases)))

    # ISF of every device
    reference = results[("isf", "reference")]
    period = float(np.mean(np.diff(reference[sched.edges[0]:sched.edges[-1] + 3])))
    grid = np.array(sched.phases)
    h = {}
    for name in targets:
        dt, phase = shifts(reference, results[("isf", name)], sched, period)
        h[name] = on_phases(isf(dt, period, [sign * CHARGE_C for sign in sched.signs]), phase, grid)
    parts = device_contributions(sources, h, grid, OFFSET_HZ)
    device_white = sum(w for w, _ in parts.values())
    device_total = device_white + sum(k for _, k in parts.values())

    # Welch's method on the noisy records
    edges = [results[("noisy", k)] for k in range(records)]
    f, spectrum, segments, period = welch_phase_noise(edges, segment)
    write_spectrum(out / "welch.csv", f, spectrum)
    nearest = int(np.argmin(np.abs(f - OFFSET_HZ)))
    own_jitter = float(np.std(np.concatenate([np.diff(e) for e in edges]), ddof=1))
    result = {"code": code, "isf_pn_1mhz_dbc": found["pn_1mhz_dbc"],
              "isf_pn_white_1mhz_dbc": found["pn_white_1mhz_dbc"],
              "device_isf_pn_1mhz_dbc": dbc(device_total), "device_isf_pn_white_1mhz_dbc": dbc(device_white),
              "device_isf_inner_nodes": len(inner),
              "welch_pn_1mhz_dbc": 10 * math.log10(spectrum[nearest]), "welch_bin_mhz": f[nearest] * 1e-6,
              "welch_pn_band_1mhz_dbc": band_dbc(f, spectrum, STUDY_BAND_HZ), "welch_segments": segments,
              "welch_resolution_mhz": 1e-6 / (segment * period),
              "welch_periods": sum(len(e) - 1 for e in edges), "welch_period_jitter_ps": own_jitter * 1e12,
              "welch_fm_pn_1mhz_dbc": white_fm_dbc(own_jitter, 1 / period),
              "jitter_period_jitter_ps": measured["period_jitter_ps"],
              "jitter_fm_pn_1mhz_dbc": white_fm_dbc(measured["period_jitter_ps"] * 1e-12, measured["f_mhz"] * 1e6)}
    for net in RING:
        up, down = results[(net, 1)], results[(net, -1)]
        slope = 2 * math.pi * (1 / up - 1 / down) / (2 * DC_CURRENT_A)
        result[f"dc_mean_{net}_rad_per_fc"] = slope * 1e-15
        result[f"isf_mean_{net}_rad_per_fc"] = found[f"isf_mean_{net}_rad_per_fc"]
    return result


def write_spectrum(path, f, level):
    """Write L(f) of the noisy records."""
    rows = ["f_mhz,l_dbc_per_hz"] + [f"{x * 1e-6:.4f},{10 * math.log10(y):.3f}" for x, y in zip(f, level)]
    Path(path).write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.bench.pnoise", description=__doc__)
    parser.add_argument("--cell", default="dco_conv", help="the block")
    parser.add_argument("--phases", type=int, default=PHASES, help="injection phases over one period")
    parser.add_argument("--step-ps", type=float, default=STEP_S * 1e12, help="largest transient step")
    parser.add_argument("--charge-fc", type=float, default=CHARGE_C * 1e15, help="charge of one injection")
    parser.add_argument("--study", metavar="OUT", help="compare a pnoise run with a long noisy transient and the "
                        "jitter bench in folder OUT, outside sign-off")
    parser.add_argument("--isf-run", help="the pnoise bench's run folder (header.spice, cells.spice, command.log)")
    parser.add_argument("--jitter-log", help="the jitter bench's log at the same corner")
    parser.add_argument("--records", type=int, default=STUDY_RECORDS, help="noisy records, run side by side")
    parser.add_argument("--record-us", type=float, default=STUDY_RECORD_S * 1e6, help="length of each record")
    parser.add_argument("--segment", type=int, default=STUDY_SEGMENT, help="periods in one Welch segment")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply of the study's runs")
    parser.add_argument("--reuse", action="store_true", help="read the study's records already in OUT, if any")
    args = parser.parse_args(argv)
    if args.study:
        if not args.isf_run or not args.jitter_log:
            parser.error("--study needs --isf-run and --jitter-log")
        try:
            result = study(args.study, args.isf_run, args.jitter_log, args.cell, args.vdd, args.records,
                           args.record_us * 1e-6, args.segment, args.reuse)
            result["cpu_s"] = cpu_seconds()
        except (ValueError, OSError, spice.RunError) as err:
            print(f"pnoise: failed: {err}", file=sys.stderr)
            return 1
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
        return 0
    try:
        if args.phases < 4:
            raise PnoiseError(f"{args.phases} phases, fewer than 4")
        run_dir, header, netlist, vdd, _ = jitter.signoff_inputs()
        result = run(run_dir, header, netlist, args.cell, vdd, args.step_ps * 1e-12, args.phases,
                     args.charge_fc * 1e-15)
        result["cpu_s"] = cpu_seconds()
        lines = judge(result)
    except (KeyError, ValueError, OSError, spice.RunError) as err:
        print(f"pnoise: failed: {err}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
