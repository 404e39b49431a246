"""Sampled mismatch sigma of carry steps."""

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
from monodel import mismatch, spice
from monodel.bench import precheck
from monodel.model import delay, fit, ring, wiring

# Sample k of a call runs with .option seed = seed + k
SEED = 2801
SAMPLES = 30
PROCESS = mismatch.PROCESS
TEMP_C = mismatch.TEMP_C
VDD = mismatch.VDD
STARTED = precheck.STARTED
FIGURE = precheck.FIGURE
REASON = re.compile(r"^precheck: code \((\d+),(\d+)\): (.*)$", re.M)


class CarrySigmaError(ValueError):
    """A step, sample run or log that gives no sampled decrease."""


def tag(code):
    return f"({code[0]},{code[1]})"


def step_name(step):
    return f"{tag(step[0])} to {tag(step[1])}"


def check_steps(d, steps):
    """Return the steps as pairs of integer code pairs; fail on a garbled step or a code outside the design."""
    out = []
    for step in steps:
        try:
            (ca, fa), (cb, fb) = step
            step = ((int(ca), int(fa)), (int(cb), int(fb)))
        except (TypeError, ValueError):
            raise CarrySigmaError(f"step {step!r} is not ((c, f), (c, f))") from None
        if step[0] == step[1]:
            raise CarrySigmaError(f"step {step_name(step)} does not change the code")
        try:
            precheck.check_job(d, (PROCESS, TEMP_C, VDD, list(step)))
        except precheck.PrecheckError as err:
            raise CarrySigmaError(f"step {step_name(step)}: {err}") from None
        out.append(step)
    if not out:
        raise CarrySigmaError("no steps")
    return out


def deck(d, codes, seed, wire=None, where="sample", layout=None):
    """Return a deck that runs the codes in turn on one mismatch draw of the schematic with estimated wiring.

    ngspice draws the kit's agauss parameters once, when it reads the netlist, so every code of the deck
    sees the same devices; a code may be given twice.
    """
    try:
        text = precheck.deck(d, PROCESS, TEMP_C, VDD, codes, wire, layout=layout)
    except precheck.PrecheckError as err:
        raise CarrySigmaError(f"{where}: {err}") from err
    nominal = d.kit.corner_include(PROCESS)
    sampled = f".lib {d.kit.model_dir() / d.kit.CORNER_FILE} {mismatch.SECTION}"
    lines = text.splitlines()
    if lines.count(nominal) != 1:
        raise CarrySigmaError(f"{where}: the precheck deck has no single line {nominal!r}")
    lines[lines.index(nominal)] = f"{sampled}\n.option seed={seed}"
    what = "schematic with estimated wiring" if layout is None else "schematic with the layout's diffusion and wiring"
    lines[0] = (f"* carry_sigma: {d.name} {what} at {PROCESS}, {TEMP_C:g} C, {VDD:.2f} V, "
                f"{mismatch.SECTION} seed {seed}, {len(codes)} code runs")
    return "\n".join(lines) + "\n"


def read(log, where, codes):
    """Return the frequency in MHz of each code run of a deck's log, in order; fail naming the code otherwise."""
    starts = list(STARTED.finditer(log))
    for k, code in enumerate(codes):
        if k >= len(starts):
            raise CarrySigmaError(f"{where}: code {tag(code)} never started")
        if (int(starts[k].group(1)), int(starts[k].group(2))) != code:
            raise CarrySigmaError(f"{where}: code {tag(code)}: run {k + 1} started code "
                                  f"({starts[k].group(1)},{starts[k].group(2)})")
    if len(starts) > len(codes):
        raise CarrySigmaError(f"{where}: {len(starts)} code runs started, not {len(codes)}")
    out = []
    for k, code in enumerate(codes):
        end = starts[k + 1].start() if k + 1 < len(starts) else len(log)
        segment = log[starts[k].end():end]
        found = list(FIGURE.finditer(segment))
        if not found:
            why = REASON.search(segment)
            raise CarrySigmaError(f"{where}: code {tag(code)} printed no figure" + (f" ({why.group(3)})" if why else ""))
        if len(found) > 1:
            raise CarrySigmaError(f"{where}: code {tag(code)} printed {len(found)} figures")
        figure = found[0]
        if (int(figure.group(1)), int(figure.group(2))) != code:
            raise CarrySigmaError(f"{where}: code {tag(code)}: the figure is of ({figure.group(1)},{figure.group(2)})")
        out.append(precheck.frequency(figure.group(3).strip(), f"{where}: code {tag(code)}", CarrySigmaError))
    return out


