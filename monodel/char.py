"""Characterisation of unit branches and gates."""

import argparse
import csv
import hashlib
import io
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from monodel.kits import ihp_sg13g2 as kit

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "data" / "char"
GENERATOR = "monodel characterise"

# Input pulse: first rise at 0.1 ns, half period 2 ns; the second cycle is measured
HALF_NS = 2.0
# Long channels into the heavy load take longer to settle, and so do Table 1's widest branches
SLOW_HALF_NS = 5.0
SLOW_L_UM = 0.45
WIDE_HALF_NS = 8.0
WIDE_UM = 40.0
RETRIES = 2
# Stages a deck: a deck's cost grows faster than its stage count (31 strong stages took 26.5 CPU-s in one deck
# and 13.1 in decks of four, at tt 27 C)
DECK_STAGES = 6
# A 20 ps ceiling with reltol 1e-5 keeps delays within 0.03 ps of a 1 ps step at a third of its cost
STEP_PS = 20
OPTIONS = "reltol=1e-5 trtol=1"

# Reference stages: the fixed inverters beside a branch (strong and weak, each with its branch widths), and the loads.
# The widest reach past dco_conv's fine MSB (8.64 um) and bound what the sizer may choose: a 0.6 um unit at
# weight 32 beside a strong inverter, a 1.2/0.6 um unit at weight 8 beside a weak one
REFERENCES = {
    "strong": ({"wp": 1.2, "wn": 0.6, "l": 0.13}, ((0.3, 0.3), (0.6, 1.2), (9.6, 4.8), (19.2, 19.2))),
    "weak": ({"wp": 0.6, "wn": 0.3, "l": 0.45}, ((0.6, 0.3), (2.4, 2.4), (4.8, 2.4), (9.6, 4.8))),
}
# Table 1 of the reference: branches up to 80 um at L = 0.35 um, beside the strong reference. Off, they load
# its twin so that its edge takes over 6 ns at ss 125 C, so they are driven by the twin only when on and by
# ramps on and off. Their fall leads the input's crossing (down to -325 ps), which the fit's relative
# residual can't take, so their twin rows are held back
WIDE_BRANCHES = {(0.35, 0.35): ((40.0, 40.0), (80.0, 80.0))}
SHAPER = {"wp": 1.2, "wn": 0.6, "l": 0.13}
LOADS = {"small": {"wp": 0.6, "wn": 0.3, "l": 0.13}, "large": {"wp": 2.4, "wn": 1.2, "l": 0.13},
         "heavy": {"wp": 9.6, "wn": 4.8, "l": 0.13}}
FIT_LOADS = ("small", "heavy")
# The ring's own loads reach past the heavy one: s2 drives the fine stage with 91 fF on 0.75 um of NMOS at
# coarse code 0 (122 fF/um, against 67 at the heavy load) and the AND2 drives 44 fF. An extra load of four
# times the heavy one covers them; it is drawn only in the decks that use it, so that the others keep their text
EXTRA_LOADS = {"xheavy": {"wp": 38.4, "wn": 19.2, "l": 0.13}}
ALL_LOADS = {**LOADS, **EXTRA_LOADS}
XHEAVY = "xheavy"
# A slow variant hangs the heavy load on the stage's input as well, so that its input ramps slower
SLOW_INPUT = "heavy"

# Menus the sizer chooses from, in um
INVERTER_L = (0.13, 0.25, 0.35, 0.45, 0.6)
INVERTER_W = ((0.6, 0.3), (1.2, 0.6), (2.4, 1.2), (5.0, 2.5), (10.0, 5.0), (1.2, 1.2), (2.4, 0.6), (1.6, 1.0))
INVERTER_HELD = (1.6, 1.0)
BRANCH_L = ((0.13, 0.13), (0.13, 0.5), (0.13, 1.0), (0.13, 2.0), (0.35, 0.35), (0.45, 1.0))
ORDERS = ("switch_out", "switch_rail")
GATES = ("nand2", "and2")
GATE_L = (0.13, 0.35)
GATE_W = ((0.6, 0.45), (1.2, 0.9), (2.4, 1.8), (4.8, 3.6), (2.5, 1.0), (1.2, 1.2), (1.6, 0.8))
GATE_HELD = (1.6, 0.8)

# Ramps of set transition (20 to 80 %, ps), from the ring's fastest edge to its slowest (stages bench at
# (0,0) and (15,63) at tt, ss and ff: 58 to 1422 ps); a ramp's 0 to 100 % time is its 20 to 80 % over 0.6
RAMPS_PS = (50, 150, 400, 900, 1500)
FAST_RAMP_PS = 400
# Ramp rows of each family: the sizes and loads that span what the ring presents
RAMP_INVERTERS = (((0.6, 0.3), "small"), ((1.2, 0.6), "heavy"), ((5.0, 2.5), "small"), ((10.0, 5.0), "heavy"))
RAMP_GATES = (((0.6, 0.45), "small"), ((2.4, 1.8), "heavy"), ((4.8, 3.6), "heavy"))
# Stages at the extra load, in decks of their own: inverters and gates of the smaller sizes driven by
# their twin and the smallest by a ramp as slow as the ring's slowest edge at ss (s2's 1669 ps in the
# model); each branch family's weak reference alone, with its narrowest branch off and on and with its
# widest off (the coarse stage at code 0 holds 9/4.5 um of branches off). A subset, so that the
# characterisation keeps within its budget of 600 CPU-minutes
XHEAVY_INVERTERS = ((0.6, 0.3), (1.2, 0.6), (2.4, 1.2), (1.2, 1.2), (2.4, 0.6))
XHEAVY_GATES = ((0.6, 0.45), (1.2, 0.9), (2.4, 1.8), (4.8, 3.6))
XHEAVY_RAMPS_PS = (2400,)

