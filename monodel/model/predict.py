"""Predicted frequency of every code, and its error against a sweep."""

import hashlib
import math
import statistics
from pathlib import Path

from monodel import limits
from monodel.kits import ihp_sg13g2 as kit
from monodel.model import fit, ring

ROOT = Path(__file__).resolve().parent.parent.parent
BAND_PCT = 10.0
COLUMNS = ["c", "f", "f_mhz"]


class PredictError(ValueError):
    """A predicted or simulated table that can't be compared."""


def corners(path=limits.LIMITS):
    """Return the specification's corners as {name: (process, temp, vdd)}."""
    return {c["name"]: (c["process"], float(c["temp"]), float(c["vdd"])) for c in limits.corners(path)}


def load_models(folder, processes=tuple(kit.CORNER_SECTIONS)):
    return {p: fit.load(p, folder) for p in processes}


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def shown(path):
    """Name a file relative to the project's root where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def frequencies(model_point, d, wire):
    """Return {(c, f): frequency in MHz} of every code of a design at one corner point."""
    return {code: 1e6 / t for code, t in ring.table(model_point, d, wire).items()}


def header(d, design_path, corner, point, model_paths, wire_source, wire):
    process, temp, vdd = point
    nets = ", ".join(f"{net} {wire[net]:.3f} fF" for net in sorted(wire))
    lines = [f"Predicted frequency of every code of {d.name} at corner {corner} ({process}, {temp:g} C, {vdd:g} V)",
             f"Written by `monodel verify {shown(design_path)}` (monodel/verify.py); do not edit.",
             f"design: {d.name} {shown(design_path)} sha256={digest(design_path)}"]
    lines += [f"model: {shown(p)} sha256={digest(p)}" for p in model_paths]
    lines.append(f"wiring: {wire_source}: {nets}")
    return lines


def write_table(path, lines, table):
    """Write a predicted table: its header as comment lines, then one code a row."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as out:
        out.writelines(f"# {line}\n" for line in lines)
        out.write(",".join(COLUMNS) + "\n")
        out.writelines(f"{c},{f},{table[(c, f)]:.3f}\n" for c, f in sorted(table))
    return path


def read_table(path, d, design_path):
    """Read a predicted table of design d; fail on a missing or garbled file, another design, or a missing code.

    The header must name the design file with its digest and every model file with the digest it has now,
    so a prediction made before the design or the models changed is refused.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise PredictError(f"{path}: {err.strerror}") from err
    lines = text.splitlines()
    notes = [line[2:] for line in lines if line.startswith("# ")]
    body = [line for line in lines if not line.startswith("#")]
    designs = [n for n in notes if n.startswith("design: ")]
    if len(designs) != 1:
        raise PredictError(f"{path}: the header names {len(designs)} designs, not 1")
    want = f"design: {d.name} {shown(design_path)} sha256={digest(design_path)}"
    if designs[0] != want:
        raise PredictError(f"{path}: made for another design or version ({designs[0]!r}, expected {want!r})")
    models = [n.split()[1:] for n in notes if n.startswith("model: ")]
    if not models:
        raise PredictError(f"{path}: the header names no model file")
    for name, sha in models:
        model_path = ROOT / name
        if not model_path.exists() or sha != f"sha256={digest(model_path)}":
            raise PredictError(f"{path}: model {name} has changed since the prediction (run make verify)")
    if not body or body[0].split(",") != COLUMNS:
        raise PredictError(f"{path}: no column line {','.join(COLUMNS)}")
    table = {}
    for n, line in enumerate(body[1:], start=2):
        try:
            c, f, f_mhz = line.split(",")
            table[(int(c), int(f))] = float(f_mhz)
        except ValueError as err:
            raise PredictError(f"{path}: row {n} is unread ({line!r})") from err
    expected = {(c, f) for c in range(1 << d.nc) for f in range(1 << d.nf)}
    missing = sorted(expected - set(table))
    if missing:
        raise PredictError(f"{path}: no prediction for code {missing[0]} ({len(missing)} missing)")
    extra = sorted(set(table) - expected)
    if extra:
        raise PredictError(f"{path}: code {extra[0]} is not a code of {d.name}")
    return table


def percentile(values, share):
    """Return the value below which a share of the values lie (nearest rank)."""
    ordered = sorted(values)
    return ordered[max(1, math.ceil(len(ordered) * share)) - 1]


def compare(predicted, simulated, band_pct=BAND_PCT):
    """Return the error figures of predicted against simulated frequencies, code by code.

    Both tables must hold the same codes. The error of a code is its predicted frequency over the
    simulated one less 1, in %, and a code lies within the band when its size is at most band_pct.
    """
    missing = sorted(set(simulated) - set(predicted))
    if missing:
        raise PredictError(f"no prediction for code {missing[0]}")
    unswept = sorted(set(predicted) - set(simulated))
    if unswept:
        raise PredictError(f"no simulated frequency for code {unswept[0]}")
    errors = {code: (predicted[code] / simulated[code] - 1) * 100 for code in simulated}
    sizes = [abs(e) for e in errors.values()]
    worst = max(errors, key=lambda code: (abs(errors[code]), code))
    misses = sorted(code for code, e in errors.items() if abs(e) > band_pct)
    return {
        "codes": len(errors),
        "errors": errors,
        "within_pct": 100.0 * (len(errors) - len(misses)) / len(errors),
        "misses": misses,
        "worst_code": worst,
        "worst_err_pct": errors[worst],
        "median_abs_pct": statistics.median(sizes),
        "p90_abs_pct": percentile(sizes, 0.9),
        "mean_err_pct": statistics.fmean(errors.values()),
        "min_err_pct": min(errors.values()),
        "max_err_pct": max(errors.values()),
    }
