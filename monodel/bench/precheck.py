"""Pre-layout frequency check of a sized design."""

import argparse
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from monodel import design as design_mod
from monodel import render, spice
from monodel.model import wiring

# Codes in one deck at most, and fewer where a worker would otherwise sit idle
CHUNK_CODES = 24
# Load on OUT, as in the benches and the sizer's supply current
OUT_LOAD_FF = 10.0
# Rises of s3 around the timed periods; the periods before them settle after EN rises
FIRST_RISE = 3
LAST_RISE = 5
# A code's run first halts here and never goes past the ceiling
FIRST_CHECK_NS = 2
CEILING_NS = 200
WATCH = "xdut.s3"
FIGURE = re.compile(r"^f_mhz_c(\d+)_f(\d+)\s*=(.*)$", re.M)
STARTED = re.compile(r"^precheck: code \((\d+),(\d+)\)\s*$", re.M)


class PrecheckError(ValueError):
    """A job that can't be run, or a run that gives no frequency for a code."""


def _number(value):
    return f"{value:g}"


def deck_name(process, temp_c, vdd, part):
    return f"{process}_{_number(temp_c)}C_{vdd:.2f}V_{part}"


def code_tag(code):
    return f"c{code[0]}_f{code[1]}"


def check_job(d, job):
    """Return a job as (process, temp, vdd, codes) with numbers and code pairs; fail on one that can't be run."""
    try:
        process, temp_c, vdd, codes = job
        temp_c, vdd = float(temp_c), float(vdd)
        codes = [(int(c), int(f)) for c, f in codes]
    except (TypeError, ValueError) as err:
        raise PrecheckError(f"job {job!r} is not (process, temp_c, vdd, [(c, f), ...])") from err
    where = f"{process} {_number(temp_c)} C {vdd:.2f} V"
    if process not in d.kit.CORNER_SECTIONS:
        raise PrecheckError(f"{where}: process {process!r} is not one of {', '.join(d.kit.CORNER_SECTIONS)}")
    if not (math.isfinite(temp_c) and math.isfinite(vdd) and vdd > 0):
        raise PrecheckError(f"{where}: not a temperature and supply to simulate")
    if not codes:
        raise PrecheckError(f"{where}: no codes")
    for c, f in codes:
        if not (0 <= c < 1 << d.nc and 0 <= f < 1 << d.nf):
            raise PrecheckError(f"{where}: code ({c},{f}) is outside {d.name}'s {d.nc} coarse and {d.nf} fine bits")
    return process, temp_c, vdd, list(dict.fromkeys(codes))


def chunks(jobs, workers):
    """Return the decks of checked jobs as (name, process, temp, vdd, codes), at most CHUNK_CODES codes each."""
    total = sum(len(job[3]) for job in jobs)
    size = max(1, min(CHUNK_CODES, math.ceil(total / max(1, workers))))
    out = []
    used = {}
    for process, temp_c, vdd, codes in jobs:
        parts = math.ceil(len(codes) / size)
        bounds = [round(k * len(codes) / parts) for k in range(parts + 1)]
        for k in range(parts):
            # A point given twice numbers its decks on
            number = used.get((process, temp_c, vdd), 0)
            used[(process, temp_c, vdd)] = number + 1
            name = deck_name(process, temp_c, vdd, number)
            out.append((name, process, temp_c, vdd, codes[bounds[k]:bounds[k + 1]]))
    return out


