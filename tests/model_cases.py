"""Synthetic characterisation rows from a known model, for the fit's tests."""

from monodel import char
from monodel.model import delay, fit

LOAD_FF = {"small": 1.26, "large": 5.04, "heavy": 20.2, "xheavy": 80.8}
WIRE_FF = 20.2
VDD = 1.2
FAMILIES = ("inverter_0.13", "inverter_0.45", "branch_0.13_1_switch_rail")


def coefficients(t0, b, k, m, a, c, p, q):
    return {"t0": t0, "b": b, "k": k, "m": m, "a": a, "c": c, "p": p, "q": q}


def known():
    """Return a model point with known coefficients for two inverter families and one branch family."""
    def inverter(i_rise, i_fall, cp, cn, t0, k, gp, gn):
        cin = {e: {"gp": gp, "gn": gn} for e in delay.EDGES}
        return {"kind": "inverter", "cin": cin,
                "rise": {"i": i_rise, "cp": cp, "cn": cn, **coefficients(t0, 1.2, k, 0.05, 1.8, 0.9, 0.1, -0.05)},
                "fall": {"i": i_fall, "cp": cp, "cn": cn, **coefficients(t0 + 2.0, 1.5, k - 0.05, 0.04, 1.6, 0.7,
                                                                         0.12, -0.04)}}

    families = {
        "inverter_0.13": inverter(250.0, 480.0, 1.4, 1.6, 3.0, -0.08, 1.25, 1.7),
        "inverter_0.45": inverter(65.0, 215.0, 3.0, 2.5, 10.0, -0.02, 4.2, 4.6),
    }
    branch = {"kind": "branch",
              "cin": {e: {"gon_p": 1.3, "gon_n": 1.8, "goff_p": 1.2, "goff_n": 1.6} for e in delay.EDGES}}
    for edge, i, e in (("rise", 40.0, 0.02), ("fall", 100.0, -0.01)):
        branch[edge] = {"i": i, "e": e, "con_p": 2.0, "con_n": 1.5, "coff_p": 1.0, "coff_n": 3.0,
                        **coefficients(6.0, 2.0, -0.1, 0.06, 2.2, 1.1, 0.05, -0.03)}
    families["branch_0.13_1_switch_rail"] = branch
    return {"process": "tt", "temp_c": 27.0, "vdd": VDD, "families": families}


def tin_ps(config):
    """Return the input transition a synthetic row is measured behind: its ramp's, or a twin's of its size."""
    if config.ramp_ps:
        return float(config.ramp_ps)
    base = 15.0 + 4.0 * config.parts[0]["wp"]
    return 8 * base if config.slow else base


def rows(model=None, process="tt", temp_c=27.0, vdd=VDD, families=FAMILIES):
    """Return table rows, as monodel.char.read_table gives them, measured on a known model."""
    model = model or known()
    out = []
    for c in char.configs():
        if c.family not in families:
            continue
        r = {"process": process, "temp_c": temp_c, "vdd": vdd, "family": c.family, "config": c.name,
             "kind": c.kind, "held_back": c.held_back, "parts": [dict(p) for p in c.parts], "load": c.load,
             "drive": c.drive}
        for edge in delay.EDGES:
            r[f"cin_{edge}_ff"] = delay.stage_input(model, r["parts"], c.kind, edge)
            r[f"cload_{edge}_ff"] = LOAD_FF[c.load]
            r[f"cwire_{edge}_ff"] = WIRE_FF if c.slow else 0.0
            r[f"tin_{edge}_ps"] = tin_ps(c) * (1.1 if edge == "fall" else 1.0)
        r["t_rise_ps"], r["t_fall_ps"], r["tout_rise_ps"], r["tout_fall_ps"] = fit.predicted_edges(model, r)
        out.append(r)
    return out
