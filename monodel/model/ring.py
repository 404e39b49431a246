"""Predicted period of a ring at every code, from the per-branch delay model."""

from monodel.model import delay


def fixed_part(cell):
    return {"role": "fixed", "wp": cell.fixed["wp"], "wn": cell.fixed["wn"], "l": cell.fixed["l"]}


def cell_parts(cell, code):
    """Return the parts of a delay cell at a code: the fixed inverter and each branch on or off."""
    parts = [fixed_part(cell)]
    for b in cell.branches:
        parts.append({"role": "branch", "wp": b.wp, "wn": b.wn, "l": b.l, "lsw": b.lsw, "order": cell.order,
                      "state": "on" if code >> b.bit & 1 else "off"})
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


def loop_period(model, stages, wire):
    """Return the period in ps of a loop of stages, each driving the next stage's input and its wiring.

    A stage's delay takes the swing of the edge that drives it from the stage before.
    """
    n = len(stages)
    swing = []
    for k, (net, parts, kind, extra) in enumerate(stages):
        _, next_parts, next_kind, _ = stages[(k + 1) % n]
        by_edge = {}
        for edge in delay.EDGES:
            load = delay.stage_input(model, next_parts, next_kind, edge) + wire.get(net, 0.0)
            load += sum(delay.stage_input(model, p, kind_x, edge) for p, kind_x in extra)
            by_edge[edge] = (load, delay.swing_ps(model, parts, kind, edge, load))
        swing.append(by_edge)
    total = 0.0
    for k, (net, parts, kind, extra) in enumerate(stages):
        for edge in delay.EDGES:
            load, _ = swing[k][edge]
            _, swing_in = swing[k - 1][delay.input_edge(kind, edge)]
            total += delay.stage_delay(model, parts, kind, edge, load, swing_in)
    return total


def period_ps(model, d, c, f, wire):
    """Return the predicted period of dco_conv at code (c, f)."""
    return loop_period(model, conv_stages(d, c, f), wire)


def table(model, d, wire):
    """Return {(c, f): period in ps} for every code of a conventional ring."""
    return {(c, f): period_ps(model, d, c, f, wire) for c in range(1 << d.nc) for f in range(1 << d.nf)}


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