# Declared ranges of every axis a row may hold; the reader refuses a row outside them
RANGES = {"width_um": (0.3, 80.0), "length_um": (0.13, 2.0), "tin_ps": (5.0, 4800.0)}


COLUMNS = ("process", "temp_c", "vdd", "family", "config", "kind", "held_back", "parts", "load",
           "t_rise_ps", "t_fall_ps", "cin_rise_ff", "cin_fall_ff", "cload_rise_ff", "cload_fall_ff",
           "cwire_rise_ff", "cwire_fall_ff", "drive", "tin_rise_ps", "tin_fall_ps", "tout_rise_ps", "tout_fall_ps")
FIGURES = COLUMNS[9:15]
WIRE_FIGURES = COLUMNS[15:17]
TRANSITIONS = COLUMNS[18:22]
DRIVES = ("twin", "ramp")


class CharError(RuntimeError):
    """A characterisation run or table that can't be used."""


class Unsettled(CharError):
    """A stage whose output had not settled at the end of a half period."""


@dataclass
class Point:
    """One characterised corner point."""

    process: str
    temp_c: float
    vdd: float

    @property
    def name(self):
        return f"{self.process} {self.temp_c:g} C {self.vdd:.2f} V"


@dataclass
class Config:
    """One stage under test: its kind, its parts, its load and whether its input ramps slowly."""

    family: str
    name: str
    kind: str
    parts: list = field(default_factory=list)
    load: str = "small"
    held_back: bool = False
    slow: bool = False
    group: str = ""
    # Set 20 to 80 % transition of an ideal ramp at the input; 0 for the twin stage
    ramp_ps: float = 0

    @property
    def drive(self):
        return "ramp" if self.ramp_ps else "twin"

    def parts_text(self):
        return " ".join(_part_text(p) for p in self.parts)


def _n(x):
    return f"{x:g}"


def _part_text(part):
    """Write a part as role:wp:wn:l, and for a branch :lsw:order:state."""
    fields = [part["role"], _n(part["wp"]), _n(part["wn"]), _n(part["l"])]
    if part["role"] == "branch":
        fields += [_n(part["lsw"]), part["order"], part["state"]]
    return ":".join(fields)


def parse_parts(text):
    """Read the parts column back into dicts; fail on a garbled field."""
    parts = []
    for word in text.split():
        f = word.split(":")
        try:
            part = {"role": f[0], "wp": float(f[1]), "wn": float(f[2]), "l": float(f[3])}
            if f[0] == "branch":
                if len(f) != 7 or f[5] not in ORDERS or f[6] not in ("on", "off"):
                    raise ValueError(word)
                part.update(lsw=float(f[4]), order=f[5], state=f[6])
            elif f[0] not in ("fixed", "gate") or len(f) != 4:
                raise ValueError(word)
        except (IndexError, ValueError) as err:
            raise CharError(f"garbled part {word!r}") from err
        parts.append(part)
    if not parts:
        raise CharError("a configuration with no parts")
    return parts


def points(processes=tuple(kit.CORNER_SECTIONS), temps=kit.CHARACTERISED_TEMPS_C, supplies=None,
           extra=kit.CHARACTERISED_EXTRA):
    """Return every characterised corner point, process major, the extra points among the grid's."""
    supplies = supplies or kit.CHARACTERISED_SUPPLIES
    out = []
    for p in processes:
        here = {(float(t), float(v)) for t in temps for v in supplies}
        here |= {(float(t), float(v)) for q, t, v in extra if q == p}
        out += [Point(p, t, v) for t, v in sorted(here)]
    return out


def branch_family(l, lsw, order):
    return f"branch_{_n(l)}_{_n(lsw)}_{order}"


def _variants(family, name, kind, parts, group="", held_back=False, slow=True):
    """Return a stage at each fitted load, and at the heavy load with a slow input too."""
    out = [Config(family, f"{name}@{load}", kind, parts, load, held_back, group=group) for load in FIT_LOADS]
    if slow:
        out.append(Config(family, f"{name}@heavy:slow", kind, parts, "heavy", held_back, slow=True, group=group))
    return out


def _ramps(family, name, kind, parts, load):
    """Return a stage driven by each set ramp; fast and slow ramps run in decks of their own."""
    return [Config(family, f"{name}@{load}:ramp{r}", kind, parts, load, ramp_ps=r,
                   group="ramp_fast" if r <= FAST_RAMP_PS else "ramp_slow") for r in RAMPS_PS]


