"""Table 2 of the reference at this node: both rings at the reference's sizes, model and ngspice."""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from monodel import design as design_mod
from monodel import render, spice
from monodel.kits import ihp_sg13g2 as kit
from monodel.model import delay, fit, ring

ROOT = Path(__file__).resolve().parent.parent
BITS = 6
CODES = (0, 1, 2, 4, 8, 16, 32)

# "Low Power CMOS Digitally Controlled Oscillator", Section IV, Table 2, frequency in MHz by code
TABLE2 = {
    "conv": (32.444, 35.879, 37.154, 37.995, 38.469, 38.773, 38.909),
    "reduced": (3131.6, 3121.4, 3112.0, 3112.0, 3112.9, 3111.7, 3108.5),
}

# Reference sizes in um (Table 1 and Section IV); the gate and switch sizes are assumed
SIZES = {
    "l": 0.35,
    "fixed": {"wp": 2.5, "wn": 1.0},
    "bits": (2.5, 1.0, 10.0, 20.0, 40.0, 80.0),
    "order": "switch_out",
    "gate": {"wp": 2.5, "wn": 1.0},
}
FINGER_MAX_UM = 10.0

# Sizes at which the model's first form found a turn among the single-bit codes of the reduced ring: binary widths from
# 0.5 um and a fixed inverter four times the reference's
MODEL_TURN = {**SIZES, "fixed": {"wp": 10.0, "wn": 4.0}, "bits": (0.5, 1.0, 2.0, 4.0, 8.0, 16.0)}

# Sizes at which ngspice finds one: 2 um switches at the output beside a weak fixed inverter
NGSPICE_TURN = {**SIZES, "fixed": {"wp": 0.6, "wn": 0.3, "l": 0.45}, "bits": (0.6, 1.2, 2.4, 4.8, 9.6, 19.2),
                "branch_l": 0.13, "lsw": 2.0}
SIZE_SETS = {"reference": SIZES, "model_turn": MODEL_TURN, "ngspice_turn": NGSPICE_TURN}

# Simulation: the step and the check step, periods timed on the delay cell's output, which swings rail to
# rail where the gate's output of the reduced ring does not; the model's period sizes the transient
STEP = "1p"
CHECK_STEP = "2p"
PERIODS = 3
FIRST = 2
STOP_MARGIN = 1.6
VDD = 1.2
POINT = ("tt", 27.0, 1.2)
FIGURE = re.compile(r"^(period_ps|f_mhz) = (\S+)\s*$", re.M)


class ReferenceError(RuntimeError):
    """A reference run or report that can't be made."""


def cell(sizes=SIZES, name="ref_dsc"):
    """Return the reference delay cell: the fixed inverter and six branches of Table 1's widths."""
    fixed = {"wp": sizes["fixed"]["wp"], "wn": sizes["fixed"]["wn"], "l": sizes["fixed"].get("l", sizes["l"])}
    c = design_mod.DelayCell(name, "D", "DB", BITS, sizes["order"], fixed)
    for bit, w in enumerate(sizes["bits"]):
        fingers = max(1, math.ceil(w / FINGER_MAX_UM - 1e-9))
        c.branches.append(design_mod.Branch(bit, 1 << bit, f"D{bit}", f"DB{bit}", fingers, w, w,
                                            sizes.get("branch_l", sizes["l"]), sizes.get("lsw", sizes["l"])))
    return c


def gate(sizes=SIZES, name="ref_gate"):
    return design_mod.Gate(name, sizes["gate"]["wp"], sizes["gate"]["wn"], sizes["gate"].get("l", sizes["l"]))


def netlist(which, sizes=SIZES):
    """Return the SPICE netlist of a reference ring: the delay cell, its gate and the ring."""
    env = render.environment()
    c = cell(sizes)
    g = gate(sizes)
    code = [f"D{k}" for k in reversed(range(BITS))]
    code_bar = [f"DB{k}" for k in reversed(range(BITS))]
    gate_template = "and2" if which == "conv" else "nand2"
    parts = [f"* reference_{which}: written by monodel.reference; the reference's sizes, see reports/reference_table2.md",
             env.get_template("cells/dsc.spice.j2").render(cell=c, kit=kit).strip(),
             env.get_template(f"cells/{gate_template}.spice.j2").render(gate=g, kit=kit).strip(),
             env.get_template(f"cells/reference_{which}.spice.j2").render(
                 name=f"reference_{which}", cell=c, gate=g, code=code, code_bar=code_bar).strip()]
    return "\n\n".join(parts) + "\n"