def _code_lines(d, code, vdd):
    """Return the control lines of one code: its sources, the run from a stopped ring and its figure."""
    c, f = code
    tag = code_tag(code)
    half = _number(vdd / 2)
    levels = [(f"C{i}", f"CB{i}", c >> i & 1) for i in reversed(range(d.nc))]
    levels += [(f"F{i}", f"FB{i}", f >> i & 1) for i in reversed(range(d.nf))]
    out = ["", f"* Code ({c},{f})", f"echo \"precheck: code ({c},{f})\""]
    for pin, bar, bit in levels:
        out += [f"alter v{pin.lower()} dc = {_number(bit * vdd)}",
                f"alter v{bar.lower()} dc = {_number((1 - bit) * vdd)}"]
    # Halt the run where the next rises are due, so that a slow code needs no second run
    out += ["destroy all",
            "delete all",
            "let rises = 0",
            "let t_end = 0",
            f"let t_check = {FIRST_CHECK_NS}n",
            f"stop when time > {FIRST_CHECK_NS}n",
            f"tran {render.STEP} {CEILING_NS}n 0 {render.STEP}",
            f"while rises < {LAST_RISE}",
            "  * Count the rises so far",
            f"  let y = v({WATCH})",
            "  let n = length(y)",
            f"  let above = y gt {half}",
            "  let rises = floor(mean(above[1,n-1] * (1 - above[0,n-2])) * (n - 1) + 0.5)",
            "  let t_end = time[n-1]",
            f"  if rises >= {LAST_RISE}",
            "    break",
            "  end",
            f"  if t_end >= {CEILING_NS * 0.999:g}n",
            "    break",
            "  end",
            "  * Halt next at twice the time, or a quarter period past the last rise due",
            "  if rises < 2",
            "    let t_check = 2 * t_end",
            "  else",
            "    let before = rises - 1",
            f"    meas tran t_before when v({WATCH})={half} rise=$&before",
            f"    meas tran t_rise when v({WATCH})={half} rise=$&rises",
            f"    let t_check = t_rise + ({LAST_RISE} - rises + 0.25) * (t_rise - t_before)",
            "  end",
            "  if t_check < t_end + 0.1n",
            "    let t_check = t_end + 0.1n",
            "  end",
            "  delete all",
            "  stop when time > $&t_check",
            "  resume",
            "end",
            f"if rises >= {LAST_RISE}",
            f"  meas tran t_first when v({WATCH})={half} rise={FIRST_RISE}",
            f"  meas tran t_last when v({WATCH})={half} rise={LAST_RISE}",
            f"  let f_mhz = {LAST_RISE - FIRST_RISE}e-6 / (t_last - t_first)",
            f"  echo \"f_mhz_{tag} = $&f_mhz\"",
            "else",
            f"  echo \"precheck: code ({c},{f}): s3 rose $&rises times in $&t_end s, fewer than {LAST_RISE}\"",
            "end"]
    return out