def _xheavy(family, name, kind, parts, held_back=False, slow=False, ramps=()):
    """Return a stage at the extra load, with a slow input and driven by ramps where asked."""
    out = [Config(family, f"{name}@{XHEAVY}", kind, parts, XHEAVY, held_back, group=XHEAVY)]
    if slow:
        out.append(Config(family, f"{name}@{XHEAVY}:slow", kind, parts, XHEAVY, held_back, slow=True, group=XHEAVY))
    out += [Config(family, f"{name}@{XHEAVY}:ramp{r}", kind, parts, XHEAVY, ramp_ps=r, group=f"{XHEAVY}_ramp")
            for r in ramps]
    return out


def xheavy_configs():
    """Return the stages at the extra load (see EXTRA_LOADS)."""
    out = []
    for l in INVERTER_L:
        family = f"inverter_{_n(l)}"
        for k, (wp, wn) in enumerate(XHEAVY_INVERTERS):
            part = {"role": "fixed", "wp": wp, "wn": wn, "l": l}
            out += _xheavy(family, f"{_n(wp)}/{_n(wn)}", "inverter", [part], slow=k == 0,
                           ramps=XHEAVY_RAMPS_PS if k == 0 else ())
    for l, lsw in BRANCH_L:
        for order in ORDERS:
            family = branch_family(l, lsw, order)
            size, widths = REFERENCES["weak"]
            fixed = {"role": "fixed", **size}
            out += _xheavy(family, "weak", "dsc", [fixed])
            for (wp, wn), state in ((widths[0], "off"), (widths[0], "on"), (widths[-1], "off")):
                part = {"role": "branch", "wp": wp, "wn": wn, "l": l, "lsw": lsw, "order": order, "state": state}
                ramps = XHEAVY_RAMPS_PS if (wp, wn) == widths[-1] else ()
                out += _xheavy(family, f"weak:{_n(wp)}/{_n(wn)}:{state}", "dsc", [fixed, part], ramps=ramps)
    for gate in GATES:
        for l in GATE_L:
            family = f"{gate}_{_n(l)}"
            for k, (wp, wn) in enumerate(XHEAVY_GATES):
                part = {"role": "gate", "wp": wp, "wn": wn, "l": l}
                out += _xheavy(family, f"{_n(wp)}/{_n(wn)}", gate, [part], ramps=XHEAVY_RAMPS_PS if k == 1 else ())
    return out


def configs():
    """Return every stage under test; held_back marks those kept out of the fit."""
    out = []

    # Fixed inverters; one size is held back
    for l in INVERTER_L:
        family = f"inverter_{_n(l)}"
        for wp, wn in INVERTER_W:
            part = {"role": "fixed", "wp": wp, "wn": wn, "l": l}
            out += _variants(family, f"{_n(wp)}/{_n(wn)}", "inverter", [part], held_back=(wp, wn) == INVERTER_HELD)
        for (wp, wn), load in RAMP_INVERTERS:
            out += _ramps(family, f"{_n(wp)}/{_n(wn)}", "inverter", [{"role": "fixed", "wp": wp, "wn": wn, "l": l}], load)

    # Branches beside each reference inverter, one at a time off and on, then pairs (held back)
    for l, lsw in BRANCH_L:
        for order in ORDERS:
            family = branch_family(l, lsw, order)
            for ref, (size, widths) in REFERENCES.items():
                fixed = {"role": "fixed", **size}
                out += _variants(family, ref, "dsc", [fixed], group=ref)
                wide = WIDE_BRANCHES.get((l, lsw), ()) if ref == "strong" else ()
                for wp, wn in widths + wide:
                    for state in ("on",) if (wp, wn) in wide else ("off", "on"):
                        part = {"role": "branch", "wp": wp, "wn": wn, "l": l, "lsw": lsw, "order": order,
                                "state": state}
                        out += _variants(family, f"{ref}:{_n(wp)}/{_n(wn)}:{state}", "dsc", [fixed, part],
                                         group=ref, held_back=(wp, wn) in wide, slow=state == "on")

                # Ramps: the reference alone, and with its widest branch on and off; the reference alone at the
                # small load is an inverter family's ramp row
                wp, wn = REFERENCES[ref][1][-1]
                widest = {"role": "branch", "wp": wp, "wn": wn, "l": l, "lsw": lsw, "order": order}
                out += _ramps(family, ref, "dsc", [fixed], "heavy")
                out += _ramps(family, f"{ref}:{_n(wp)}/{_n(wn)}:on", "dsc", [fixed, {**widest, "state": "on"}], "heavy")
                out += _ramps(family, f"{ref}:{_n(wp)}/{_n(wn)}:off", "dsc", [fixed, {**widest, "state": "off"}], "small")
                for wp, wn in wide:
                    part = {"role": "branch", "wp": wp, "wn": wn, "l": l, "lsw": lsw, "order": order}
                    out += _ramps(family, f"{ref}:{_n(wp)}/{_n(wn)}:on", "dsc", [fixed, {**part, "state": "on"}], "heavy")
                    out += _ramps(family, f"{ref}:{_n(wp)}/{_n(wn)}:off", "dsc", [fixed, {**part, "state": "off"}], "small")
            fixed = {"role": "fixed", **REFERENCES["strong"][0]}
            for states in (("on", "on"), ("on", "off"), ("off", "off")):
                pair = [{"role": "branch", "wp": wp, "wn": wn, "l": l, "lsw": lsw, "order": order, "state": s}
                        for (wp, wn), s in zip(((0.6, 0.3), (1.2, 0.6)), states)]
                out.append(Config(family, f"strong:pair:{states[0]}+{states[1]}@large", "dsc", [fixed, *pair],
                                  "large", held_back=True, group="strong"))

    # Gates with their second input at the supply; one size is held back
    for gate in GATES:
        for l in GATE_L:
            family = f"{gate}_{_n(l)}"
            for wp, wn in GATE_W:
                part = {"role": "gate", "wp": wp, "wn": wn, "l": l}
                out += _variants(family, f"{_n(wp)}/{_n(wn)}", gate, [part], held_back=(wp, wn) == GATE_HELD)
            for (wp, wn), load in RAMP_GATES:
                out += _ramps(family, f"{_n(wp)}/{_n(wn)}", gate, [{"role": "gate", "wp": wp, "wn": wn, "l": l}], load)
    return out + xheavy_configs()


