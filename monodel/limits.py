"""Rows of the locked specification."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dco.limits.toml"


class LimitsError(ValueError):
    """A limits file that can't be read."""


def load(path=LIMITS):
    """Return the specification's rows by name."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise LimitsError(f"{path}: {err}") from err
    rows = {}
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise LimitsError(f"{path}: a [[spec]] row lacks a name or a figure")
        rows[row["name"]] = row
    if not rows:
        raise LimitsError(f"{path}: no [[spec]] rows")
    return rows


def corners(path=LIMITS):
    """Return the specification's corners, each with its name, process, vdd and temp."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise LimitsError(f"{path}: {err}") from err
    found = data.get("corner", [])
    if not found or any(not {"name", "process", "vdd", "temp"} <= set(c) for c in found):
        raise LimitsError(f"{path}: the corners lack a name, process, vdd or temp")
    return found


def margin(row, value):
    """Return (met, margin) of a value against a row; the margin is a share of the nearest bound."""
    margins = []
    if "max" in row:
        margins.append((row["max"] - value) / abs(row["max"]) if row["max"] else -value)
    if "min" in row:
        margins.append((value - row["min"]) / abs(row["min"]) if row["min"] else value)
    if not margins:
        raise LimitsError(f"row {row['name']} has no bound")
    worst = min(margins)
    return worst >= 0, worst
