"""Prediction accuracy report."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from monodel import design as design_mod
from monodel.bench import sweep
from monodel.model import delay, fit, predict, ring, wiring

ROOT = predict.ROOT
CODES = ((0, 0), (0, 63), (15, 0), (15, 63))
LINE = re.compile(r"^stages (\w+) c=([0-9.]+) f=([0-9.]+): (.*)$")
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")
# Each edge of the loop and the edge of the stage before it that starts it, as the stages bench walks them
LOOP = (("s1", "fall", "s0", "rise"), ("s2", "rise", "s1", "fall"), ("s3", "fall", "s2", "rise"),
        ("s0", "fall", "s3", "fall"), ("s1", "rise", "s0", "fall"), ("s2", "fall", "s1", "rise"),
        ("s3", "rise", "s2", "fall"), ("s0", "rise", "s3", "rise"))
HALVES = {"coarse stages (s1, s2)": ("s1", "s2"), "fine stage and gate (s3, s0)": ("s3", "s0")}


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


def run_stages(config, corners, codes, log):
    """Run the stages bench at every corner over the grid of the codes' coarse and fine values."""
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
    return table


def edge_terms(model, d, code, wire):
    """Return the model's terms of every edge of the loop at a code, in the stages bench's order.

    Each edge's load is the next stage's input and the net's wiring; its input swing is the
    charge-over-current time of the edge before it, into that edge's own load.
    """
    stages = {net: (parts, kind, extra) for net, parts, kind, extra in ring.conv_stages(d, *code)}
    order = [net for net, _, _, _ in ring.conv_stages(d, *code)]

    def load(net, edge):
        nxt = order[(order.index(net) + 1) % len(order)]
        parts, kind, _ = stages[nxt]
        extra = sum(delay.stage_input(model, p, k, edge) for p, k in stages[net][2])
        return delay.stage_input(model, parts, kind, edge) + wire[net] + extra

    rows = []
    for net, edge, before, before_edge in LOOP:
        parts, kind, _ = stages[net]
        t0, slew, c_self, current = delay.stage_terms(model, parts, kind, edge)
        c_ext = load(net, edge)
        b_parts, b_kind, _ = stages[before]
        swing_in = delay.swing_ps(model, b_parts, b_kind, before_edge, load(before, before_edge))
        rows.append({"net": net, "edge": edge, "c_self": c_self, "c_ext": c_ext, "i": current, "t0": t0,
                     "slew": slew, "swing_in": swing_in})
    return rows


def worked(rows, vdd):
    """Add each edge's own, slew and total delay, worked from its listed figures; return the period."""
    total = 0.0
    for r in rows:
        r["own"] = 1000.0 * (r["c_self"] + r["c_ext"]) * (vdd / 2) / r["i"]
        r["slew_ps"] = r["slew"] * r["swing_in"] * r["own"] / (r["swing_in"] + r["own"])
        r["delay"] = r["t0"] + r["own"] + r["slew_ps"]
        total += r["delay"]
    return total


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


def report(d, compared, stages, models, wire, run_label, png_name):
    corners = list(compared)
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
            "## Where the error grows", "",
            *growth_text(compared, d), ""]
    out += growth_table({k: e for k, (e, _) in compared.items()}, d.nf)

    # Halves of the loop, model against the stages bench
    out += ["", "## Cause", "",
            "The stages bench times every stage's rise and fall from the half-supply crossing of its input to "
            "that of its output, once round the loop. Summed over the two edges of each half of the loop, "
            "the model and ngspice compare as follows (ps). The slew column is the model's slew term within "
            "the model's figure.", "",
            "| Corner | Code | Period, ngspice | Period, model | " + " | ".join(
                f"{h}, ngspice | model | slew" for h in HALVES) + " |",
            "|---|---|---|---|" + "---|---|---|" * len(HALVES)]
    halves = []
    for corner in corners:
        process, temp, vdd = predict.corners()[corner]
        point = fit.point(models, process, temp, vdd)
        for code in CODES:
            rows = edge_terms(point, d, code, wire)
            period = worked(rows, vdd)
            sim = stages[(corner, *code)]
            cells, differences = [], []
            for nets in HALVES.values():
                mine = [r for r in rows if r["net"] in nets]
                measured = sum(sim[f"{r['net']}_{r['edge']}_ps"] for r in mine)
                differences.append(sum(r["delay"] for r in mine) - measured)
                cells.append(f"{measured:.0f} | {sum(r['delay'] for r in mine):.0f} | "
                             f"{sum(r['slew_ps'] for r in mine):.0f}")
            out.append(f"| {corner} | {code} | {sim['period_ps']:.0f} | {period:.0f} | " + " | ".join(cells) + " |")
            coarse = [r for r in rows if r["net"] in ("s1", "s2")]
            slew_share = sum(r["slew_ps"] for r in coarse) / sum(r["delay"] for r in coarse)
            halves.append((corner, code, period - sim["period_ps"], *differences, slew_share, sim["period_ps"]))
    gate = max(r["c_self"] for r in edge_terms(point, d, CODES[0], wire) if r["net"] == "s0")
    out += ["", *cause(halves, gate)]
    return out


