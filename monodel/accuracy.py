"""Prediction accuracy report."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from monodel import design as design_mod
from monodel import steps, verify
from monodel.bench import sweep
from monodel.model import delay, fit, predict, ring, wiring

ROOT = predict.ROOT
LINE = re.compile(r"^stages (\w+) c=([0-9.]+) f=([0-9.]+): (.*)$")
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")
# Each edge of the loop and the edge of the stage before it that starts it, as the stages bench walks them
LOOP = (("s1", "fall", "s0", "rise"), ("s2", "rise", "s1", "fall"), ("s3", "fall", "s2", "rise"),
        ("s0", "fall", "s3", "fall"), ("s1", "rise", "s0", "fall"), ("s2", "fall", "s1", "rise"),
        ("s3", "rise", "s2", "fall"), ("s0", "rise", "s3", "rise"))


class AccuracyError(RuntimeError):
    """A stages run or table that can't be read."""


def parse_stages(text):
    """Return {(corner, c, f): {name: value}} from `signoff sim ... stages` output; fail on a garbled line."""
    table = {}
    for line in text.splitlines():
        if not line.startswith("stages "):
            continue
        m = LINE.match(line)
        if not m:
            raise AccuracyError(f"unread stages line: {line!r}")
        corner, c, f, figures = m.groups()
        values = {k: float(v) for k, v in FIGURE.findall(figures)}
        needed = [f"{net}_{edge}_ps" for net, edge, _, _ in LOOP] + ["period_ps"]
        if any(n not in values for n in needed):
            raise AccuracyError(f"stages line lacks a delay: {line!r}")
        table[(corner, int(float(c)), int(float(f)))] = values
    if not table:
        raise AccuracyError("no stages lines")
    return table


SLEW = re.compile(r"^(s\d_(?:rise|fall)_slew_ps|s\d_(?:low|high)_mv) = ([-+0-9.eE]+)\s*$", re.M)


def read_slews(sim_dir, corner, code):
    """Return the slews and swings that a stages run's log prints past the summary line; fail on a missing log."""
    path = Path(sim_dir) / "spec" / "stages" / f"{corner}_c_{float(code[0]):.1f}_f_{float(code[1]):.1f}" / "run.log"
    try:
        found = {k: float(v) for k, v in SLEW.findall(path.read_text())}
    except (OSError, ValueError) as err:
        raise AccuracyError(f"{path}: {err}") from err
    if len(found) != 16:
        raise AccuracyError(f"{path}: {len(found)} of the 16 slews and swings")
    return found