def run_sample(d, codes, folder, seed, wire=None, where="sample", layout=None):
    """Simulate one mismatch draw at the codes in its own folder; return each code run's period in ps."""
    folder = Path(folder)
    text = deck(d, codes, seed, wire, where, layout)
    log = precheck.simulate_deck(folder, text, where, codes, CarrySigmaError)
    return [1e6 / mhz for mhz in read(log, where, codes)]


def statistics(values):
    """Return the mean and sample sigma of a list; fail on fewer than two values."""
    if len(values) < 2:
        raise CarrySigmaError(f"{len(values)} samples can't give a sigma")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((x - mean) ** 2 for x in values) / (len(values) - 1))


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sampled(d, steps, run_dir, samples=SAMPLES, seed=SEED, workers=1, wire=None, log=print, layout=None):
    """Return {step: {"decrease_ps", "sigma_ps", "samples", "values"}} of the schematic under the kit's mismatch.

    Sample k is one deck under run_dir/sample_k, seeded seed + k, that runs every code of the steps on
    the same draw; the decrease of each step is taken within each sample. Samples run side by side on
    at most workers, one ngspice thread each. A sample that fails or prints no figure fails the call.
    With layout terms (candidate.layout_terms) the schematic carries the layout's diffusion and wiring.
    """
    steps = check_steps(d, steps)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise CarrySigmaError(f"samples {samples!r} must be a count of at least 2")
    codes = list(dict.fromkeys(code for step in steps for code in step))
    if layout is None:
        wire = wiring.estimated(d) if wire is None else wire
    run_dir = Path(run_dir).resolve()
    log(f"carry_sigma: {d.name}, {len(steps)} steps, {len(codes)} codes, {samples} samples from seed {seed} "
        f"on {workers} workers")

    # Run every sample, keeping failures to name them together
    def work(k):
        where = f"sample {k} (seed {seed + k})"
        try:
            periods = run_sample(d, codes, run_dir / f"sample_{k:03d}", seed + k, wire, where, layout)
        except CarrySigmaError as err:
            log(f"carry_sigma: {where} failed")
            return err
        log(f"carry_sigma: {where} done")
        return dict(zip(codes, periods))

    cpu, start = _children_cpu(), time.time()
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        results = list(pool.map(work, range(samples)))
    log(f"carry_sigma: cpu_s = {_children_cpu() - cpu:.1f}, wall_s = {time.time() - start:.1f}")
    failed = [str(r) for r in results if isinstance(r, CarrySigmaError)]
    if failed:
        raise CarrySigmaError("; ".join(failed))

    out = {}
    for a, b in steps:
        values = [r[a] - r[b] for r in results]
        mean, sigma = statistics(values)
        out[(a, b)] = {"decrease_ps": mean, "sigma_ps": sigma, "samples": len(values), "values": values}
    return out


def model_point(models=fit.MODELS):
    """Return the delay model's point at the mismatch table's process, temperature and supply."""
    return fit.point({PROCESS: fit.load(PROCESS, models)}, PROCESS, TEMP_C, VDD)


