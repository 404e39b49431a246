"""Per-branch delay model: a stage's delay as charge over current."""

import math

EDGES = ("rise", "fall")


class ModelError(ValueError):
    """A model or stage that can't be evaluated."""


def delay_ps(t0_ps, c_ff, i_ua, vdd):
    """Return t0 plus the time to swing c by half the supply at current i (fF * V / uA is 1000 ps)."""
    if i_ua <= 0:
        raise ModelError(f"a stage with no drive current ({i_ua} uA)")
    return t0_ps + 1000.0 * c_ff * (vdd / 2) / i_ua


def drive_width(part, edge):
    """Return the width that pulls an output edge: the PMOS side for a rise, the NMOS side for a fall."""
    return part["wp"] if edge == "rise" else part["wn"]


def part_terms(family, part, edge):
    """Return (self capacitance fF, drive current uA) of one part for an output edge."""
    p = family[edge]
    wp, wn = part["wp"], part["wn"]
    if part["role"] == "branch":
        if part["state"] == "on":
            return p["con_p"] * wp + p["con_n"] * wn, p["i"] * drive_width(part, edge)
        return p["coff_p"] * wp + p["coff_n"] * wn, 0.0
    return p["cp"] * wp + p["cn"] * wn, p["i"] * drive_width(part, edge)


def part_input(family, part, edge):
    """Return the input capacitance in fF of one part for an input edge."""
    g = family["cin"][edge]
    wp, wn = part["wp"], part["wn"]
    if part["role"] == "branch":
        key = "on" if part["state"] == "on" else "off"
        return g[f"g{key}_p"] * wp + g[f"g{key}_n"] * wn
    return g["gp"] * wp + g["gn"] * wn


def family_of(model, part, kind):
    """Return the fitted family of a part at one corner point, or fail naming it."""
    name = family_name(part, kind)
    try:
        return model["families"][name]
    except KeyError as err:
        raise ModelError(f"no characterised family {name}") from err


def family_name(part, kind):
    """Name the family that characterises a part (see monodel.char)."""
    if part["role"] == "branch":
        return f"branch_{part['l']:g}_{part['lsw']:g}_{part['order']}"
    if part["role"] == "gate":
        return f"{kind}_{part['l']:g}"
    return f"inverter_{part['l']:g}"


def input_edge(kind, edge):
    """Return the input edge that makes an output edge: the other one for an inverting stage."""
    if kind == "and2":
        return edge
    return "fall" if edge == "rise" else "rise"


def other(edge):
    return "fall" if edge == "rise" else "rise"


def stage_terms(model, parts, kind, edge):
    """Return (t0, slew coefficient, self capacitance, drive current) of a stage for an output edge.

    t0 and the slew coefficient are the averages of the conducting parts' own, weighted by their
    current. The slew coefficient grows with the log of the opposing current over the driving one,
    because a stage whose other side is stronger switches later on the input's ramp.
    """
    c_total, i_total, i_against, t0, k, m = 0.0, 0.0, 0.0, 0.0, 0.0, 0.0
    for part in parts:
        family = family_of(model, part, kind)
        c, i = part_terms(family, part, edge)
        i_against += part_terms(family, part, other(edge))[1]
        c_total += c
        i_total += i
        t0 += i * family[edge]["t0"]
        k += i * family[edge]["k"]
        m += i * family[edge].get("m", 0.0)
    if i_total <= 0 or i_against <= 0:
        raise ModelError(f"a {kind} stage with no drive current")
    slew = (k + m * math.log(i_against / i_total)) / i_total
    return t0 / i_total, slew, c_total, i_total


def swing_ps(model, parts, kind, edge, c_ext_ff):
    """Return the charge-over-current time in ps of a stage's output edge into an external load."""
    _, _, c, i = stage_terms(model, parts, kind, edge)
    return delay_ps(0.0, c + c_ext_ff, i, model["vdd"])


def stage_delay(model, parts, kind, edge, c_ext_ff, swing_in_ps):
    """Return a stage's delay in ps: t0, its own swing, and the slew term on the swing that drives it."""
    t0, slew, c, i = stage_terms(model, parts, kind, edge)
    own = delay_ps(0.0, c + c_ext_ff, i, model["vdd"])
    return t0 + own + slew * swing_in_ps * own / (swing_in_ps + own)


def stage_input(model, parts, kind, edge):
    """Return the input capacitance in fF that a stage presents for an input edge."""
    return sum(part_input(family_of(model, part, kind), part, edge) for part in parts)
