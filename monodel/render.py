"""Netlists from a design and the cell templates."""

from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
TITLES = {"conv": "conventional digitally controlled ring oscillator"}
BENCHES = ("sweep", "run500", "enable", "supply", "overlap")

# Searches for the code nearest 500 MHz: maximum step, first stop time of a trial, runs of a trial
STEP = "10p"
TRIAL_NS = 8
MAX_TRIES = 4

# Sweep length ceiling: DONE stops the run two periods after the last code, well before this
SWEEP_START_NS = 20
SWEEP_NS_PER_CODE = 12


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
    text = env.get_template("cells/cell.spice.j2").render(d=design, source=_source(design), title=TITLES[design.ring], parts=parts)
    return text.rstrip() + "\n"


def _source(design):
    source = Path(design.source).resolve()
    return source.relative_to(ROOT) if source.is_relative_to(ROOT) else source


def bench(design, name):
    """Return the bench deck NAME rendered from templates/bench for a design."""
    clock, watch = design.sweep_nets
    bits = design.nc + design.nf
    inputs = [f"HOLD{i}" for i in reversed(range(4))]
    inputs += [f"CODE{i}" for i in reversed(range(bits))] + [f"LAST{i}" for i in reversed(range(bits))]
    code_bits = [(f"C{i}", f"CB{i}", design.nf + i) for i in reversed(range(design.nc))]
    code_bits += [(f"F{i}", f"FB{i}", i) for i in reversed(range(design.nf))]
    text = environment().get_template(f"bench/{name}.sp.j2").render(
        d=design, source=_source(design), pins=design.code_pins, clock=clock, watch=watch, bits=bits,
        codes=1 << bits, inputs=inputs, tstop_ns=SWEEP_START_NS + SWEEP_NS_PER_CODE * (1 << bits),
        code_bits=code_bits, step=STEP, trial_ns=TRIAL_NS, max_tries=MAX_TRIES)
    return text.rstrip() + "\n"


def write(design, out_dir):
    """Write build/cells/NAME.spice and build/benches/*.sp; return the netlist's path."""
    out = Path(out_dir) / "cells" / f"{design.name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist(design))
    for name in BENCHES:
        deck = Path(out_dir) / "benches" / f"{name}.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(bench(design, name))
    return out