def root_sum_ps(d, step, table, model=None, wire=None):
    """Return the hand estimate of a step's mismatch sigma in ps, from the unit table's sigmas.

    Every branch that switches changes its stage's edge delay t by t * s * x, where x is the relative error
    of the branch's drive and s its share of the stage's drive on that edge, because an edge's delay goes as
    charge over current. So with branch b on, in each cell c that holds it, and each edge e (the PMOS pulls
    the rise and the NMOS the fall)

        sigma^2 = sum over b, c, e of (t[c, e] * s[b, c, e] * sigma_rel[b, e])^2

    sigma_rel is the table's sigma of the branch's input device alone over the square root of its fingers
    (as the sizer takes it), and t and s are the delay model's edge delay and currents at tt, 27 C, 1.2 V
    with estimated wiring, at the code of the step where the branch is on. The draws of devices that do
    not switch move both codes alike and are left out.
    """
    (a, b), = check_steps(d, [step])
    model = model_point() if model is None else model
    wire = wiring.estimated(d) if wire is None else wire
    variance = 0.0
    for bank, cells, index in (("coarse", (0, 1), 0), ("fine", (2,), 1)):
        cell = getattr(d, bank)
        for bit in range(max(a[index], b[index]).bit_length()):
            if not (a[index] ^ b[index]) >> bit & 1:
                continue
            on = a if a[index] >> bit & 1 else b
            stages = ring.conv_stages(d, *on)
            edges = {(e["net"], e["edge"]): e for e in ring.loop_edges(model, stages, wire)}
            branch = next(x for x in cell.branches if x.bit == bit)
            for stage in cells:
                net, parts, kind, _ = stages[stage]
                part = parts[1 + cell.branches.index(branch)]
                for edge, stack, width in (("rise", "p", branch.wp), ("fall", "n", branch.wn)):
                    sigma = mismatch.branch_sigma_rel(table, stack, mismatch.INPUT, width / branch.fingers,
                                                      branch.fingers, branch.l, 0.0)
                    share = delay.part_terms(delay.family_of(model, part, kind), part, edge)[1]
                    share /= edges[(net, edge)]["i"]
                    variance += (edges[(net, edge)]["delay"] * share * sigma) ** 2
    return math.sqrt(variance)


def parse_step(text):
    """Read a step given as c,f:c,f."""
    try:
        first, second = text.split(":")
        return precheck.parse_code(first), precheck.parse_code(second)
    except (ValueError, precheck.PrecheckError):
        raise CarrySigmaError(f"step {text!r} is not c,f:c,f") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.bench.carry_sigma",
                                     description="Sample the mismatch sigma of steps on a design's schematic")
    parser.add_argument("design", help="design file, e.g. designs/dco_conv_5_6.toml")
    parser.add_argument("--step", nargs="+", required=True, help="steps as c,f:c,f, e.g. 15,0:16,0")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch draws")
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the first draw")
    parser.add_argument("--run", default="build/carry_sigma", help="folder of the samples' run folders")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="ngspice runs side by side")
    parser.add_argument("--table", default=str(mismatch.DATA), help="unit mismatch table")
    args = parser.parse_args(argv)
    try:
        d = design_mod.load(args.design)
        steps = check_steps(d, [parse_step(text) for text in args.step])
        table = mismatch.load(args.table)
        hand = {step: root_sum_ps(d, step, table) for step in steps}
    except (design_mod.DesignError, CarrySigmaError, mismatch.MismatchError, fit.FitError,
            delay.ModelError) as err:
        print(f"carry_sigma: {err}", file=sys.stderr)
        return 2

    try:
        found = sampled(d, steps, args.run, args.samples, args.seed, args.workers)
    except CarrySigmaError as err:
        print(f"carry_sigma: failed: {err}", file=sys.stderr)
        return 1
    for step, figures in found.items():
        print(f"{step_name(step)}: decrease_ps = {figures['decrease_ps']:.3f}, sigma_ps = {figures['sigma_ps']:.3f}, "
              f"samples = {figures['samples']}, root_sum_ps = {hand[step]:.3f}, "
              f"sigma_over_root_sum = {figures['sigma_ps'] / hand[step]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
