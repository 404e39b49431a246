"""Per-branch delay model: a stage's delay and output transition from charge over current and its input edge."""

import math

EDGES = ("rise", "fall")
# A stage's coefficients for one output edge, each the current-weighted mean of its conducting parts'
COEFFICIENTS = ("t0", "b", "k", "m", "a", "c", "p", "q")
# Axes a stage is checked on against what characterised its families
AXES = ("width_um", "tin_ps", "load_ff_per_um", "pn_ratio", "branch_drive")


class ModelError(ValueError):
    """A model or stage that can't be evaluated."""


def own_ps(c_ff, i_ua, vdd):
    """Return the time to swing c by half the supply at current i (fF * V / uA is 1000 ps)."""
    if i_ua <= 0:
        raise ModelError(f"a stage with no drive current ({i_ua} uA)")
    return 1000.0 * c_ff * (vdd / 2) / i_ua


def edge_figures(terms, c_ext_ff, tin_ps, vdd):
    """Return (delay, output transition, own time) in ps of one output edge behind an input edge of tin_ps.

    own is the charge-over-current time into the stage's own and external load. The delay grows with the
    input's transition without bound: sqrt(own^2 + b own tin) holds the time the stage takes once its
    input has crossed (own for a step, growing as sqrt(own tin) on a slow ramp, where the drive rises
    with the input), and (k + m ln r) tin the shift of the switching threshold from half the supply,
    which moves with the ratio r of opposing to driving current. The output transition (20 to 80 %) has
    the same two terms with its own coefficients a, c, p and q.
    """
    if terms["c_self"] + c_ext_ff <= 0:
        raise ModelError(f"a stage with a load of {terms['c_self'] + c_ext_ff:.3f} fF")
    own = own_ps(terms["c_self"] + c_ext_ff, terms["i"], vdd)
    x = terms["ln_ratio"]
    delay = terms["t0"] + math.sqrt(own * own + terms["b"] * own * tin_ps) + (terms["k"] + terms["m"] * x) * tin_ps
    tout = math.sqrt((terms["a"] * own) ** 2 + terms["c"] * own * tin_ps) + (terms["p"] + terms["q"] * x) * tin_ps
    if tout <= 0:
        raise ModelError(f"an output transition of {tout:.1f} ps behind an input of {tin_ps:.1f} ps")
    return delay, tout, own


def drive_width(part, edge):
    """Return the width that pulls an output edge: the PMOS side for a rise, the NMOS side for a fall."""
    return part["wp"] if edge == "rise" else part["wn"]


def conducts(part):
    return part["role"] != "branch" or part["state"] == "on"


def branch_current(p, part, edge):
    """Return an on-branch's drive in uA: i per um of its width less e on each finger's edge.

    A part's drive_rise or drive_fall scales that edge's drive (a mismatch sample of the sizer).
    """
    return p["i"] * (drive_width(part, edge) - part.get("fingers", 1) * p.get("e", 0.0)) * part.get(f"drive_{edge}", 1.0)


def part_terms(family, part, edge):
    """Return (self capacitance fF, drive current uA) of one part for an output edge."""
    p = family[edge]
    wp, wn = part["wp"], part["wn"]
    if part["role"] == "branch":
        if part["state"] == "on":
            return p["con_p"] * wp + p["con_n"] * wn, branch_current(p, part, edge)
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
    """Return the fitted family of a part at one corner point, or fail naming it and the length axis."""
    name = family_name(part, kind)
    try:
        return model["families"][name]
    except KeyError as err:
        lengths = sorted({n for n in model["families"] if n.startswith(name.rsplit("_", 1)[0].split("_")[0])})
        raise ModelError(f"no characterised family {name}: its length is outside what was characterised "
                         f"({', '.join(lengths) or 'none of its kind'})") from err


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
    """Return a stage's terms for an output edge: self capacitance, drive current, log current ratio, coefficients.

    The coefficients are the means of the conducting parts' own, weighted by their current; a branch
    takes those of the inverter of its input device's length (see monodel.model.fit).
    """
    out = {"c_self": 0.0, "i": 0.0, **{name: 0.0 for name in COEFFICIENTS}}
    i_against = 0.0
    for part in parts:
        family = family_of(model, part, kind)
        c, i = part_terms(family, part, edge)
        i_against += part_terms(family, part, other(edge))[1]
        out["c_self"] += c
        out["i"] += i
        for name in COEFFICIENTS:
            out[name] += i * family[edge].get(name, 0.0)
    if out["i"] <= 0 or i_against <= 0:
        raise ModelError(f"a {kind} stage with no drive current")
    for name in COEFFICIENTS:
        out[name] /= out["i"]
    out["ln_ratio"] = math.log(i_against / out["i"])
    return out