# Netlist of one stage under test
def _mos(name, kind, d, g, s, w, l):
    body = "vdd" if kind == "p" else "vss"
    model = kit.PMOS if kind == "p" else kit.NMOS
    return f"{name} {d} {g} {s} {body} {model} w={_n(w)}u l={_n(l)}u ng=1 pre_layout=0"


def stage_lines(config):
    """Return the device lines of one stage, ports in, out, vdd, vss."""
    lines = []
    for k, part in enumerate(config.parts):
        wp, wn, l = part["wp"], part["wn"], part["l"]
        if part["role"] == "fixed":
            lines += [_mos(f"xp{k}", "p", "out", "in", "vdd", wp, l), _mos(f"xn{k}", "n", "out", "in", "vss", wn, l)]
        elif part["role"] == "branch":
            lsw = part["lsw"]
            on, off = ("vdd", "vss") if part["state"] == "on" else ("vss", "vdd")
            pm, nm = f"pm{k}", f"nm{k}"
            if part["order"] == "switch_out":
                lines += [_mos(f"xpi{k}", "p", pm, "in", "vdd", wp, l), _mos(f"xps{k}", "p", "out", off, pm, wp, lsw),
                          _mos(f"xni{k}", "n", nm, "in", "vss", wn, l), _mos(f"xns{k}", "n", "out", on, nm, wn, lsw)]
            else:
                lines += [_mos(f"xps{k}", "p", pm, off, "vdd", wp, lsw), _mos(f"xpi{k}", "p", "out", "in", pm, wp, l),
                          _mos(f"xns{k}", "n", nm, on, "vss", wn, lsw), _mos(f"xni{k}", "n", "out", "in", nm, wn, l)]
        elif config.kind in ("nand2", "and2"):
            nand_out = "nb" if config.kind == "and2" else "out"
            lines += [_mos(f"xpa{k}", "p", nand_out, "in", "vdd", wp, l), _mos(f"xpb{k}", "p", nand_out, "vdd", "vdd", wp, l),
                      _mos(f"xna{k}", "n", nand_out, "in", "na", wn, l), _mos(f"xnb{k}", "n", "na", "vdd", "vss", wn, l)]
            if config.kind == "and2":
                lines += [_mos(f"xpy{k}", "p", "out", "nb", "vdd", wp, l), _mos(f"xny{k}", "n", "out", "nb", "vss", wn, l)]
    return lines


def inverting(kind):
    return kind != "and2"


def half_period_ns(chosen):
    """Return the input's half period for a deck: longer where any channel is long, and by the slowest ramp."""
    lengths = [p["l"] for c in chosen for p in c.parts]
    widths = [p[w] for c in chosen for p in c.parts for w in ("wp", "wn")]
    base = WIDE_HALF_NS if max(widths) >= WIDE_UM else SLOW_HALF_NS if max(lengths) >= SLOW_L_UM else HALF_NS
    return base + max(ramp_ns(c.ramp_ps) for c in chosen)


def ramp_ns(ramp_ps):
    """Return a ramp's 0 to 100 % time in ns from its 20 to 80 % time in ps."""
    return ramp_ps / 0.6 / 1000


