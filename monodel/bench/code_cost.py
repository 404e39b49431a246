"""CPU time of one code on an extracted netlist."""

import argparse
import re
import resource
import sys
from pathlib import Path

from monodel import design as design_mod
from monodel import spice
from monodel.bench import ci_estimate

# One code for 70 ns at tt, the plan's timed run, at the sweep's maximum step
PROCESS, TEMP_C, VDD = "tt", 27.0, 1.2
STOP_NS = 70
STEP_PS = 10
FIGURE = re.compile(r"^f_mhz\s*=\s*(\S+)\s*$", re.M)


class CodeCostError(RuntimeError):
    """A netlist or run that can't be timed."""


def deck(d, netlist, code):
    """Return the deck that runs one code of an extracted netlist for STOP_NS and prints its frequency."""
    text = Path(netlist).read_text()
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    if len(heads) != 1 or heads[0][1] != d.name or [w for w in heads[0][2:] if "=" not in w] != d.ports:
        raise CodeCostError(f"{netlist}: holds no single subcircuit {d.name} with the ports {' '.join(d.ports)}")
    c, f = code
    if not (0 <= c < 1 << d.nc and 0 <= f < 1 << d.nf):
        raise CodeCostError(f"code ({c},{f}) is outside {d.nc} coarse and {d.nf} fine bits")
    levels = [(f"C{i}", f"CB{i}", c >> i & 1) for i in range(d.nc)]
    levels += [(f"F{i}", f"FB{i}", f >> i & 1) for i in range(d.nf)]
    out = [f"* code_cost: {d.name} extracted netlist at {PROCESS}, {TEMP_C:g} C, {VDD:.2f} V, code ({c},{f}), "
           f"{STOP_NS} ns",
           d.kit.corner_include(PROCESS), f".temp {TEMP_C:g}", ".options klu", "",
           f"vdd VDD 0 {VDD:g}", "vss VSS 0 0", f"ven EN 0 pwl 0 0 0.2n 0 0.3n {VDD:g}"]
    for pin, bar, bit in levels:
        out += [f"v{pin.lower()} {pin} 0 {bit * VDD:g}", f"v{bar.lower()} {bar} 0 {(1 - bit) * VDD:g}"]
    out += ["", f".include {Path(netlist).resolve()}", "", f"xdut {' '.join(d.ports)} {d.name}", "cload OUT 0 10f",
            "", ".control", f"tran {STEP_PS}p {STOP_NS}n 0 {STEP_PS}p",
            f"meas tran t_a when v(OUT)={VDD / 2:g} rise=10", f"meas tran t_b when v(OUT)={VDD / 2:g} rise=20",
            "let f_mhz = 10e-6 / (t_b - t_a)", "echo \"f_mhz = $&f_mhz\"", ".endc", ".end"]
    return "\n".join(out) + "\n"


def time_code(d, netlist, code, folder):
    """Run one code in its own folder; return (CPU seconds of ngspice, MHz)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / "run.sp").write_text(deck(d, netlist, code))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        log = spice.simulate(folder)
    except spice.RunError as err:
        raise CodeCostError(str(err)) from err
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise CodeCostError(f"{folder}: {len(found)} frequency figures, not one")
    try:
        mhz = float(found[0])
    except ValueError:
        raise CodeCostError(f"{folder}: garbled frequency {found[0]!r}") from None
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, mhz


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.bench.code_cost",
                                     description="Time one code of a candidate beside the signed block, and estimate CI")
    parser.add_argument("--candidate", nargs=2, required=True, metavar=("DESIGN", "NETLIST"))
    parser.add_argument("--signed", nargs=2, required=True, metavar=("DESIGN", "NETLIST"))
    parser.add_argument("--code", nargs=2, action="append", required=True, metavar=("CANDIDATE_CF", "SIGNED_CF"),
                        help="a code of each as c,f, e.g. 7,31 4,25")
    parser.add_argument("--run", default="build/code_cost")
    args = parser.parse_args(argv)
    try:
        candidate, signed = (design_mod.load(args.candidate[0]), design_mod.load(args.signed[0]))
        codes = [tuple(tuple(int(x) for x in text.split(",")) for text in pair) for pair in args.code]
    except (design_mod.DesignError, ValueError) as err:
        print(f"code_cost: {err}", file=sys.stderr)
        return 2
    ratios = []
    for k, (code_a, code_b) in enumerate(codes):
        try:
            cpu_a, f_a = time_code(candidate, args.candidate[1], code_a, Path(args.run) / f"candidate_{k}")
            cpu_b, f_b = time_code(signed, args.signed[1], code_b, Path(args.run) / f"signed_{k}")
        except (CodeCostError, OSError) as err:
            print(f"code_cost: {err}", file=sys.stderr)
            return 1
        print(f"code_cost: candidate ({code_a[0]},{code_a[1]}) {f_a:.3f} MHz cpu_s = {cpu_a:.2f}; "
              f"signed ({code_b[0]},{code_b[1]}) {f_b:.3f} MHz cpu_s = {cpu_b:.2f}; ratio {cpu_a / cpu_b:.3f}")
        ratios.append(cpu_a / cpu_b)
    ratio = max(ratios)
    result = ci_estimate.estimate(ratio, candidate.nc, candidate.nf)
    for line in ci_estimate.lines(result, f"candidate at {ratio:.3f} times a code"):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