def bench(which, code, step, stop_ns, periods=PERIODS):
    """Return the bench deck of one reference ring at one code."""
    pins = [f"D{k}" for k in reversed(range(BITS))] + [f"DB{k}" for k in reversed(range(BITS))]
    text = render.environment().get_template("bench/table2.sp.j2").render(
        ring=which, vdd=VDD, code=code, bits=list(reversed(range(BITS))), pins=pins, top=f"reference_{which}",
        step=step, periods=periods, first=FIRST, stop_ns=stop_ns, node="xdut.s1")
    return text


def post_layout_free(text):
    """Mark every kit device pre_layout=0, as the characterisation does."""
    return re.sub(r"( ng=\d+)$", r"\1 pre_layout=0", text, flags=re.M)


def simulate(folder, which, code, step, stop_ns, sizes=SIZES):
    """Run one code of one reference ring; return its period in ps."""
    folder.mkdir(parents=True, exist_ok=True)
    process, temp, vdd = POINT
    deck = [f"* table2: {which} at code {code}, {step} step",
            kit.corner_include(process), f".temp {temp:g}", ".options klu",
            post_layout_free(netlist(which, sizes)), *bench(which, code, step, stop_ns).splitlines()[1:]]
    # Reuse a period measured by the same deck
    text = "\n".join(deck) + "\n"
    kept = folder / "period_ps.txt"
    if kept.exists() and (folder / "run.sp").exists() and (folder / "run.sp").read_text() == text:
        return float(kept.read_text())
    kept.unlink(missing_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise ReferenceError(f"{which} code {code}: ngspice exited with {result.returncode} (see {folder})")
    found = dict((m.group(1), m.group(2)) for m in FIGURE.finditer(log))
    try:
        period = float(found["period_ps"])
    except (KeyError, ValueError) as err:
        raise ReferenceError(f"{which} code {code}: no period_ps in {folder / 'run.log'}") from err
    if not 0 < period < 1e5:
        raise ReferenceError(f"{which} code {code}: period_ps = {period}")
    kept.write_text(f"{period!r}\n")
    return period


def stages(which, code, sizes=SIZES):
    """Return the loop of a reference ring at a code for the model, as monodel.model.ring takes it."""
    c = cell(sizes)
    g = gate(sizes)
    parts = ring.cell_parts(c, code)
    gate_parts = [ring.gate_part(g)]
    if which == "conv":
        return [("s1", parts, "dsc", []), ("s2", parts, "dsc", []), ("s3", parts, "dsc", []),
                ("out", gate_parts, "and2", [])]
    return [("s1", parts, "dsc", []), ("s2", gate_parts, "nand2", []), ("out", gate_parts, "nand2", [])]


def model_periods(model_point, which, sizes=SIZES, check=True):
    """Return the model's period of each code, or None where it refuses the ring, and the refusals' reasons."""
    periods, reasons = [], []
    for code in CODES:
        try:
            periods.append(ring.loop_period(model_point, stages(which, code, sizes), {}, check))
            reasons.append("")
        except delay.ModelError as err:
            if not check:
                raise
            periods.append(None)
            reasons.append(str(err))
    return periods, reasons


def frequencies(periods):
    return [None if p is None else 1e6 / p for p in periods]


def reversal_text(freqs, resolution_mhz=0.0):
    """Describe the reversals of a single-bit table in frequency, or say there is none or that codes are refused."""
    refused = [CODES[k] for k, f in enumerate(freqs) if f is None]
    if refused:
        return f"not judged: the model refuses {', '.join(_code_name(c) for c in refused)}"
    found = ring.reversals(list(freqs), resolution_mhz)
    if not found:
        return "none"
    return ", ".join(f"{_code_name(CODES[k - 1])} to {_code_name(CODES[k])} by {step:+.3f} MHz" for k, step in found)


def _code_name(code):
    return "000000" if code == 0 else f"D<{code.bit_length() - 1}>"


def run(out, workers, model):
    """Simulate both rings of every size set at every code at the step and the check step.

    Returns {(set, ring, code, step): period in ps}. The transient of each code is sized from the model's
    period with a margin of STOP_MARGIN.
    """
    jobs = [(label, which, code, step) for label in SIZE_SETS for which in ("conv", "reduced") for code in CODES
            for step in (STEP, CHECK_STEP)]
    stops = [round((FIRST + PERIODS + 1) * STOP_MARGIN * model[(label, which)][CODES.index(code)] * 1e-3, 1)
             for label, which, code, _ in jobs]

    def one(k):
        label, which, code, step = jobs[k]
        folder = Path(out) / f"{label}_{which}_{code}_{step}"
        period = simulate(folder, which, code, step, stops[k], SIZE_SETS[label])
        print(f"table2: {label} {which} code {code} at {step}: period_ps = {period:.4f}")
        return period

    # Longest runs first
    order = sorted(range(len(jobs)), key=lambda k: -stops[k] * (2 if jobs[k][3] == STEP else 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = dict(zip(order, pool.map(one, order)))
    return {jobs[k]: found[k] for k in range(len(jobs))}


def model_table(models="models"):
    """Return the model's period of every code, None where it refuses the ring, and the refusals' reasons.

    Returns ({(set, ring): [period in ps or None by code]}, {(set, ring): [reason or "" by code]}, and the
    same periods taken without the range check, which only size the transients).
    """
    doc = fit.load(POINT[0], models)
    model_point = fit.point({POINT[0]: doc}, *POINT)
    keys = [(label, which) for label in SIZE_SETS for which in ("conv", "reduced")]
    checked = {k: model_periods(model_point, k[1], SIZE_SETS[k[0]]) for k in keys}
    sizing = {k: model_periods(model_point, k[1], SIZE_SETS[k[0]], check=False)[0] for k in keys}
    return {k: v[0] for k, v in checked.items()}, {k: v[1] for k, v in checked.items()}, sizing


def resolution_ps(periods, label, which):
    """Return the largest period difference between the step and the check step over a ring's codes."""
    return max(abs(periods[(label, which, c, STEP)] - periods[(label, which, c, CHECK_STEP)]) for c in CODES)


def _mhz_step(freqs, resolution):
    return resolution * max(freqs) ** 2 / 1e6


def ring_section(periods, model, reasons, label, which, title, reference=True, level="###"):
    """Return the lines of one ring's table: each code by model and ngspice, then its reversals."""
    sim = [periods[(label, which, c, STEP)] for c in CODES]
    check = [periods[(label, which, c, CHECK_STEP)] for c in CODES]
    f_sim, f_check, f_model = frequencies(sim), frequencies(check), frequencies(model[(label, which)])
    res = resolution_ps(periods, label, which)
    res_mhz = _mhz_step(f_sim, res)
    head = "| Code | Reference (MHz) " if reference else "| Code "
    rule = "|---|---" if reference else "|---"
    out = [f"{level} {title}", "",
           head + "| Model (MHz) | ngspice, 1 ps (MHz) | ngspice, 2 ps (MHz) | Model error (%) | ngspice period, 1 ps (ps) |",
           rule + "|---|---|---|---|---|"]
    for k, code in enumerate(CODES):
        ref = f"| {TABLE2[which][k]:g} " if reference else ""
        fm, err = ("refused", "-") if f_model[k] is None else (f"{f_model[k]:.3f}", f"{100 * (f_model[k] / f_sim[k] - 1):+.1f}")
        out.append(f"| {_code_name(code)} {ref}| {fm} | {f_sim[k]:.3f} | {f_check[k]:.3f} | {err} | {sim[k]:.2f} |")
    out += ["", "| Column | Reversals among the single-bit codes |", "|---|---|"]
    if reference:
        out.append(f"| Reference | {reversal_text(TABLE2[which])} |")
    refusals = [(c, r) for c, r in zip(CODES, reasons[(label, which)]) if r]
    out += [f"| Model | {reversal_text(f_model)} |",
            f"| ngspice, 1 ps | {reversal_text(f_sim, res_mhz)} |", "",
            f"The 1 ps and 2 ps runs differ by at most {res:.3f} ps in period ({res_mhz:.4f} MHz at the fastest "
            "code). That is the resolution of the ngspice column, and a turn smaller than it is not counted. "
            f"A step of 0.9 MHz, the size of the reference's turn, is {0.9e6 / max(f_sim) ** 2:.2f} ps of period at "
            "the fastest code here."]
    if refusals:
        out += ["", "The model refuses " + "; ".join(f"{_code_name(c)} ({r})" for c, r in refusals) + "."]
    return out + [""]


def sizes_table(sizes):
    fixed_l = sizes["fixed"].get("l", sizes["l"])
    return ["| Part | Size |", "|---|---|",
            f"| Fixed inverter | P {sizes['fixed']['wp']:g} um, N {sizes['fixed']['wn']:g} um, L = {fixed_l:g} um |",
            "| Branches D<0> to D<5>, P and N alike | " + ", ".join(f"{w:g}" for w in sizes["bits"]) + " um |",
            f"| Branch lengths | input device {sizes.get('branch_l', sizes['l']):g} um, switch "
            f"{sizes.get('lsw', sizes['l']):g} um, switch at the output |",
            f"| Gates | P {sizes['gate']['wp']:g} um, N {sizes['gate']['wn']:g} um, "
            f"L = {sizes['gate'].get('l', sizes['l']):g} um |", ""]


def report(periods, model, reasons, where):
    """Return the report: sizes, both rings' codes with model and ngspice, the reversals and the resolution."""
    out = ["# Table 2 at this node", "",
           "This report rebuilds \"Low Power CMOS Digitally Controlled Oscillator\", Section IV, Table 2 on IHP "
           "SG13G2. Both rings of the reference are built at its own sizes from templates kept for this purpose "
           f"(`templates/cells/reference_conv.spice.j2`, `reference_reduced.spice.j2` and `nand2.spice.j2`) and "
           f"run at mos_tt, {POINT[1]:g} C and {VDD} V. Each single-bit code is given by the per-branch delay "
           "model (`models/mos_tt.json`) and by ngspice on the schematic, side by side with the reference's own "
           "figures. The reference ran at 3.3 V on a 0.35 um process, so its frequencies show the shape of the "
           "table only.", "",
           f"Made by `make table2` (monodel/reference.py) at {where}. A code whose deck is unchanged takes the "
           "period kept by its last run under `build/table2`.", "",
           "A reversal is a step between single-bit codes, taken by growing weight from 000000 to D<5>, against "
           "the table's overall sense (the last code against 000000). Table 2 shows no reversal for the "
           "conventional ring: its frequency rises with every code. Its reversal is in the reduced ring (DCO-I), "
           "where D<3> runs 0.9 MHz above D<2> at 3.1 GHz, about 0.1 ps of period, against a table that falls.",
           "", "## The reference's sizes", "",
           "Table 1 gives the branch widths and Section IV the fixed inverter. The reference gives no gate, switch "
           "or stack sizes and its figures are missing, so the rows marked assumed are this report's choice.", "",
           "| Part | Size | Source |", "|---|---|---|",
           f"| Channel length, every device | {SIZES['l']} um | Table 1 |",
           f"| Fixed inverter | P {SIZES['fixed']['wp']:g} um, N {SIZES['fixed']['wn']:g} um | Section II (M1 to M4) |",
           "| Branch of bit k, D<0> to D<5> | P and N alike " + ", ".join(f"{w:g}" for w in SIZES["bits"])
           + " um | Table 1 as printed (M5 to M10 and M11 to M16) |",
           "| Branch stack | input device and switch of the same size, switch at the output | assumed |",
           f"| Gates (the AND of the conventional ring, both NANDs of the reduced ring) | P {SIZES['gate']['wp']:g} "
           f"um, N {SIZES['gate']['wn']:g} um | assumed, the (W/L)p and (W/L)n of Section IV |",
           "| Load | none beyond the ring; the period is timed on the delay cell's output | assumed |",
           "| Code | one six-bit code on all three delay cells of the conventional ring, on the one delay cell of "
           "the reduced ring | Section III |", "",
           "Table 1 prints D<1> at 1 um, narrower than D<0> at 2.5 um, so its weights are not binary. The "
           "widths are used as printed.", ""]
    out += ring_section(periods, model, reasons, "reference", "conv", "Conventional ring")
    out += ring_section(periods, model, reasons, "reference", "reduced", "Reduced ring (DCO-I)")
    out += ["## Sizes at which a reversal appears", "",
            "With Table 1's widths as printed, any turn among the single-bit codes comes from D<1> being "
            "narrower than D<0>, which is not the reference's mechanism. The reference's kind of reversal needs "
            "a stage in which a branch's own load, its inner node and switch joined to the output, nearly "
            "balances its drive, so that the frequency turns with the weight. Two further size sets were run: "
            "one at which the model's first form (a slew term bounded by the stage's own time) found such a "
            "turn, and one at which ngspice finds one. Both were chosen "
            "among a few scalings of the fixed inverter, the unit width, the switch length and the gate.", "",
            "### Where the model's first form found a turn", ""]
    out += sizes_table(MODEL_TURN)
    out += ring_section(periods, model, reasons, "model_turn", "conv", "Conventional ring", reference=False, level="####")
    out += ring_section(periods, model, reasons, "model_turn", "reduced", "Reduced ring", reference=False, level="####")
    out += ["### Where ngspice finds a turn", ""]
    out += sizes_table(NGSPICE_TURN)
    out += ring_section(periods, model, reasons, "ngspice_turn", "conv", "Conventional ring", reference=False, level="####")
    out += ring_section(periods, model, reasons, "ngspice_turn", "reduced", "Reduced ring", reference=False, level="####")
    out += ["## Summary", "",
            "Each line gives the turns that the model and ngspice find among the single-bit codes.", ""]
    verdicts = []
    for label, title in (("reference", "the reference's sizes"), ("model_turn", "the model's sizes"),
                         ("ngspice_turn", "the ngspice sizes")):
        for which in ("conv", "reduced"):
            sim = frequencies([periods[(label, which, c, STEP)] for c in CODES])
            res = _mhz_step(sim, resolution_ps(periods, label, which))
            found = ring.reversals(sim, res)
            f_model = frequencies(model[(label, which)])
            if None in f_model:
                verdict = "the model refuses part of the ring"
            else:
                predicted = ring.reversals(f_model)
                verdict = "they agree" if [k for k, _ in found] == [k for k, _ in predicted] else "they disagree"
            verdicts.append(verdict)
            out.append(f"- {title.capitalize()}, {'conventional' if which == 'conv' else 'reduced'} ring: model "
                       f"{reversal_text(frequencies(model[(label, which)]))}; ngspice {reversal_text(sim, res)}; "
                       f"{verdict}.")
    within = [abs(fm / fs - 1) <= 0.1 for which in ("conv", "reduced")
              for fm, fs in zip(frequencies(model[("reference", which)]),
                                frequencies([periods[("reference", which, c, STEP)] for c in CODES])) if fm is not None]
    refused = sum(f is None for k in model for f in model[k])
    out += ["", f"At the reference's sizes the model refuses {2 * len(CODES) - len(within)} of {2 * len(CODES)} "
            f"codes, and {sum(within)} of the {len(within)} it accepts lie within 10 % of ngspice. Over the three "
            f"size sets it refuses {refused} of {len(model) * len(CODES)} codes, and of the six rings it finds "
            f"ngspice's turns exactly in {verdicts.count('they agree')} (review row M12). A refused code names "
            "the stage and the axis past what was characterised: edges slower than the 2400 ps ramp, loads past "
            "the extra load, and P to N ratios and branch widths beyond the branch families' rows.", ""]
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.reference", description=__doc__)
    parser.add_argument("--out", default="build/table2")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--report", default=None, help="write the report here")
    args = parser.parse_args(argv)
    try:
        model, reasons, sizing = model_table()
        periods = run(args.out, args.workers, sizing)
    except (ReferenceError, fit.FitError, delay.ModelError) as err:
        print(f"table2: failed: {err}", file=sys.stderr)
        return 1
    for label in SIZE_SETS:
        for which in ("conv", "reduced"):
            sim = [periods[(label, which, c, STEP)] for c in CODES]
            print(f"table2: {label} {which}: ngspice reversals: {reversal_text(frequencies(sim))}; "
                  f"model reversals: {reversal_text(frequencies(model[(label, which)]))}")
    if args.report:
        from monodel.bench import commit

        Path(args.report).write_text(report(periods, model, reasons, commit()))
        print(f"table2: wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