def deck(point, chosen, half_ns=None):
    """Return the deck of one corner point and family: one chain a configuration, the twin-driven ones on one
    input and each ramp-driven one on its own source."""
    half_ns = half_ns or half_period_ns(chosen)
    half = f"{point.vdd / 2:g}"
    out = [f"* characterise: {chosen[0].family}, {len(chosen)} stages at {point.process}, "
           f"{point.temp_c:g} C, {point.vdd:.2f} V",
           kit.corner_include(point.process),
           f".temp {point.temp_c:g}",
           f".param vdd = {point.vdd}",
           f".options klu {OPTIONS}",
           "",
           "vdd vdd 0 {vdd}",
           "vss vss 0 0"]
    if any(not c.ramp_ps for c in chosen):
        out.append(f"vin in 0 pulse(0 {{vdd}} 0.1n 50p 50p {half_ns - 0.05:g}n {2 * half_ns:g}n)")
    used = {c.load for c in chosen}
    loads = [*LOADS.items(), *((k, v) for k, v in EXTRA_LOADS.items() if k in used)]
    for name, size in [("shaper", SHAPER), *[(f"load_{k}", v) for k, v in loads]]:
        out += ["",
                f".subckt {name} in out vdd vss",
                _mos("xp", "p", "out", "in", "vdd", size["wp"], size["l"]),
                _mos("xn", "n", "out", "in", "vss", size["wn"], size["l"]),
                f".ends {name}"]
    for k, c in enumerate(chosen):
        out += ["", f"* {k}: {c.family} {c.name}", f".subckt st{k} in out vdd vss", *stage_lines(c), f".ends st{k}"]
        if c.ramp_ps:
            # An ideal ramp in place of the twin, in the twin's sense: an AND's input falls first
            edge = ramp_ns(c.ramp_ps)
            low, high = ("0", "{vdd}") if inverting(c.kind) else ("{vdd}", "0")
            out += [f"vr{k} a{k} 0 pulse({low} {high} 0.1n {edge:g}n {edge:g}n {half_ns - edge:g}n {2 * half_ns:g}n)"]
        else:
            out += [f"xs{k} in s{k} vdd vss shaper",
                    f"xa{k} s{k} a{k} vdd vss st{k}"]
        out += [f"vm{k} a{k} d{k} 0",
                f"xd{k} d{k} y{k} vdd vss st{k}",
                f"vl{k} y{k} l{k} 0",
                f"xb{k} l{k} z{k} vdd vss load_{c.load}",
                f"xc{k} z{k} w{k} vdd vss load_small"]
        if c.slow:
            out += [f"vw{k} d{k} dw{k} 0",
                    f"xw{k} dw{k} ew{k} vdd vss load_{SLOW_INPUT}",
                    f"xv{k} ew{k} fw{k} vdd vss load_small"]

    # Measure the second cycle, because an off branch's floating node holds its charge from the first
    t1, t2, t3 = (f"{half_ns * n:g}n" for n in (2, 3, 4))
    low, high = f"{0.2 * point.vdd:g}", f"{0.8 * point.vdd:g}"
    out += ["", ".control", f"tran {STEP_PS}p {4 * half_ns + 0.1:g}n 0 {STEP_PS}p"]
    for k, c in enumerate(chosen):
        # An inverting stage's output rises on its input's fall, an AND's on its rise
        rise_from, fall_from = ("fall", "rise") if inverting(c.kind) else ("rise", "fall")
        # The output rises in the second window and falls in the first; so does an AND's input
        rise_in, fall_in = (t1, t2) if inverting(c.kind) else (t2, t1)
        out += [f"meas tran tr{k} trig v(d{k}) val={half} {rise_from}=2 targ v(y{k}) val={half} rise=2",
                f"meas tran tf{k} trig v(d{k}) val={half} {fall_from}=2 targ v(y{k}) val={half} fall=2",
                # Time each transition in its own window, because the next stage's edge can kick a net back
                # across 80 % just after its own edge
                f"meas tran ir{k} trig v(d{k}) val={low} td={rise_in} rise=1 targ v(d{k}) val={high} td={rise_in} rise=1",
                f"meas tran if{k} trig v(d{k}) val={high} td={fall_in} fall=1 targ v(d{k}) val={low} td={fall_in} fall=1",
                f"meas tran or{k} trig v(y{k}) val={low} td={t2} rise=1 targ v(y{k}) val={high} td={t2} rise=1",
                f"meas tran of{k} trig v(y{k}) val={high} td={t1} fall=1 targ v(y{k}) val={low} td={t1} fall=1",
                f"meas tran qa{k} integ i(vm{k}) from={t1} to={t2}",
                f"meas tran qb{k} integ i(vm{k}) from={t2} to={t3}",
                f"meas tran la{k} integ i(vl{k}) from={t1} to={t2}",
                f"meas tran lb{k} integ i(vl{k}) from={t2} to={t3}",
                f"meas tran ya{k} find v(y{k}) at={t2}",
                f"meas tran yb{k} find v(y{k}) at={t3}"]
        if c.slow:
            out += [f"meas tran wa{k} integ i(vw{k}) from={t1} to={t2}",
                    f"meas tran wb{k} integ i(vw{k}) from={t2} to={t3}"]
    out += ['echo "characterise: done"', ".endc", ".end"]
    return "\n".join(out) + "\n"


MEASURE = re.compile(r"^(tr|tf|ir|if|or|of|qa|qb|la|lb|ya|yb|wa|wb)(\d+)\s*=\s*(\S+)", re.M)
NAMES = ("tr", "tf", "ir", "if", "or", "of", "qa", "qb", "la", "lb", "ya", "yb")
SETTLED = 0.05