def with_layout(text, layout):
    """Return a rendered netlist with each kit device's diffusion from the layout terms, and pre_layout=0.

    layout["diffusion"] maps (subcircuit, instance) to {"as", "ad", "ps", "pd"} in m2 and m. The kit's
    models add their own overlap estimate when pre_layout is 1, so it is set to 0 as on the extracted devices.
    """
    try:
        diffusion = {(cell.lower(), name.lower()): terms for (cell, name), terms in layout["diffusion"].items()}
    except (KeyError, TypeError, AttributeError, ValueError) as err:
        raise PrecheckError(f"layout terms without a diffusion table ({err!r})") from None
    own = {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt ")}
    out, cell, used = [], None, set()
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            cell = words[1].lower()
        elif head == ".ends":
            cell = None
        elif cell and head.startswith("x"):
            positional = [w for w in words[1:] if "=" not in w]
            if positional and positional[-1].lower() not in own:
                key = (cell, head)
                if key not in diffusion:
                    raise PrecheckError(f"device {head} of {cell} has no diffusion in the layout terms")
                try:
                    area = {k: float(diffusion[key][k]) for k in ("as", "ad", "ps", "pd")}
                except (KeyError, TypeError, ValueError) as err:
                    raise PrecheckError(f"device {head} of {cell}: unread diffusion ({err!r})") from None
                if not all(math.isfinite(v) and v >= 0 for v in area.values()):
                    raise PrecheckError(f"device {head} of {cell}: diffusion {area} is not a set of sizes")
                used.add(key)
                line = re.sub(r"\s+(as|ad|ps|pd|pre_layout)=\S+", "", line, flags=re.I)
                line += (f" as={_number(area['as'] * 1e12)}p ad={_number(area['ad'] * 1e12)}p"
                         f" ps={_number(area['ps'] * 1e6)}u pd={_number(area['pd'] * 1e6)}u pre_layout=0")
        out.append(line)
    unused = sorted(set(diffusion) - used)
    if unused:
        raise PrecheckError(f"layout terms name device {unused[0][1]} of {unused[0][0]}, which the netlist lacks")
    return "\n".join(out) + "\n"


def layout_wire(layout, wire=None):
    """Return the ring nets' wiring of layout terms; fail on a missing net or on another wiring given beside it."""
    try:
        found = {net: float(layout["wire"][net]) for net in wiring.RING_NETS}
    except (KeyError, TypeError, ValueError) as err:
        raise PrecheckError(f"layout terms without wiring on every ring net ({err!r})") from None
    if not all(math.isfinite(v) and v >= 0 for v in found.values()):
        raise PrecheckError(f"layout wiring {found} is not a set of capacitances")
    if wire is not None and any(abs(float(wire[net]) - found[net]) > 1e-9 for net in wiring.RING_NETS):
        raise PrecheckError("a wiring was given beside layout terms that hold another")
    return found


def bench(d, process, temp_c, vdd, codes, what, circuit, wire=None, code_lines=None, title="precheck"):
    """Return a deck of one corner point and its codes around a circuit text that defines d.name.

    what names the circuit in the title line; wire, when given, puts {net: fF} on the ring nets.
    code_lines(code) gives each code's control lines, precheck's frequency run unless given.
    """
    try:
        lib = d.kit.corner_include(process)
    except KeyError:
        raise PrecheckError(f"process {process!r} is not one of {', '.join(d.kit.CORNER_SECTIONS)}") from None
    except RuntimeError as err:
        raise PrecheckError(str(err)) from err
    pins = [p for p in d.ports if p.startswith(("C", "F"))]
    out = [f"* {title}: {d.name} {what} at {process}, {_number(temp_c)} C, {vdd:.2f} V, {len(codes)} codes",
           lib,
           f".temp {_number(temp_c)}",
           ".options klu",
           "",
           f"vdd VDD 0 {_number(vdd)}",
           "vss VSS 0 0",
           f"ven EN 0 pwl 0 0 0.2n 0 0.3n {_number(vdd)}",
           *(f"v{pin.lower()} {pin} 0 0" for pin in pins),
           "",
           circuit.rstrip(),
           "",
           f"xdut {' '.join(d.ports)} {d.name}",
           f"cload OUT 0 {_number(OUT_LOAD_FF)}f"]
    if wire is not None:
        out += ["", "* Wiring on the ring nets"]
        out += [f"cw{k} xdut.{net} 0 {_number(wire[net])}f" for k, net in enumerate(wiring.RING_NETS)]
    out += ["", ".control"]
    for code in codes:
        out += code_lines(code) if code_lines else _code_lines(d, code, vdd)
    out += ["", "rusage time", ".endc", ".end"]
    return "\n".join(out) + "\n"


def deck(d, process, temp_c, vdd, codes, wire=None, layout=None):
    """Return the deck of one corner point and its codes: the schematic with wiring on the ring nets.

    With layout terms (candidate.layout_terms), every device carries its extracted diffusion and the ring
    nets their extracted wiring; without, the wiring is wire or the estimate and the devices have no diffusion.
    """
    if layout is not None:
        wire = layout_wire(layout, wire)
        circuit = with_layout(render.netlist(d), layout)
        what = "schematic with the layout's diffusion and wiring"
    else:
        wire = wiring.estimated(d) if wire is None else wire
        circuit = render.netlist(d)
        what = "schematic with estimated wiring"
    return bench(d, process, temp_c, vdd, codes, what, circuit, wire)


def frequency(text, where, error=PrecheckError):
    """Return a printed figure as a frequency in MHz; fail naming where on a garbled or non-positive one."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: garbled figure {text!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise error(f"{where}: figure {text!r} is not a positive frequency")
    return value


def read(log, name, codes):
    """Return {(c, f): f_mhz} of a deck's log; fail naming the deck and the code on a missing or bad figure."""
    found = {}
    for m in FIGURE.finditer(log):
        code = (int(m.group(1)), int(m.group(2)))
        text = m.group(3).strip()
        if code not in codes:
            raise PrecheckError(f"{name}: code ({code[0]},{code[1]}) has a figure but is not run by the deck")
        if code in found:
            raise PrecheckError(f"{name}: code ({code[0]},{code[1]}) has two figures")
        found[code] = frequency(text, f"{name}: code ({code[0]},{code[1]})")
    for c, f in codes:
        if (c, f) not in found:
            why = re.search(rf"^precheck: code \({c},{f}\): (.*)$", log, re.M)
            raise PrecheckError(f"{name}: code ({c},{f}) printed no figure" + (f" ({why.group(1)})" if why else ""))
    return found


def simulate_deck(folder, text, name, codes, error=PrecheckError, started=STARTED):
    """Write and simulate one deck in its own folder; return its log.

    A failure raises error, naming the code that was running (from the started pattern), or the first
    code where ngspice stopped before any.
    """
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spice.spiceinit())
        (folder / "run.sp").write_text(text)
        (folder / "run.log").unlink(missing_ok=True)
    except OSError as err:
        raise error(f"{name}: code ({codes[0][0]},{codes[0][1]}): {err}") from err
    try:
        return spice.simulate(folder)
    except spice.RunError as err:
        path = folder / "run.log"
        found = started.findall(path.read_text()) if path.exists() else []
        c, f = found[-1] if found else codes[0]
        reason = str(err).removeprefix(f"{folder.name}: ")
        raise error(f"{name}: code ({c},{f}): {reason} (see {path})") from err


