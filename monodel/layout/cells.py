"""Layout functions, one for each cell of the ring."""

from monodel import design as design_mod
from monodel.layout.block import Block, Chain, Dev


def organ_pipe(bits):
    """Order branch bits so the largest weight sits in the middle and weights fall off to both sides."""
    left, right = [], []
    for bit in range(bits):
        (left if bit % 2 == 0 else right).append(bit)
    return left + right[::-1]


def _net(local, nets, prefix):
    return nets.get(local, f"{prefix}_{local}")


def _column(p, n):
    return (p, n)


def branch_order(cell):
    """Return (bit, finger, side) from left to right: split weights nested about the centre line, largest
    innermost, single-finger weights in the middle."""
    split = [b.bit for b in cell.branches if b.fingers == 2]
    single = [b.bit for b in cell.branches if b.fingers == 1]
    middle = organ_pipe(len(single))
    middle = [single[i] for i in middle]
    left = [(bit, 0, "left") for bit in sorted(split)]
    centre = [(bit, 0, "left" if i < len(middle) / 2 else "right") for i, bit in enumerate(middle)]
    right = [(bit, 1, "right") for bit in sorted(split, reverse=True)]
    return left + centre + right


def delay_cell(block, cell, nets, prefix):
    """Add a delay cell: the fixed inverter, then one chain a branch finger about the cell's centre line."""
    fixed = cell.fixed
    inp, out = nets["in"], nets["out"]
    vdd, vss = nets["vdd"], nets["vss"]
    block.add_chain(Chain(f"{prefix}_fixed", [_column(
        Dev(f"{prefix}_xp0", "p", fixed["wp"], fixed["l"], vdd, inp, out),
        Dev(f"{prefix}_xn0", "n", fixed["wn"], fixed["l"], vss, inp, out),
    )]))

    by_bit = {b.bit: b for b in cell.branches}
    for bit, finger, side in branch_order(cell):
        devs = design_mod.branch_devices(by_bit[bit], cell.order)
        p_rail, p_out, n_rail, n_out = devs[4 * finger: 4 * finger + 4]
        pm = _net(p_rail.d if p_rail.d != "vdd" else p_rail.s, nets, prefix)
        nm = _net(n_rail.d if n_rail.d != "vss" else n_rail.s, nets, prefix)
        rail_col = _column(
            Dev(f"{prefix}_{p_rail.name}", "p", p_rail.w, p_rail.l, vdd, _net(p_rail.g, nets, prefix), pm),
            Dev(f"{prefix}_{n_rail.name}", "n", n_rail.w, n_rail.l, vss, _net(n_rail.g, nets, prefix), nm),
        )
        out_col = _column(
            Dev(f"{prefix}_{p_out.name}", "p", p_out.w, p_out.l, pm, _net(p_out.g, nets, prefix), out),
            Dev(f"{prefix}_{n_out.name}", "n", n_out.w, n_out.l, nm, _net(n_out.g, nets, prefix), out),
        )
        # Rails face outward on either side of the centre line
        columns = [rail_col, out_col] if side == "left" else [_mirror(out_col), _mirror(rail_col)]
        block.add_chain(Chain(f"{prefix}_b{bit}_{finger}", columns))


def _mirror(column):
    return tuple(Dev(d.name, d.kind, d.w, d.l, d.right, d.gate, d.left) for d in column)


def and_gate(block, gate, a, b, y, vdd, vss, prefix):
    """Add the enable gate: a NAND2 chain and an inverter."""
    nb, na = f"{prefix}_nb", f"{prefix}_na"
    block.add_chain(Chain(f"{prefix}_nand", [
        _column(Dev(f"{prefix}_xpa", "p", gate.wp, gate.l, vdd, a, nb),
                Dev(f"{prefix}_xna", "n", gate.wn, gate.l, nb, a, na)),
        _column(Dev(f"{prefix}_xpb", "p", gate.wp, gate.l, nb, b, vdd),
                Dev(f"{prefix}_xnb", "n", gate.wn, gate.l, na, b, vss)),
    ]))
    inverter(block, gate, nb, y, vdd, vss, f"{prefix}_inv")


def inverter(block, gate, a, y, vdd, vss, prefix):
    """Add an inverter."""
    block.add_chain(Chain(prefix, [_column(
        Dev(f"{prefix}_xp", "p", gate.wp, gate.l, vdd, a, y),
        Dev(f"{prefix}_xn", "n", gate.wn, gate.l, vss, a, y),
    )]))


def ring_conv(layout, top, design):
    """Draw the conventional ring: two coarse cells, the enable gate, the buffer and the fine cell."""
    block = Block(layout, top, design.kit)
    rails = {"vdd": "VDD", "vss": "VSS"}
    coarse = {f"c{i}": f"C{i}" for i in range(design.nc)} | {f"cb{i}": f"CB{i}" for i in range(design.nc)}
    fine = {f"f{i}": f"F{i}" for i in range(design.nf)} | {f"fb{i}": f"FB{i}" for i in range(design.nf)}

    # Fold the ring (cell 2, cell 1, enable gate, buffer, cell 3), so no ring net runs across the block
    delay_cell(block, design.coarse, {"in": "s1", "out": "s2", **coarse, **rails}, "x2")
    delay_cell(block, design.coarse, {"in": "s0", "out": "s1", **coarse, **rails}, "x1")
    and_gate(block, design.and2, "s3", "EN", "s0", "VDD", "VSS", "x4")

    # Buffer OUT from the enable gate's output, which EN holds low, so a stopped clock sits low
    inverter(block, design.buffer[0], "s0", "b1", "VDD", "VSS", "x5")
    inverter(block, design.buffer[1], "b1", "OUT", "VDD", "VSS", "x6")
    delay_cell(block, design.fine, {"in": "s2", "out": "s3", **fine, **rails}, "x3")

    # Ports and probed nets
    for net in design.ports:
        if net in ("VDD", "VSS"):
            continue
        block.add_port(net, "top" if net.startswith(("CB", "FB")) else "bottom")
    for net in design.probed_nets:
        block.add_label(net)
    block.build()
    return block


RINGS = {"conv": ring_conv}