def parse(log, point, chosen):
    """Read one deck's log into table rows; fail on a missing, failed, unsettled or unread measurement."""
    if "characterise: done" not in log:
        raise CharError(f"{point.name}: the run did not finish")
    found = {}
    for m in MEASURE.finditer(log):
        try:
            found[(m.group(1), int(m.group(2)))] = float(m.group(3))
        except ValueError as err:
            raise CharError(f"{point.name}: unread figure {m.group(0)!r}") from err
    rows = []
    for k, c in enumerate(chosen):
        where = f"{point.name}: stage {k} ({c.family} {c.name})"
        try:
            tr, tf, ir, if_, or_, of, qa, qb, la, lb, ya, yb = (found[(name, k)] for name in NAMES)
        except KeyError as err:
            raise CharError(f"{where} has no figure {err.args[0][0]}") from err

        # Settled edges only: the output falls in the first window and rises in the second
        if ya > SETTLED * point.vdd or yb < (1 - SETTLED) * point.vdd:
            raise Unsettled(f"{where} has not settled at a window's end ({ya:.3f} V, {yb:.3f} V)")

        # The twin inverts for every kind but the AND, so the input rises in the first window
        q_rise, q_fall = (qa, -qb) if inverting(c.kind) else (qb, -qa)
        figures = [tr * 1e12, tf * 1e12, q_rise / point.vdd * 1e15, q_fall / point.vdd * 1e15,
                   lb / point.vdd * 1e15, -la / point.vdd * 1e15]
        tin_rise, tin_fall = (if_ * 1e12, ir * 1e12) if inverting(c.kind) else (ir * 1e12, if_ * 1e12)
        if not (all(0 < x < 5000 for x in figures[2:])
                and _delay_ok(figures[0], tin_rise) and _delay_ok(figures[1], tin_fall)):
            raise CharError(f"{where} measured {', '.join(f'{x:.4g}' for x in figures)} "
                            f"behind input transitions {tin_rise:.4g}, {tin_fall:.4g}")

        # Charge of the slow variant's input load, on the input's edges
        wires = [0.0, 0.0]
        if c.slow:
            try:
                wa, wb = found[("wa", k)], found[("wb", k)]
            except KeyError as err:
                raise CharError(f"{where} has no figure {err.args[0][0]}") from err
            w_rise, w_fall = (wa, -wb) if inverting(c.kind) else (wb, -wa)
            wires = [w_rise / point.vdd * 1e15, w_fall / point.vdd * 1e15]
            if not all(0 < x < 5000 for x in wires):
                raise CharError(f"{where} measured input loads {wires[0]:.4g}, {wires[1]:.4g}")

            # The input's ammeter carries the input load's charge too
            figures[2] -= wires[0]
            figures[3] -= wires[1]
            if not all(x > 0 for x in figures[2:4]):
                raise CharError(f"{where} measured input capacitance {figures[2]:.4g}, {figures[3]:.4g}")
        figures += wires

        # Transitions from 20 to 80 %: the input edge that makes the output rise, then fall, and the output's
        transitions = [tin_rise, tin_fall, or_ * 1e12, of * 1e12]
        if not all(0 < x < 5000 for x in transitions):
            raise CharError(f"{where} measured transitions {', '.join(f'{x:.4g}' for x in transitions)}")
        rows.append([point.process, f"{point.temp_c:g}", f"{point.vdd:.2f}", c.family, c.name, c.kind,
                     int(c.held_back), c.parts_text(), c.load, *(f"{x:.4f}" for x in figures), c.drive,
                     *(f"{x:.4f}" for x in transitions)])
    return rows


def _delay_ok(delay_ps, tin_ps):
    """A stage behind a slow edge may cross half supply before its input, but not before the input starts to move."""
    return -ramp_ns(tin_ps) * 1000 / 2 < delay_ps < 5000


def families(chosen):
    """Group configurations by family, in order."""
    out = {}
    for c in chosen:
        out.setdefault(c.family, []).append(c)
    return out