def _run(folder, text, name, codes):
    """Write and simulate one deck in its own folder and read its figures."""
    return read(simulate_deck(folder, text, name, codes), name, codes)


def frequencies(d, jobs, run_dir, workers=1, log=print, layout=None):
    """Return {(process, temp, vdd, (c, f)): f_mhz} of a design's schematic with its estimated wiring.

    jobs holds (process, temp_c, vdd, [(c, f), ...]); every deck runs in its own folder under run_dir,
    at most workers side by side with one ngspice thread each. With layout terms the schematic carries
    the layout's diffusion and wiring instead (see deck).
    """
    wire = wiring.estimated(d) if layout is None else None

    def make(process, temp_c, vdd, codes):
        return deck(d, process, temp_c, vdd, codes, wire, layout)

    return run_decks(d, jobs, run_dir, workers, log, make)


def run_decks(d, jobs, run_dir, workers, log, make):
    """Run the checked jobs in decks from make(process, temp_c, vdd, codes); return the frequencies table."""
    checked = [check_job(d, job) for job in jobs]
    decks = chunks(checked, workers)
    run_dir = Path(run_dir).resolve()
    texts = [make(process, temp_c, vdd, codes) for _, process, temp_c, vdd, codes in decks]
    log(f"precheck: {d.name}, {sum(len(c) for *_, c in decks)} codes at {len(checked)} points in {len(decks)} decks "
        f"on {workers} workers")

    def work(item):
        (name, process, temp_c, vdd, codes), text = item
        try:
            table = _run(run_dir / name, text, name, codes)
        except PrecheckError as err:
            log(f"precheck: {name} failed")
            return err
        log(f"precheck: {name} done, {len(codes)} codes")
        return {(process, temp_c, vdd, code): value for code, value in table.items()}

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        results = list(pool.map(work, zip(decks, texts)))

    # Every failed deck named at once
    failed = [str(r) for r in results if isinstance(r, PrecheckError)]
    if failed:
        raise PrecheckError("; ".join(failed))
    return {key: value for r in results for key, value in r.items()}


def parse_point(text):
    """Read a point given as process,temp_c,vdd."""
    parts = text.split(",")
    try:
        if len(parts) != 3:
            raise ValueError(text)
        return parts[0], float(parts[1]), float(parts[2])
    except ValueError:
        raise PrecheckError(f"point {text!r} is not process,temp_c,vdd") from None


def parse_code(text):
    """Read a code given as c,f."""
    try:
        c, f = (int(x) for x in text.split(","))
    except ValueError:
        raise PrecheckError(f"code {text!r} is not c,f") from None
    return c, f


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.bench.precheck",
                                     description="Simulate a design's schematic with estimated wiring at some codes")
    parser.add_argument("design", help="design file, e.g. designs/dco_conv.toml")
    parser.add_argument("--point", action="append", required=True, help="process,temp_c,vdd, e.g. tt,27,1.2")
    parser.add_argument("--codes", nargs="+", required=True, help="codes as c,f, e.g. 0,0 15,63")
    parser.add_argument("--run", default="build/precheck", help="folder of the decks' run folders")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="ngspice runs side by side")
    args = parser.parse_args(argv)
    try:
        d = design_mod.load(args.design)
        codes = [parse_code(text) for text in args.codes]
        jobs = [(*parse_point(text), codes) for text in args.point]
        for job in jobs:
            check_job(d, job)
    except (design_mod.DesignError, PrecheckError) as err:
        print(f"precheck: {err}", file=sys.stderr)
        return 2

    # ngspice runs as child processes, so their CPU time comes from the OS
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    try:
        table = frequencies(d, jobs, args.run, args.workers)
    except PrecheckError as err:
        print(f"precheck: failed: {err}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    for (process, temp_c, vdd, (c, f)), value in table.items():
        print(f"{process} {_number(temp_c)} C {vdd:.2f} V ({c},{f}): f_mhz = {value:.3f}")
    print(f"precheck: cpu_s = {cpu:.1f}, cpu_s_per_code = {cpu / len(table):.2f}, wall_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