def stage_edge(model, parts, kind, edge, c_ext_ff, tin_ps):
    """Return (delay, output transition) in ps of a stage's output edge into a load, behind an input edge."""
    delay, tout, _ = edge_figures(stage_terms(model, parts, kind, edge), c_ext_ff, tin_ps, model["vdd"])
    return delay, tout


def stage_input(model, parts, kind, edge):
    """Return the input capacitance in fF that a stage presents for an input edge."""
    return sum(part_input(family_of(model, part, kind), part, edge) for part in parts)


def stage_axes(parts, edge, c_ext_ff, tin_ps):
    """Return a stage edge's values on each axis that a family's range bounds (see ranges)."""
    on = [p for p in parts if conducts(p)]
    wp, wn = sum(p["wp"] for p in on), sum(p["wn"] for p in on)
    fixed = sum(drive_width(p, edge) for p in on if p["role"] != "branch")
    branch = sum(drive_width(p, edge) for p in on if p["role"] == "branch")
    # The load per um of driving width: own = C / I is the same for a stage and one of twice its width
    return {"tin_ps": tin_ps, "load_ff_per_um": c_ext_ff / (fixed + branch),
            "pn_ratio": wp / wn if wn > 0 else math.inf, "branch_drive": branch / fixed if fixed > 0 else math.inf}


def ranges(rows):
    """Return a family's characterised range on each axis from its rows, per output edge where it differs.

    width_um is each width of the family's own parts (the branches of a branch family, else every part);
    tin_ps, load_ff_per_um, pn_ratio and branch_drive are the stages' own values on each edge.
    """
    own_role = "branch" if any(p["role"] == "branch" for r in rows for p in r["parts"]) else None
    widths = [w for r in rows for p in r["parts"] if own_role in (None, p["role"]) for w in (p["wp"], p["wn"])]
    out = {"width_um": [min(widths), max(widths)]}
    for edge in EDGES:
        values = [stage_axes(r["parts"], edge, r[f"cload_{edge}_ff"], r[f"tin_{edge}_ps"]) for r in rows]
        out[edge] = {axis: [min(v[axis] for v in values), max(v[axis] for v in values)] for axis in AXES[1:]}
    return out


def check(model, parts, kind, edge, c_ext_ff, tin_ps, name):
    """Fail, naming the stage, the axis and the range, where a stage edge lies outside what was characterised.

    Each part's finger widths are checked against its own family's, whose stages are single fingers; the
    stage's input transition and load per um against every family of its parts. A stage with branches takes its P to N ratio and its branch to fixed
    drive from the branch families, whose rows hold a reference inverter with its branches.
    """
    values = stage_axes(parts, edge, c_ext_ff, tin_ps)
    branched = any(p["role"] == "branch" for p in parts)
    for part in parts:
        family_name_ = family_name(part, kind)
        family = family_of(model, part, kind)
        bounds = family.get("ranges")
        if bounds is None:
            raise ModelError(f"{name}: family {family_name_} holds no characterised ranges")
        low, high = bounds["width_um"]
        for side in ("wp", "wn"):
            finger = part[side] / part.get("fingers", 1)
            if not low <= finger <= high:
                raise ModelError(f"{name} {edge}: width_um {side} = {finger:g} lies outside {family_name_}'s "
                                 f"characterised {low:g} to {high:g}")
        for axis in AXES[1:]:
            if axis in ("pn_ratio", "branch_drive") and branched != (family["kind"] == "branch"):
                continue
            low, high = bounds[edge][axis]
            if not low * (1 - 1e-9) <= values[axis] <= high * (1 + 1e-9):
                raise ModelError(f"{name} {edge}: {axis} = {values[axis]:.4g} lies outside {family_name_}'s "
                                 f"characterised {low:.4g} to {high:.4g}")