def run_stages(config, corners, codes, log, sim_dir=None):
    """Run the stages bench at each corner over the grid of the codes' coarse and fine values.

    With sim_dir, the folder where signoff sim leaves each run's log, each code also takes the slews and
    swings that its log prints, because the command's summary line stops after 30 figures.
    """
    cmd = ["signoff", "sim", config, "stages", "--corner", ",".join(corners),
           "--at", "c=" + ",".join(str(c) for c in sorted({c for c, _ in codes})),
           "--at", "f=" + ",".join(str(f) for f in sorted({f for _, f in codes}))]
    print("accuracy: " + " ".join(cmd), flush=True)
    result = subprocess.run(cmd, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise AccuracyError(f"signoff sim failed ({result.returncode}); see {log}")
    table = parse_stages(result.stdout)
    missing = [(k, *code) for k in corners for code in codes if (k, *code) not in table]
    if missing:
        raise AccuracyError(f"the stages bench printed nothing at {missing[0]}; see {log}")
    if sim_dir:
        for key in table:
            table[key].update(read_slews(sim_dir, key[0], key[1:]))
    return table


def eight_codes(d, simulated):
    """Return the stages bench's eight codes at a corner: the four range corners, and the first, last and
    middle two fine codes of the coarse code nearest 500 MHz in the sweep."""
    top_c, top_f = (1 << d.nc) - 1, (1 << d.nf) - 1
    c500 = min(simulated, key=lambda code: (abs(simulated[code] - 500.0), code))[0]
    # Where the coarse code nearest 500 MHz is an end of the range, the eight are six
    return list(dict.fromkeys([(0, 0), (0, top_f), (top_c, 0), (top_c, top_f),
                               (c500, 0), (c500, top_f // 2), (c500, top_f // 2 + 1), (c500, top_f)]))


def edge_rows(model, d, code, wire, check=True):
    """Return the model's edges of the loop at a code, in the stages bench's order (LOOP)."""
    edges = {(e["net"], e["edge"]): e for e in ring.loop_edges(model, ring.conv_stages(d, *code), wire, check)}
    return [edges[(net, edge)] for net, edge, _, _ in LOOP]


EDGE_PCT = 10.0
EDGE_PS = 10.0
STAGE_PCT = 5.0


def edge_errors(model_rows, bench):
    """Return each edge's (net, edge, model ps, ngspice ps, met) and each stage's (net, model, ngspice, err %, met).

    An edge meets its target within 10 % or 10 ps of ngspice; a stage's two edges together within 5 %.
    """
    edges = []
    for r in model_rows:
        measured = bench[f"{r['net']}_{r['edge']}_ps"]
        diff = r["delay"] - measured
        edges.append((r["net"], r["edge"], r["delay"], measured,
                      abs(diff) <= EDGE_PS or abs(diff) <= EDGE_PCT / 100 * abs(measured)))
    stages = []
    for net in dict.fromkeys(n for n, _, _, _, _ in edges):
        m = sum(e[2] for e in edges if e[0] == net)
        s = sum(e[3] for e in edges if e[0] == net)
        err = 100 * (m / s - 1)
        stages.append((net, m, s, err, abs(err) <= STAGE_PCT))
    return edges, stages


def growth_table(results, nf):
    """Return the rows of the error at the first and last fine code of every coarse code, at each corner."""
    top = (1 << nf) - 1
    corners = list(results)
    lines = ["| Coarse code | " + " | ".join(f"{c}, f = 0 | {c}, f = {top}" for c in corners) + " |",
             "|---|" + "---|---|" * len(corners)]
    coarse = sorted({c for c, _ in results[corners[0]]["errors"]})
    for c in coarse:
        cells = [f"{results[k]['errors'][(c, 0)]:+.1f} | {results[k]['errors'][(c, top)]:+.1f}" for k in corners]
        lines.append(f"| {c} | " + " | ".join(cells) + " |")
    return lines


def growth_text(compared, d):
    """Return the sentence that says how the error moves along the codes at the first corner."""
    corner = next(iter(compared))
    errors = compared[corner][0]["errors"]
    top_c, top_f = (1 << d.nc) - 1, (1 << d.nf) - 1
    return [f"At {corner} the error moves from {errors[(0, 0)]:+.1f} to {errors[(top_c, 0)]:+.1f} % over the coarse "
            f"codes at fine code 0, and over the fine codes from {errors[(0, 0)]:+.1f} to {errors[(0, top_f)]:+.1f} % "
            f"at coarse code 0 and from {errors[(top_c, 0)]:+.1f} to {errors[(top_c, top_f)]:+.1f} % at coarse code "
            f"{top_c}. The table gives the error in % at the first and last fine code of every coarse code."]


def plot(compared, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    low = min(min(s.values()) for _, s in compared.values())
    high = max(max(s.values()) for _, s in compared.values())
    ax.plot([low, high], [low, high], color="black", linewidth=0.8, label="equal")
    for share, style in ((1.1, ":"), (0.9, ":")):
        ax.plot([low, high], [low * share, high * share], color="grey", linestyle=style, linewidth=0.8)
    for corner, (e, simulated) in compared.items():
        codes = sorted(simulated, key=simulated.get)
        predicted = [simulated[k] * (1 + e["errors"][k] / 100) for k in codes]
        ax.plot([simulated[k] for k in codes], predicted, marker=".", markersize=2, linewidth=0.6, label=corner)
    ax.set_xlabel("simulated frequency, extracted netlist (MHz)")
    ax.set_ylabel("predicted frequency (MHz)")
    ax.set_title("dco_conv: every code, 10 % band dotted")
    ax.legend()
    ax.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


def step_section(steps_by_corner):
    """Return the step figures against the sweep at each corner, with the plan's targets."""
    out = ["| Figure | Target | " + " | ".join(steps_by_corner) + " |", "|---|---|" + "---|" * len(steps_by_corner)]
    rows = [
        ("frequency of every code, worst", f"within {steps.FREQUENCY_PCT:g} %",
         lambda e: f"{e['frequency'][1]:+.2f} % at {e['frequency'][0]}", "frequency"),
        ("fine range of every coarse code, worst", f"within {steps.RANGE_PCT:g} %",
         lambda e: f"{e['fine_range'][e['worst_range']][2]:+.1f} % at c = {e['worst_range']}", "fine_range"),
        ("overlap of every coarse step, worst", f"within {steps.OVERLAP_MHZ:g} MHz, same sign",
         lambda e: (f"{e['overlap'][e['worst_overlap']][0]:+.2f} / {e['overlap'][e['worst_overlap']][1]:+.2f} MHz "
                    f"at c = {e['worst_overlap']}"), "overlap"),
        ("fine step figure, model / sweep", f"within {steps.FINE_STEP_PCT:g} %",
         lambda e: f"{e['fine_step'][0]:.3f} / {e['fine_step'][1]:.3f} MHz ({e['fine_step'][2]:+.1f} %)", "fine_step"),
        ("steps whose sign differs", "none", lambda e: f"{len(e['signs'])} of {e['steps']}", "signs"),
        ("monotonic_mismatch steps' decrease, worst", f"within {steps.CARRY_PS:g} ps or {100 * steps.CARRY_SHARE:g} %",
         lambda e: (f"{e['carries'][e['worst_carry']][0]:.2f} / {e['carries'][e['worst_carry']][1]:.2f} ps at "
                    f"{steps.pair(*e['worst_carry'])}"), "carries"),
    ]
    for name, target, text, key in rows:
        cells = [f"{text(e)}{'' if e['met'][key] else ' (missed)'}" for e in steps_by_corner.values()]
        out.append(f"| {name} | {target} | " + " | ".join(cells) + " |")
    return out


def edge_section(d, models, wire, stages, codes_by_corner):
    """Return the stage edges at the eight codes of each corner, model against the stages bench."""
    out = ["| Corner | Code | " + " | ".join(f"{n} {e}" for n, e, _, _ in LOOP) + " | Period |",
           "|---|---|" + "---|" * (len(LOOP) + 1)]
    missed, stage_missed, total, total_stages = [], [], 0, 0
    for corner, codes in codes_by_corner.items():
        process, temp, vdd = predict.corners()[corner]
        point = fit.point(models, process, temp, vdd)
        for code in codes:
            rows = edge_rows(point, d, code, wire)
            bench = stages[(corner, *code)]
            edges, by_stage = edge_errors(rows, bench)
            total += len(edges)
            total_stages += len(by_stage)
            missed += [(corner, code, e) for e in edges if not e[4]]
            stage_missed += [(corner, code, s) for s in by_stage if not s[4]]
            cells = [f"{e[3]:.0f} / {e[2]:.0f}{'' if e[4] else ' *'}" for e in edges]
            out.append(f"| {corner} | {code} | " + " | ".join(cells)
                       + f" | {bench['period_ps']:.0f} / {sum(r['delay'] for r in rows):.0f} |")
    worst = max(missed, key=lambda m: abs(m[2][2] - m[2][3]), default=None)
    out += ["", f"Edges within 10 % or 10 ps: {total - len(missed)} of {total}"
            + ("" if worst is None else f"; the largest miss is {worst[2][0]} {worst[2][1]} at {worst[0]} "
               f"{worst[1]}, {worst[2][3]:.0f} ps in ngspice and {worst[2][2]:.0f} ps in the model") + ". "
            f"Stages whose two edges together lie within 5 %: {total_stages - len(stage_missed)} of {total_stages}"
            + ("" if not stage_missed else "; missed: " + ", ".join(
                f"{s[0]} at {k} {c} ({s[3]:+.1f} %)" for k, c, s in stage_missed[:12])
               + (" and more" if len(stage_missed) > 12 else "")) + "."]
    return out


def slew_section(d, models, wire, stages, codes_by_corner):
    """Return each ring net's output transition, the model's (full swing) against the bench's (own swing)."""
    nets = ("s0", "s1", "s2", "s3")
    out = ["| Corner | Code | " + " | ".join(f"{n} rise | {n} fall" for n in nets) + " |",
           "|---|---|" + "---|---|" * len(nets)]
    for corner, codes in codes_by_corner.items():
        process, temp, vdd = predict.corners()[corner]
        point = fit.point(models, process, temp, vdd)
        for code in codes[:4]:
            rows = {(r["net"], r["edge"]): r for r in edge_rows(point, d, code, wire)}
            bench = stages[(corner, *code)]
            cells = []
            for n in nets:
                for e in delay.EDGES:
                    measured = bench.get(f"{n}_{e}_slew_ps")
                    cells.append(f"{'-' if measured is None else f'{measured:.0f}'} / {rows[(n, e)]['tout']:.0f}")
            out.append(f"| {corner} | {code} | " + " | ".join(cells) + " |")
    return out


def report(d, compared, steps_by_corner, stages, codes_by_corner, models, wire, run_label, png_name):
    out = [f"# Prediction accuracy of {d.name}", "",
           f"`monodel verify` predicts the frequency of every code of `{d.name}` from the per-branch delay model "
           "(`models/`) and the wiring of the layout's extracted netlist. The sweep bench compares that prediction "
           "with the extracted sweep and prints the share of codes within 10 % (the specification's row "
           "`prediction`, at least 90 %). The figures below come from the sweep tables of "
           f"{run_label}, and the stage delays from the `stages` bench (`benches/stages.sp`), which this report's "
           "generator runs with `signoff sim` on the layout it reads.", "",
           "## Figures", "",
           "The error is the predicted frequency over the simulated one, less 1.", "",
           "| Corner | Codes within 10 % | Median error size (%) | 90th percentile (%) | Largest error (%) | At code | "
           "Sign of the errors |",
           "|---|---|---|---|---|---|---|"]
    for corner, (e, _) in compared.items():
        positive = sum(1 for v in e["errors"].values() if v > 0)
        sign = ("all positive (predicted fast)" if positive == e["codes"] else
                "all negative (predicted slow)" if positive == 0 else f"{positive} of {e['codes']} positive")
        out.append(f"| {corner} | {e['within_pct']:.1f} % of {e['codes']} | {e['median_abs_pct']:.2f} | "
                   f"{e['p90_abs_pct']:.2f} | {e['worst_err_pct']:+.2f} | {e['worst_code']} | {sign} |")
    misses = [(corner, code) for corner, (e, _) in compared.items() for code in e["misses"]]
    out += ["", f"Codes that miss the 10 % band: {len(misses)}."
            + ("" if not misses else " " + ", ".join(f"{c} at {k}" for k, c in misses[:40])), "",
            f"![Predicted against simulated frequency of every code]({png_name})", "",
            "## Step figures", "",
            "The plan's step targets (\"Per-branch delay model\"), the model's figure against the sweep's, at its "
            "worst code; `make accuracy` prints every coarse code's fine range and overlap and every step of the "
            "monotonic_mismatch code set.", ""]
    out += step_section(steps_by_corner)
    out += ["", "## Where the error grows", "", *growth_text(compared, d), ""]
    out += growth_table({k: e for k, (e, _) in compared.items()}, d.nf)
    out += ["", "## Stage edges at eight codes", "",
            "Each cell gives ngspice's delay from the stages bench and the model's, in ps, from the half-supply "
            "crossing of the stage's input to that of its output; a star marks an edge outside 10 % and 10 ps. "
            "The codes are the four corners of the range and the first, middle and last fine codes of the coarse "
            "code nearest 500 MHz in the sweep.", ""]
    out += edge_section(d, models, wire, stages, codes_by_corner)
    out += ["", "## Output transitions", "",
            "Each net's transition from 20 to 80 %, ngspice's over the net's own swing (the bench) and the "
            "model's over the supply, in ps. Where a net turns before it reaches the rails (s2 at coarse code "
            "0), the two differ by more than the model's error.", ""]
    out += slew_section(d, models, wire, stages, codes_by_corner)
    return out


def edge_method(vdd, wire):
    return ["", f"Each edge's own time is 1000 x (C_self + C_load) x {vdd / 2:g} V / I in ps (fF, uA), and its delay "
            "is t0 + sqrt(own^2 + b own tin) + (k + m ln r) tin, where tin is the output transition of the edge "
            "that drives it, solved round the loop, and r the opposing current over the driving one. C_load is "
            "the next stage's input and the net's extracted wiring "
            f"({', '.join(f'{n} {wire[n]:.1f} fF' for n in sorted(wire))}), and on s0 the output buffer's input too."]


def worked_section(d, models, wire, stages, compared, corner, code):
    process, temp, vdd = predict.corners()[corner]
    point = fit.point(models, process, temp, vdd)
    rows = edge_rows(point, d, code, wire)
    period = sum(r["delay"] for r in rows)
    e, simulated = compared[corner]
    swept = 1e6 / simulated[code]
    sim = stages[(corner, *code)]
    out = ["", f"### Code {code}", "",
           f"At {corner} ({process}, {temp:g} C, {vdd:g} V):", "",
           "| Edge | C_self (fF) | C_load (fF) | I (uA) | own (ps) | tin (ps) | t0 (ps) | b | k + m ln r | "
           "delay (ps) | tout (ps) | ngspice delay (ps) | ngspice slew (ps) |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        slew = sim.get(f"{r['net']}_{r['edge']}_slew_ps")
        out.append(f"| {r['net']} {r['edge']} | {r['c_self']:.2f} | {r['load']:.2f} | {r['i']:.1f} | "
                   f"{r['own']:.1f} | {r['tin']:.1f} | {r['t0']:.1f} | {r['b']:.3f} | "
                   f"{r['k'] + r['m'] * r['ln_ratio']:+.4f} | {r['delay']:.1f} | {r['tout']:.1f} | "
                   f"{sim[r['net'] + '_' + r['edge'] + '_ps']:.1f} | {'-' if slew is None else f'{slew:.1f}'} |")
    out += ["",
            f"The eight delays add up to {period:.1f} ps ({1e6 / period:.1f} MHz). The stages bench gives "
            f"{sim['period_ps']:.1f} ps and the sweep {swept:.1f} ps ({simulated[code]:.2f} MHz), so the "
            f"prediction is {100 * (swept / period - 1):+.1f} % in frequency."]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.accuracy", description=__doc__)
    parser.add_argument("design")
    parser.add_argument("--run", required=True, help="signoff run folder whose sweep tables are compared")
    parser.add_argument("--run-label", required=True, help="how the report names that run")
    parser.add_argument("--build", default="build")
    parser.add_argument("--config", default="signoff/dco.toml")
    parser.add_argument("--models", default=str(ROOT / "models"))
    parser.add_argument("--report", default="reports/prediction_accuracy.md")
    parser.add_argument("--sim-dir", default="build/signoff/dco-conv.sim.stages",
                        help="folder where signoff sim leaves the stages runs' logs")
    args = parser.parse_args(argv)

    try:
        d = design_mod.load(args.design)
        wire = wiring.extracted((Path(args.build) / "extracted" / f"{d.name}.spice").read_text())
        corners = list(predict.corners())
        compared, steps_by_corner = {}, {}
        for corner in corners:
            predicted = predict.read_table(Path(args.build) / "predicted" / f"{d.name}.{corner}.csv", d, args.design)
            simulated = verify.read_sweep(Path(args.run) / "spec" / "sweep" / corner / sweep.TABLE)
            compared[corner] = (predict.compare(predicted, simulated), simulated)
            steps_by_corner[corner] = steps.compare(predicted, simulated, d.nc, d.nf)
        out = Path(args.build) / "accuracy"
        out.mkdir(parents=True, exist_ok=True)
        codes_by_corner = {corner: eight_codes(d, compared[corner][1]) for corner in corners}
        stages = {}
        for corner, codes in codes_by_corner.items():
            # Two grids a corner, so that the bench runs the eight codes and no others
            for chosen in (codes[:4], codes[4:]):
                stages.update(run_stages(args.config, [corner], chosen, out / f"stages_{corner}.txt", args.sim_dir))
        models = predict.load_models(args.models, tuple({p for p, _, _ in predict.corners().values()}))
        report_path = Path(args.report)
        png = report_path.with_suffix(".png")
        plot(compared, png)
        lines = report(d, compared, steps_by_corner, stages, codes_by_corner, models, wire, args.run_label, png.name)
        # The slowest code and the first code of the coarse code nearest 500 MHz, both run by the stages bench
        shown = [(0, 0), codes_by_corner["tt"][4]]
        lines += ["", "## Two codes, edge by edge", "",
                  "The generator of this report works out the slowest code and one code near 500 MHz from the "
                  "model's fitted figures listed below, one formula a column, so that you can check each line. "
                  "ngspice's delay and slew of each edge from the stages bench stand beside it."]
        lines += edge_method(predict.corners()["tt"][2], wire)
        for code in shown:
            lines += worked_section(d, models, wire, stages, compared, "tt", code)
        lines += ["", f"Written by `python -m monodel.accuracy {args.design} --run {args.run}` "
                  "(monodel/accuracy.py), with the plot beside it."]
        report_path.write_text("\n".join(lines) + "\n")
        print(f"accuracy: wrote {report_path} and {png}")
    except (AccuracyError, predict.PredictError, fit.FitError, wiring.WiringError, delay.ModelError,
            steps.StepError, design_mod.DesignError, OSError) as err:
        print(f"accuracy: failed: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
