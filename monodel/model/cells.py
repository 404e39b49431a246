"""The model's delay of a design's own delay cells against ngspice, in the characterisation's chain."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from monodel import char
from monodel import design as design_mod
from monodel.model import delay, fit, predict, ring

CODES = {"coarse": (0, 1, 8, 15), "fine": (0, 32, 63)}


def configs(d):
    """Return the design's coarse and fine cells at a few codes, each at the two fitted loads."""
    out = []
    for bank, cell in (("coarse", d.coarse), ("fine", d.fine)):
        for code in CODES[bank]:
            for load in char.FIT_LOADS:
                out.append(char.Config(f"cell_{bank}", f"{bank}{code}@{load}", "dsc", ring.cell_parts(cell, code), load))
    return out


def compare(model_point, rows):
    """Return (config, measured rise, model rise, measured fall, model fall) for each row, in ps."""
    out = []
    for r in rows:
        t_rise, t_fall = fit.predicted_delays(model_point, r)
        out.append((r["config"], r["t_rise_ps"], t_rise, r["t_fall_ps"], t_fall))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.model.cells", description=__doc__)
    parser.add_argument("--design", default="designs/dco_conv.toml")
    parser.add_argument("--models", default="models")
    parser.add_argument("--out", default="build/cells_check")
    args = parser.parse_args(argv)
    try:
        d = design_mod.load(args.design)
        models = predict.load_models(args.models, tuple({p for p, _, _ in predict.corners().values()}))
        chosen = configs(d)

        def one(item):
            corner, (process, temp, vdd) = item
            point = char.Point(process, temp, vdd)
            raw = char.simulate(Path(args.out) / corner, point, chosen)
            return corner, compare(fit.point(models, process, temp, vdd), [char.typed(r) for r in raw])

        with ThreadPoolExecutor(max_workers=3) as pool:
            results = list(pool.map(one, predict.corners().items()))
    except (char.CharError, fit.FitError, delay.ModelError, design_mod.DesignError) as err:
        print(f"cells: failed: {err}", file=sys.stderr)
        return 1
    print("| Corner | Cell and load | Rise, ngspice (ps) | Rise, model (ps) | Fall, ngspice (ps) | Fall, model (ps) |")
    print("|---|---|---|---|---|---|")
    worst = 0.0
    for corner, rows in results:
        for name, tr, mr, tf, mf in rows:
            worst = max(worst, abs(mr / tr - 1), abs(mf / tf - 1))
            print(f"| {corner} | {name} | {tr:.1f} | {mr:.1f} | {tf:.1f} | {mf:.1f} |")
    print(f"cells: worst_err_pct = {100 * worst:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
