"""Synthetic characterisation rows from a known model, for the fit's tests."""

from monodel import char
from monodel.model import delay, fit

LOAD_FF = {"small": 1.26, "large": 5.04, "heavy": 20.2}
WIRE_FF = 20.2
VDD = 1.2
FAMILIES = ("inverter_0.13", "inverter_0.45", "branch_0.13_1_switch_rail")


def known():
    """Return a model point with known coefficients for two inverter families and one branch family."""
    def inverter(i_rise, i_fall, cp, cn, t0, k, gp, gn):
        cin = {e: {"gp": gp, "gn": gn} for e in delay.EDGES}
        return {"kind": "inverter", "cin": cin,
                "rise": {"i": i_rise, "cp": cp, "cn": cn, "t0": t0, "k": k, "m": 0.3},
                "fall": {"i": i_fall, "cp": cp, "cn": cn, "t0": t0 + 2.0, "k": k + 0.1, "m": 0.2}}

    families = {
        "inverter_0.13": inverter(250.0, 480.0, 1.4, 1.6, 3.0, 0.8, 1.25, 1.7),
        "inverter_0.45": inverter(65.0, 215.0, 3.0, 2.5, 10.0, 0.6, 4.2, 4.6),
    }
    branch = {"kind": "branch",
              "cin": {e: {"gon_p": 1.3, "gon_n": 1.8, "goff_p": 1.2, "goff_n": 1.6} for e in delay.EDGES}}
    for edge, i in (("rise", 40.0), ("fall", 100.0)):
        branch[edge] = {"i": i, "con_p": 2.0, "con_n": 1.5, "coff_p": 1.0, "coff_n": 3.0,
                        "t0": families["inverter_0.13"][edge]["t0"], "k": families["inverter_0.13"][edge]["k"],
                        "m": families["inverter_0.13"][edge]["m"]}
    families["branch_0.13_1_switch_rail"] = branch
    return {"process": "tt", "temp_c": 27.0, "vdd": VDD, "families": families}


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
        r["t_rise_ps"], r["t_fall_ps"] = fit.predicted_delays(model, r)
        out.append(r)
    return out
