"""Predicted period of a ring at every code, from the per-branch delay model, its transitions solved round the loop."""

from monodel.model import delay


def fixed_part(cell):
    return {"role": "fixed", "wp": cell.fixed["wp"], "wn": cell.fixed["wn"], "l": cell.fixed["l"]}


def cell_parts(cell, code):
    """Return the parts of a delay cell at a code: the fixed inverter and each branch on or off."""
    parts = [fixed_part(cell)]
    for b in cell.branches:
        parts.append({"role": "branch", "wp": b.wp, "wn": b.wn, "l": b.l, "lsw": b.lsw, "order": cell.order,
                      "fingers": b.fingers, "state": "on" if code >> b.bit & 1 else "off"})
    return parts


def gate_part(gate):
    return {"role": "gate", "wp": gate.wp, "wn": gate.wn, "l": gate.l}


def conv_stages(d, c, f):
    """Return the loop of the conventional ring at code (c, f) as (net out, parts, kind, extra loads)."""
    buffer = ([{"role": "fixed", "wp": d.buffer[0].wp, "wn": d.buffer[0].wn, "l": d.buffer[0].l}], "inverter")
    return [
        ("s1", cell_parts(d.coarse, c), "dsc", []),
        ("s2", cell_parts(d.coarse, c), "dsc", []),
        ("s3", cell_parts(d.fine, f), "dsc", []),
        ("s0", [gate_part(d.and2)], "and2", [buffer]),
    ]


# Transitions round a loop settle to this change in ps, within this many passes
SETTLE_PS = 1e-3
PASSES = 200


def loop_edges(model, stages, wire, check=True):
    """Return every edge of a loop of stages, each driving the next stage's input and its wiring.

    A stage's edge sees the output transition of the edge before it that makes it, and hands on its own;
    the transitions are solved round the loop to a fixed point. With check, a stage edge outside what was
    characterised fails, naming the stage, the axis and the range. Each edge is a dict of net, edge, load,
    tin, delay, tout and own, in loop order.
    """
    n = len(stages)
    terms, loads = [], []
    for k, (net, parts, kind, extra) in enumerate(stages):
        _, next_parts, next_kind, _ = stages[(k + 1) % n]
        loads.append({})
        terms.append({})
        for edge in delay.EDGES:
            load = delay.stage_input(model, next_parts, next_kind, edge) + wire.get(net, 0.0)
            load += sum(delay.stage_input(model, p, kind_x, edge) for p, kind_x in extra)
            loads[k][edge] = load
            terms[k][edge] = delay.stage_terms(model, parts, kind, edge)
    vdd = model["vdd"]
    tout = [{e: delay.own_ps(terms[k][e]["c_self"] + loads[k][e], terms[k][e]["i"], vdd) for e in delay.EDGES}
            for k in range(n)]
    for _ in range(PASSES):
        change = 0.0
        for k, (_, _, kind, _) in enumerate(stages):
            for edge in delay.EDGES:
                tin = tout[k - 1][delay.input_edge(kind, edge)]
                _, t, _ = delay.edge_figures(terms[k][edge], loads[k][edge], tin, vdd)
                change = max(change, abs(t - tout[k][edge]))
                tout[k][edge] = t
        if change < SETTLE_PS:
            break
    else:
        raise delay.ModelError(f"the loop's transitions did not settle within {PASSES} passes")
    out = []
    for k, (net, parts, kind, _) in enumerate(stages):
        for edge in delay.EDGES:
            tin = tout[k - 1][delay.input_edge(kind, edge)]
            if check:
                delay.check(model, parts, kind, edge, loads[k][edge], tin, net)
            d, t, own = delay.edge_figures(terms[k][edge], loads[k][edge], tin, vdd)
            out.append({"net": net, "edge": edge, "load": loads[k][edge], "tin": tin, "delay": d, "tout": t,
                        "own": own, **terms[k][edge]})
    return out


def loop_period(model, stages, wire, check=True):
    """Return the period in ps of a loop of stages: the sum of its stages' rise and fall delays."""
    return sum(e["delay"] for e in loop_edges(model, stages, wire, check))


def period_ps(model, d, c, f, wire, check=True):
    """Return the predicted period of dco_conv at code (c, f)."""
    return loop_period(model, conv_stages(d, c, f), wire, check)


def table(model, d, wire, check=True):
    """Return {(c, f): period in ps} for every code of a conventional ring."""
    return {(c, f): period_ps(model, d, c, f, wire, check) for c in range(1 << d.nc) for f in range(1 << d.nf)}


def reversals(periods, resolution_ps=0.0):
    """Return the steps of a table of single-bit codes, in weight order, that turn against its overall sense.

    periods lists the period of each code by growing weight. The overall sense is that of the last
    against the first; a step the other way by more than the resolution is a reversal, as (index, step).
    """
    if len(periods) < 3:
        raise delay.ModelError(f"a table of {len(periods)} codes has no inner step to judge")
    sense = 1 if periods[-1] > periods[0] else -1
    out = []
    for k in range(1, len(periods)):
        step = periods[k] - periods[k - 1]
        if step * sense < -resolution_ps:
            out.append((k, step))
    return out