def cause(halves, gate_c_self):
    """Return the sentences that name the term behind the error, with its figures.

    halves holds (corner, code, period error, coarse half's error, fine and gate half's error, coarse slew
    share, ngspice's period), each error being the model's less ngspice's in ps. gate_c_self is the AND2's
    larger self capacitance in fF at the last corner.
    """
    fast = [h for h in halves if h[1] == CODES[-1]]
    slow = [h for h in halves if h[1] == CODES[0]]
    low = [h[3] for h in halves if h[1][0] == 0]
    high = [h[3] for h in halves if h[1][0] == 15]
    short = [h[4] for h in halves]
    share = [h[5] for h in halves if h[1][0] == 0]
    return [f"At the fastest code the model's period is {-max(h[2] for h in fast):.0f} to {-min(h[2] for h in fast):.0f} "
            f"ps short of periods of {min(h[6] for h in fast):.0f} to {max(h[6] for h in fast):.0f} ps, and at the "
            f"slowest {-max(h[2] for h in slow):.0f} to {-min(h[2] for h in slow):.0f} ps short of "
            f"{min(h[6] for h in slow):.0f} to {max(h[6] for h in slow):.0f} ps, so the error in % is largest at the "
            "fastest code. The shortfall comes from the fine stage and the enable gate (s3 and s0), whose two "
            f"edges are {-max(short):.0f} to "
            f"{-min(short):.0f} ps short at every corner and code. Their fitted terms are small against "
            f"ngspice's delays (the table below), and the fitted AND2's self capacitance is {gate_c_self:.2f} fF "
            f"at {halves[-1][0]}. The coarse stages "
            f"are long, by {min(low):.0f} to {max(low):.0f} ps at coarse code 0, where the slew term makes "
            f"{100 * min(share):.0f} to {100 * max(share):.0f} % of their delay, and by {min(high):.0f} to "
            f"{max(high):.0f} ps at coarse code 15. The coarse stages' slew term therefore hides most of the "
            "shortfall at the slowest codes, and the error above 2 % is the fine stage's and the AND2's delay term."]


def edge_method(vdd, wire):
    return ["", f"Each edge's own time is 1000 x (C_self + C_load) x {vdd / 2:g} V / I in ps (fF, uA), and its slew "
            "term is s x swing_in x own / (swing_in + own), where swing_in is the own time of the edge that drives "
            "it. C_load is the next stage's input and the net's extracted wiring "
            f"({', '.join(f'{n} {wire[n]:.1f} fF' for n in sorted(wire))}), and on s0 the output buffer's input too."]


def edge_section(d, models, wire, stages, compared, corner, code):
    process, temp, vdd = predict.corners()[corner]
    point = fit.point(models, process, temp, vdd)
    rows = edge_terms(point, d, code, wire)
    period = worked(rows, vdd)
    model_period = ring.period_ps(point, d, *code, wire)
    e, simulated = compared[corner]
    swept = 1e6 / simulated[code]
    sim = stages[(corner, *code)]
    out = ["", f"### Code {code}", "",
           f"At {corner} ({process}, {temp:g} C, {vdd:g} V):", "",
           "| Edge | C_self (fF) | C_load (fF) | I (uA) | own (ps) | t0 (ps) | s | swing_in (ps) | slew (ps) | "
           "delay (ps) | ngspice, stages bench (ps) |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r['net']} {r['edge']} | {r['c_self']:.2f} | {r['c_ext']:.2f} | {r['i']:.1f} | "
                   f"{r['own']:.1f} | {r['t0']:.1f} | {r['slew']:.3f} | {r['swing_in']:.1f} | {r['slew_ps']:.1f} | "
                   f"{r['delay']:.1f} | {sim[r['net'] + '_' + r['edge'] + '_ps']:.1f} |")
    out += ["",
            f"The eight delays add up to {period:.1f} ps ({1e6 / period:.1f} MHz). The model's own sum "
            f"(`ring.period_ps`) gives {model_period:.1f} ps, the stages bench {sim['period_ps']:.1f} ps and "
            f"the sweep {swept:.1f} ps ({simulated[code]:.2f} MHz), so the prediction is "
            f"{100 * (swept / period - 1):+.1f} % in frequency."]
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
    args = parser.parse_args(argv)

    try:
        d = design_mod.load(args.design)
        wire = wiring.extracted((Path(args.build) / "extracted" / f"{d.name}.spice").read_text())
        corners = list(predict.corners())
        compared = {}
        for corner in corners:
            predicted = predict.read_table(Path(args.build) / "predicted" / f"{d.name}.{corner}.csv", d, args.design)
            simulated = predict.read_sweep(Path(args.run) / "spec" / "sweep" / corner / sweep.TABLE)
            compared[corner] = (predict.compare(predicted, simulated), simulated)
        out = Path(args.build) / "accuracy"
        out.mkdir(parents=True, exist_ok=True)
        worst = max(compared, key=lambda k: abs(compared[k][0]["worst_err_pct"]))
        worst_code = compared[worst][0]["worst_code"]
        stages = run_stages(args.config, corners, [*CODES, worst_code], out / "stages.txt")
        models = predict.load_models(args.models, tuple({p for p, _, _ in predict.corners().values()}))
        report_path = Path(args.report)
        png = report_path.with_suffix(".png")
        plot(compared, png)
        lines = report(d, compared, stages, models, wire, args.run_label, png.name)
        lines += ["", "## Two codes, edge by edge", "",
                  "The generator of this report works out the slowest code and the code of the largest error "
                  "from the model's fitted figures listed below, one formula a column, so that you can check "
                  "each line. ngspice's delay of each edge from the stages bench stands beside it."]
        lines += edge_method(predict.corners()["tt"][2], wire)
        for code in (CODES[0], worst_code):
            lines += edge_section(d, models, wire, stages, compared, "tt", code)
        lines += ["", f"Written by `python -m monodel.accuracy {args.design} --run {args.run}` "
                  "(monodel/accuracy.py), with the plot beside it."]
        report_path.write_text("\n".join(lines) + "\n")
        print(f"accuracy: wrote {report_path} and {png}")
    except (AccuracyError, predict.PredictError, fit.FitError, wiring.WiringError, delay.ModelError,
            design_mod.DesignError, OSError) as err:
        print(f"accuracy: failed: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