def decks(chosen):
    """Group configurations into decks: a family, split by reference or drive, in runs of DECK_STAGES."""
    groups = {}
    for c in chosen:
        groups.setdefault((c.family, c.group), []).append(c)
    out = {}
    for (family, group), members in groups.items():
        for k in range(0, len(members), DECK_STAGES):
            out[(family, group, k // DECK_STAGES)] = members[k:k + DECK_STAGES]
    return out


def deck_key(point, chosen):
    """Name a deck's kept rows: its point, family and group, and a digest of its text."""
    digest = hashlib.sha1(deck(point, chosen).encode()).hexdigest()[:12]
    return f"{point.process}_{point.temp_c:g}_{point.vdd:.2f}_{chosen[0].family}_{chosen[0].group or 'twin'}_{digest}"


def reuse(tables, cache, pts, groups):
    """Keep the rows of every deck whose stages a table already holds at its point; return the count of decks.

    A deck's rows are kept under its key, whose digest covers the deck's whole text, so a deck changed
    since the table was written runs again.
    """
    kept = 0
    Path(cache).mkdir(parents=True, exist_ok=True)
    for process in sorted({p.process for p in pts}):
        path = table_path(process, tables)
        if not path.exists():
            continue
        with path.open() as handle:
            lines = [line for line in handle if not line.startswith("#")]
        by = {}
        for r in csv.reader(lines[1:]):
            by[(r[0], float(r[1]), float(r[2]), r[4], r[3])] = r
        for point in (p for p in pts if p.process == process):
            for chosen in groups.values():
                rows = [by.get((point.process, point.temp_c, point.vdd, c.name, c.family)) for c in chosen]
                if all(rows):
                    with (Path(cache) / f"{deck_key(point, chosen)}.csv").open("w") as handle:
                        csv.writer(handle, lineterminator="\n").writerows(rows)
                    kept += 1
    return kept


def simulate(folder, point, chosen, cache=None):
    """Run one deck in a worker's folder through spicelib and return its rows.

    A deck whose slowest stage has not settled runs again at twice the half period, at most RETRIES times.
    Rows are kept in the cache folder under the deck's name, so that a run started again skips them.
    """
    key = deck_key(point, chosen)
    if cache and (Path(cache) / f"{key}.csv").exists():
        with (Path(cache) / f"{key}.csv").open() as handle:
            rows = [row for row in csv.reader(handle)]
        # Keep the measured figures; take the labels from the configurations as they are now
        if [r[4] for r in rows] != [c.name for c in chosen]:
            raise CharError(f"{key}: the kept rows are not the deck's stages")
        for r, c in zip(rows, chosen):
            r[6] = str(int(c.held_back))
        return rows
    half_ns = half_period_ns(chosen)
    for attempt in range(RETRIES + 1):
        try:
            rows = _simulate(folder, point, chosen, half_ns)
            break
        except Unsettled:
            if attempt == RETRIES:
                raise
            half_ns *= 2
    if cache:
        Path(cache).mkdir(parents=True, exist_ok=True)
        with (Path(cache) / f"{key}.csv").open("w") as handle:
            csv.writer(handle, lineterminator="\n").writerows(rows)
    return rows


def _simulate(folder, point, chosen, half_ns):
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    from monodel import spice

    NGspiceSimulator.set_compatibility_mode(None)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    netlist = folder / "run.sp"
    netlist.write_text(deck(point, chosen, half_ns))
    for old in (folder / "run.log", folder / "run.raw"):
        old.unlink(missing_ok=True)
    status = NGspiceSimulator.run(netlist, cwd=folder, exe_log=True, timeout=None)
    log_path = folder / "run.log"
    log = log_path.read_text() if log_path.exists() else ""
    if status != 0:
        raise CharError(f"{point.name} {chosen[0].family}: ngspice exited with {status} (see {folder})")
    lines = [log[m.start():].splitlines()[0] for m in spice.ERROR.finditer(log)]
    if lines:
        # An edge that never came within the run is a stage too slow for the half period
        error = Unsettled if all("out of interval" in e for e in lines) else CharError
        raise error(f"{point.name} {chosen[0].family}: ngspice printed {lines[0]!r}")
    (folder / "run.raw").unlink(missing_ok=True)
    rows = parse(log, point, chosen)

    # Keep each deck's analysis time beside the workers' folders, for the cost of each family
    seconds = spice.TIME.search(log)
    with (folder.parent / "seconds.csv").open("a") as handle:
        handle.write(f"{point.name},{chosen[0].family},{chosen[0].group or 'twin'},{len(chosen)},{half_ns:g},"
                     f"{seconds.group(1) if seconds else ''}\n")
    return rows


def header(points_done):
    """Return the comment lines that open a table."""
    return [f"# Characterised stages, written by `{GENERATOR}` (monodel/char.py); do not edit.",
            f"# Corner points: {points_done}. Delays in ps from half supply to half supply, input and load",
            "# capacitance in fF as the charge drawn on each edge over the supply. Drive twin: the stage's twin",
            f"# drives it; ramp: an ideal ramp of the 20 to 80 % time in the name ({', '.join(map(str, RAMPS_PS))} ps,",
            f"# and {' and '.join(map(str, XHEAVY_RAMPS_PS))} ps at the {XHEAVY} load).",
            "# Transitions in ps from 20 to 80 % of the supply: tin_rise_ps is the input edge that makes the output",
            "# rise, tin_fall_ps the one that makes it fall. Declared ranges: "
            + ", ".join(f"{k} {lo:g} to {hi:g}" for k, (lo, hi) in RANGES.items()) + f", loads {', '.join(ALL_LOADS)}."]


def write_table(path, rows, processes):
    """Write one process's rows with the generator header."""
    text = io.StringIO()
    for line in header(processes):
        text.write(line + "\n")
    w = csv.writer(text, lineterminator="\n")
    w.writerow(COLUMNS)
    w.writerows(rows)
    Path(path).write_text(text.getvalue())


def typed(record):
    """Return one row of fields as a dict with numbers and parts; fail on a short row or a bad figure."""
    if len(record) != len(COLUMNS):
        raise CharError(f"{len(record)} fields, not {len(COLUMNS)}")
    row = dict(zip(COLUMNS, record))
    try:
        row["temp_c"] = float(row["temp_c"])
        row["vdd"] = float(row["vdd"])
        row["held_back"] = bool(int(row["held_back"]))
        if row["drive"] not in DRIVES:
            raise ValueError(f"drive {row['drive']!r}")
        for name in TRANSITIONS:
            row[name] = float(row[name])
            if not 0 < row[name] < 5000:
                raise ValueError(f"{name} = {row[name]}")
        for name, tin in zip(FIGURES, ("tin_rise_ps", "tin_fall_ps", None, None, None, None)):
            row[name] = float(row[name])
            if not (_delay_ok(row[name], row[tin]) if tin else 0 < row[name] < 5000):
                raise ValueError(f"{name} = {row[name]}")
        for name in WIRE_FIGURES:
            row[name] = float(row[name])
            if not 0 <= row[name] < 5000:
                raise ValueError(f"{name} = {row[name]}")
    except ValueError as err:
        raise CharError(str(err)) from err
    row["parts"] = parse_parts(row["parts"])
    outside(row)
    return row


def outside(row):
    """Fail on a row whose stage lies outside the declared ranges, naming the axis."""
    where = f"{row['family']} {row['config']}"
    if row["load"] not in ALL_LOADS:
        raise CharError(f"{where}: load {row['load']!r} is not one of {', '.join(ALL_LOADS)}")
    axes = [("width_um", p[w]) for p in row["parts"] for w in ("wp", "wn")]
    axes += [("length_um", p[l]) for p in row["parts"] for l in ("l", "lsw") if l in p]
    axes += [("tin_ps", row[name]) for name in ("tin_rise_ps", "tin_fall_ps")]
    for axis, value in axes:
        lo, hi = RANGES[axis]
        if not lo <= value <= hi:
            raise CharError(f"{where}: {axis} {value:g} lies outside {lo:g} to {hi:g}")


def read_table(path):
    """Read a table back as dicts with numbers; fail on a missing file, column or figure."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise CharError(f"{path}: {err.strerror}") from err
    body = [line for line in lines if not line.startswith("#")]
    if not body or tuple(body[0].split(",")) != COLUMNS:
        raise CharError(f"{path}: the header row is not {','.join(COLUMNS)}")
    rows = []
    for n, record in enumerate(csv.reader(body[1:]), start=2):
        try:
            rows.append(typed(record))
        except CharError as err:
            raise CharError(f"{path}: row {n}: {err}") from err
    if not rows:
        raise CharError(f"{path}: no rows")
    return rows


def table_path(process, folder=DATA):
    return Path(folder) / f"{kit.CORNER_SECTIONS[process]}.csv"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="monodel characterise", description="Characterise unit branches and gates")
    parser.add_argument("--process", default=",".join(kit.CORNER_SECTIONS), help="process corners, comma separated")
    parser.add_argument("--temp", default=",".join(f"{t:g}" for t in kit.CHARACTERISED_TEMPS_C),
                        help="temperatures in C, comma separated")
    parser.add_argument("--vdd", default=",".join(f"{v:g}" for v in kit.CHARACTERISED_SUPPLIES),
                        help="supplies in V, comma separated")
    parser.add_argument("--grid-only", action="store_true", help="leave out the extra points at 0 and 60 C")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="ngspice runs side by side")
    parser.add_argument("--out", default=str(DATA), help="folder of the tables")
    parser.add_argument("--run", default="build/char", help="folder of the workers' run folders")
    parser.add_argument("--reuse", default=None, metavar="FOLDER",
                        help="keep the rows of every deck that the tables in FOLDER already hold, unchanged")
    args = parser.parse_args(argv)

    processes = args.process.split(",")
    try:
        temps = [float(t) for t in args.temp.split(",")]
        supplies = [float(v) for v in args.vdd.split(",")]
    except ValueError as err:
        print(f"characterise: {err}", file=sys.stderr)
        return 2
    unknown = [p for p in processes if p not in kit.CORNER_SECTIONS]
    if unknown:
        print(f"characterise: unknown process {', '.join(unknown)}", file=sys.stderr)
        return 2
    chosen = configs()
    groups = decks(chosen)
    extra = () if args.grid_only else kit.CHARACTERISED_EXTRA
    jobs = [(point, key) for point in points(processes, temps, supplies, extra) for key in groups]
    print(f"characterise: {len(chosen)} stages in {len(families(chosen))} families at {len(jobs) // len(groups)} "
          "corner points, "
          f"{len(jobs)} runs on {args.workers} workers")

    # One run folder a worker; a worker takes the next job when it is free
    run = Path(args.run).resolve()
    if args.reuse:
        kept = reuse(args.reuse, run / "done", points(processes, temps, supplies, extra), groups)
        print(f"characterise: kept the rows of {kept} runs from the tables in {args.reuse}")
    free = list(range(args.workers))
    lock = threading.Lock()
    results, done = {}, [0]
    start = time.time()

    def work(job):
        point, key = job
        with lock:
            worker = free.pop()
        try:
            rows = simulate(run / f"worker{worker}", point, groups[key], cache=run / "done")
        except CharError as err:
            # Go on with the other decks, so that one run names every failure
            rows = err
        finally:
            with lock:
                free.append(worker)
                done[0] += 1
                if done[0] % 25 == 0 or done[0] == len(jobs):
                    print(f"characterise: {done[0]} of {len(jobs)} runs done")
        return rows

    cpu_before = _children_cpu()
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        for job, rows in zip(jobs, pool.map(work, jobs)):
            results[(job[0].name, job[1])] = rows
    cpu_minutes = (_children_cpu() - cpu_before) / 60
    print(f"characterise: cpu_minutes = {cpu_minutes:.1f}, wall_minutes = {(time.time() - start) / 60:.1f}")
    failed = [r for r in results.values() if isinstance(r, CharError)]
    for err in failed:
        print(f"characterise: failed: {err}", file=sys.stderr)
    if failed:
        return 1

    # Read every row back as the tables' reader will, before any table is written
    try:
        for rows in results.values():
            for r in rows:
                typed(r)
    except CharError as err:
        print(f"characterise: failed: {err}", file=sys.stderr)
        return 1

    # One table a process, rows in point and family order
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for process in processes:
        here = points([process], temps, supplies, extra)
        rows = [r for point in here for key in groups for r in results[(point.name, key)]]
        where = ", ".join(p.name for p in here)
        write_table(table_path(process, out), rows, where)
        print(f"characterise: wrote {table_path(process, out)} ({len(rows)} rows)")
    return 0


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
