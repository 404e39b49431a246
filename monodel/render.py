"""Netlists from a design and the cell templates."""

from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
TITLES = {"conv": "conventional digitally controlled ring oscillator"}


def um(value):
    """Format a length in um for a SPICE instance line."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


def environment():
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=False,
    )
    env.globals["um"] = um
    return env


def netlist(design):
    """Return the SPICE netlist of a design, subcircuits first and the ring last."""
    env = environment()
    kit = design.kit
    parts = [
        env.get_template("cells/dsc.spice.j2").render(cell=design.coarse, kit=kit).strip(),
        env.get_template("cells/dsc.spice.j2").render(cell=design.fine, kit=kit).strip(),
        env.get_template("cells/and2.spice.j2").render(gate=design.and2, kit=kit).strip(),
    ]
    for gate in design.buffer:
        parts.append(env.get_template("cells/inverter.spice.j2").render(gate=gate, kit=kit).strip())
    parts.append(env.get_template(f"cells/ring_{design.ring}.spice.j2").render(d=design).strip())
    source = Path(design.source).resolve()
    if source.is_relative_to(ROOT):
        source = source.relative_to(ROOT)
    text = env.get_template("cells/cell.spice.j2").render(d=design, source=source, title=TITLES[design.ring], parts=parts)
    return text.rstrip() + "\n"


def write(design, out_dir):
    """Write build/cells/NAME.spice and return its path."""
    out = Path(out_dir) / "cells" / f"{design.name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist(design))
    return out
