"""Row placer and channel router for a block of device columns."""

from collections import defaultdict
from dataclasses import dataclass, field

import pya

# Dimensions in database units (1 nm)
TRACK_PITCH = 600
RING_TRACK_PITCH = 1200
TRACK_WIDTH = 260
TRACK_END = 300
TRACK_GAP = 500
SLOT_PITCH = 600
SLOTS_PER_GAP = 1
CHAIN_GAP = 600 + SLOTS_PER_GAP * SLOT_PITCH
M3_WIDTH = 300
M3_END = 250
POLY_PAD = 300
CONT = 160
VIA = 190
M1_PAD_W = 300
M1_PAD_H = 320
SD_SHARE = 300
RING_GAP = 1200
CHANNEL_MARGIN = 600
NWELL_MARGIN = 500
DUMMY_W = 0.5
DUMMY_L = 0.13
LABEL_SIZE = 200
LOCAL_STRIPE_AREA = 100000
STACK_M2_W = 260
STACK_M2_H = 560


@dataclass
class Dev:
    """One transistor of a column: nets on its left stripe, gate and right stripe."""

    name: str
    kind: str
    w: float
    l: float
    left: str
    gate: str
    right: str


@dataclass
class Chain:
    """Devices in columns, P over N, sharing diffusion between neighbours in a row."""

    name: str
    columns: list


@dataclass
class Placed:
    """A device with its PCell and its absolute geometry."""

    dev: Dev
    cell: object
    x: int = 0
    y: int = 0
    activ: object = None
    gate: object = None
    stripes: list = field(default_factory=list)


def left_edge(intervals, gap):
    """Assign (lo, hi, net) intervals to tracks, leftmost first; return ({net: track}, tracks)."""
    ends = []
    index = {}
    for lo, hi, net in sorted(intervals, key=lambda t: (t[0], t[1], t[2])):
        if hi < lo:
            raise ValueError(f"interval of {net} ends before it starts")
        if net in index:
            raise ValueError(f"net {net} has two intervals in one group")
        for i, end in enumerate(ends):
            if end + gap <= lo:
                ends[i] = hi
                index[net] = i
                break
        else:
            ends.append(hi)
            index[net] = len(ends) - 1
    return index, len(ends)


def um(value):
    return f"{value:g}u"


def box(x1, y1, x2, y2):
    return pya.Box(int(min(x1, x2)), int(min(y1, y2)), int(max(x1, x2)), int(max(y1, y2)))


class Block:
    """A block of device chains in one P row over one N row, routed in three channels."""

    def __init__(self, layout, top, kit, rails=("VDD", "VSS")):
        self.ly = layout
        self.top = top
        self.kit = kit
        self.vdd, self.vss = rails
        self.layers = {k: layout.layer(*v) for k, v in kit.LAYERS.items()}
        self.pin_text = {k: layout.layer(*v) for k, v in kit.PIN_TEXT.items()}
        self.pin_shape = {k: layout.layer(*v) for k, v in kit.PIN_SHAPE.items()}
        self.chains = []
        self.ports = {}
        self.labels = []
        self.pcells = {}

    # Input
    def add_chain(self, chain):
        self.chains.append(chain)

    def add_port(self, net, side):
        """Bring a net out on Metal3 at the top or bottom edge; rails are labelled on their Metal1."""
        self.ports[net] = side

    def add_label(self, net):
        """Label an inner net on its middle-channel track."""
        self.labels.append(net)

    # PCells
    def pcell(self, kind, w, l):
        key = (kind, w, l)
        if key not in self.pcells:
            params = {"w": um(w), "l": um(l), "ng": 1}
            cell = self.ly.create_cell(self.kit.PCELL[kind], self.kit.PCELL_LIBRARY, params)
            if cell is None:
                raise RuntimeError(f"the {self.kit.PCELL_LIBRARY} library has no PCell {self.kit.PCELL[kind]}")
            self.pcells[key] = cell
        return self.pcells[key]

    def geometry(self, cell):
        """Return the Activ box, gate box and the two Metal1 stripes of a one-finger PCell."""
        activ = cell.bbox_per_layer(self.layers["activ"])
        gates = [s.box for s in cell.each_shape(self.layers["gatpoly"]) if s.is_box()]
        m1 = sorted({(s.box.left, s.box.bottom, s.box.right, s.box.top) for s in cell.each_shape(self.layers["metal1"]) if s.is_box()})
        if len(gates) < 1 or len(m1) != 2:
            raise RuntimeError(f"PCell {cell.name} is not a one-finger device: {len(gates)} gates, {len(m1)} stripes")
        return activ, gates[0], [pya.Box(*m) for m in m1]

    # Placement
    def _place_row(self, devs, x0):
        placed = []
        x = x0
        for i, dev in enumerate(devs):
            cell = self.pcell(dev.kind, dev.w, dev.l)
            activ, gate, stripes = self.geometry(cell)
            if i > 0:
                prev = placed[-1]
                if prev.dev.right != dev.left:
                    raise RuntimeError(f"{prev.dev.name} and {dev.name} share a stripe with nets {prev.dev.right} and {dev.left}")
                if prev.activ.height() != activ.height():
                    raise RuntimeError(f"{prev.dev.name} and {dev.name} share a stripe but differ in width")
                x = prev.x + prev.activ.right - SD_SHARE
            placed.append(Placed(dev, cell, x, 0, activ, gate, stripes))
        return placed

    def place(self):
        """Place every chain from left to right, P over N."""
        self.p_row, self.n_row, self.gaps = [], [], []
        x = self.x_start
        for chain in self.chains:
            p = self._place_row([c[0] for c in chain.columns], x)
            n = self._place_row([c[1] for c in chain.columns], x)
            right = max(d.x + d.activ.right for d in p + n)
            self.p_row.append(p)
            self.n_row.append(n)
            chain.placed = (p, n)
            self.gaps.append((right, right + CHAIN_GAP))
            x = right + CHAIN_GAP
        self.x_end = self.gaps[-1][0]
        self.gaps = self.gaps[:-1]

    # Netlist of the drawing
    def collect(self):
        """Gather stripes, gate pads and slots needing routing."""
        stripe_nets = defaultdict(int)
        self.gate_class = defaultdict(set)
        for p, n in (c.placed for c in self.chains):
            for row in (p, n):
                nets = [row[0].dev.left] + [d.dev.right for d in row]
                for net in nets:
                    stripe_nets[net] += 1
            for dp, dn in zip(p, n):
                self.gate_class[dp.dev.gate].add("p")
                self.gate_class[dn.dev.gate].add("n")

        # Pins per channel: net -> list of x
        self.pins = {"top": defaultdict(list), "mid": defaultdict(list), "bot": defaultdict(list)}
        self.straps = []
        self.pads = []
        self.verticals = []
        for p, n in (c.placed for c in self.chains):
            p_stripes, n_stripes = self._stripes(p), self._stripes(n)
            paired = {k for k, (ps, ns) in enumerate(zip(p_stripes, n_stripes))
                      if ps[0] == ns[0] and ps[0] not in (self.vdd, self.vss)}
            for row, stripes, channel, rail in ((p, p_stripes, "top", self.vdd), (n, n_stripes, "bot", self.vss)):
                for k, (net, d, index) in enumerate(stripes):
                    x = d.x + d.stripes[index].center().x
                    if net == rail:
                        self.straps.append((channel, net, d, index, "rail"))
                    elif k in paired:
                        continue
                    elif stripe_nets[net] > 1 or net in self.gate_class or net in self.ports:
                        self.straps.append((channel, net, d, index, "track"))
                        self.pins[channel][net].append(x)
                    else:
                        self.straps.append((channel, net, d, index, "local"))
            # Output stripes above each other: one Metal3 vertical through the middle channel
            for k in sorted(paired):
                net, dp, ip = p_stripes[k]
                _, dn, i_n = n_stripes[k]
                self.verticals.append((net, dp, ip, dn, i_n))
                self.pins["mid"][net].append(dp.x + dp.stripes[ip].center().x)
            for dp, dn in zip(p, n):
                xp = dp.x + dp.gate.center().x
                xn = dn.x + dn.gate.center().x
                if dp.dev.gate == dn.dev.gate:
                    self._check_group(dp.dev.gate, "s")
                    self.pads.append(("s", dp.dev.gate, dp, dn, xp, xn))
                    self.pins["mid"][dp.dev.gate].append(xp)
                else:
                    for d, x, side in ((dp, xp, "p"), (dn, xn, "n")):
                        self._check_group(d.dev.gate, side)
                        self.pads.append((side, d.dev.gate, d, None, x, x))
                        self.pins["mid"][d.dev.gate].append(x)

    def group(self, net):
        """Return 'p' or 'n' for a net that drives gates of one kind only, 's' for one that drives both."""
        cls = self.gate_class.get(net, set())
        if cls == {"p"}:
            return "p"
        if cls == {"n"}:
            return "n"
        return "s"

    def _check_group(self, net, side):
        if side != "s" and self.group(net) != side:
            raise RuntimeError(f"net {net} drives P and N gates in different columns; the channel can't order its tracks")

    def _stripes(self, row):
        """Return (net, device, stripe index) of a row, shared stripes once."""
        out = []
        for i, d in enumerate(row):
            if i == 0:
                out.append((d.dev.left, d, 0))
            out.append((d.dev.right, d, 1))
        return out

    @staticmethod
    def stripe_box(d, index):
        """Return a stripe's absolute box; valid once the rows have their heights."""
        return d.stripes[index].moved(pya.Vector(d.x, d.y))

    # Metal3 slots
    def allocate_slots(self):
        """Give each net that spans channels, or leaves the block, one Metal3 column in a gap."""
        free = []
        for left, _ in self.gaps:
            for i in range(SLOTS_PER_GAP):
                free.append(left + SLOT_PITCH * (i + 1))
        self.slots = {}
        nets = set()
        for channel in self.pins.values():
            nets.update(channel)
        wanted = []
        for net in nets:
            used = [c for c in ("top", "mid", "bot") if self.pins[c].get(net)]
            if len(used) > 1 or net in self.ports:
                xs = [x for c in used for x in self.pins[c][net]]
                wanted.append((net, sum(xs) / len(xs), min(xs), max(xs)))
        missing = [net for net in self.ports if not any(self.pins[c].get(net) for c in self.pins)]
        if missing:
            raise RuntimeError(f"ports with nothing to connect: {', '.join(sorted(missing))}")
        # Nets with the narrowest span choose first
        for net, centre, lo, hi in sorted(wanted, key=lambda w: (w[3] - w[2], w[0])):
            if not free:
                raise RuntimeError("no Metal3 slot left; widen the gaps")
            best = min(free, key=lambda s: (0 if lo <= s <= hi else 1, abs(s - centre)))
            free.remove(best)
            self.slots[net] = best
            for c in ("top", "mid", "bot"):
                if self.pins[c].get(net):
                    self.pins[c][net].append(best)

    # Tracks
    def assign_tracks(self):
        """Left-edge track assignment in each channel; the middle one holds P, shared and N groups."""
        self.tracks = {}
        self.track_offsets = {}
        for channel in ("top", "bot"):
            groups = {"all": list(self.pins[channel].items())}
            self._left_edge(channel, groups, ["all"])
        mid = {"p": [], "s": [], "n": []}
        for net, xs in self.pins["mid"].items():
            mid[self.group(net)].append((net, xs))
        self._left_edge("mid", mid, ["n", "s", "p"])

    def _left_edge(self, channel, groups, order):
        base = 0
        offsets = []
        last = TRACK_PITCH
        for g in order:
            intervals = [(min(xs) - TRACK_END, max(xs) + TRACK_END, net) for net, xs in groups[g]]
            index, count = left_edge(intervals, TRACK_GAP)
            for lo, hi, net in intervals:
                self.tracks[(channel, net)] = (base + index[net], lo, hi)
            # Space the ring's tracks wider, as they switch; code tracks are static
            pitch = RING_TRACK_PITCH if g == "s" else TRACK_PITCH
            for _ in range(count):
                offsets.append(offsets[-1] + max(pitch, last) if offsets else 0)
                last = pitch
            base += count
        self.track_offsets[channel] = offsets

    # Heights
    def floorplan(self):
        """Set every height from the track counts and the tallest devices."""
        max_wn = max((d.activ.height() for row in self.n_row for d in row), default=0)
        max_wp = max((d.activ.height() for row in self.p_row for d in row), default=0)
        tap = int(self.kit.RULES["tap_size"] * 1000)
        ntap = int(self.kit.RULES["ntap_width"] * 1000)
        self.y_bot_track0 = tap + CHANNEL_MARGIN + 300
        self.y_n_top = self.y_bot_track0 + self._span("bot") + CHANNEL_MARGIN + 200 + max_wn
        self.y_mid_track0 = self.y_n_top + CHANNEL_MARGIN
        self.y_p_bot = self.y_mid_track0 + self._span("mid") + CHANNEL_MARGIN
        self.y_top_track0 = self.y_p_bot + max_wp + CHANNEL_MARGIN + 200
        self.y_ntap = self.y_top_track0 + self._span("top") + 700
        self.y_nwell_top = self.y_ntap + ntap + NWELL_MARGIN
        self.y_ring_top = self.y_nwell_top + RING_GAP
        self.height = self.y_ring_top + tap

    def track_y(self, channel, net):
        index = self.tracks[(channel, net)][0]
        base = {"top": self.y_top_track0, "mid": self.y_mid_track0, "bot": self.y_bot_track0}[channel]
        return base + self.track_offsets[channel][index]

    def _span(self, channel):
        offsets = self.track_offsets.get(channel) or [0]
        return offsets[-1]

    # Drawing helpers
    def shape(self, layer, b):
        self.top.shapes(self.layers[layer]).insert(b)

    def via1(self, x, y):
        self.shape("via1", box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
        self.shape("metal1", box(x - M1_PAD_W // 2, y - M1_PAD_H // 2, x + M1_PAD_W // 2, y + M1_PAD_H // 2))

    def via2(self, x, y):
        self.shape("via2", box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))

    def gate_pad(self, x_lo, x_hi, x_cont, y, width):
        half = max(width, POLY_PAD) // 2
        self.shape("gatpoly", box(x_lo - half, y - POLY_PAD // 2, x_hi + half, y + POLY_PAD // 2))
        self.shape("cont", box(x_cont - CONT // 2, y - CONT // 2, x_cont + CONT // 2, y + CONT // 2))
        self.via1(x_cont, y)

    # Drawing
    def draw(self):
        """Draw devices, gates, straps, tracks, Metal3 columns, wells, taps and the ring."""
        self._draw_devices()
        self._draw_gates()
        self._draw_straps()
        self._draw_tracks()
        self._draw_verticals()
        self._draw_slots()
        self._draw_dummies()
        self._draw_wells_and_taps()
        self._draw_labels()

    def _draw_devices(self):
        for chain in self.chains:
            p, n = chain.placed
            for d in p:
                d.y = self.y_p_bot - d.activ.bottom
            for d in n:
                d.y = self.y_n_top - d.activ.top
            for d in p + n:
                self.top.insert(pya.CellInstArray(d.cell.cell_index(), pya.Trans(pya.Vector(d.x, d.y))))

    def _draw_gates(self):
        for side, net, d1, d2, x1, x2 in self.pads:
            y = self.track_y("mid", net)
            g1 = d1.gate.moved(pya.Vector(d1.x, d1.y))
            if side == "n":
                self.shape("gatpoly", box(g1.left, g1.top, g1.right, y))
            else:
                self.shape("gatpoly", box(g1.left, g1.bottom, g1.right, y))
            if d2 is not None:
                g2 = d2.gate.moved(pya.Vector(d2.x, d2.y))
                self.shape("gatpoly", box(g2.left, g2.top, g2.right, y))
            self.gate_pad(min(x1, x2), max(x1, x2), x1, y, g1.width())

    def _draw_straps(self):
        for channel, net, d, index, kind in self.straps:
            sbox = self.stripe_box(d, index)
            x = sbox.center().x
            if kind == "local":
                self._local_stripe(channel, sbox)
                continue
            if kind == "rail":
                if channel == "top":
                    self.shape("metal1", box(sbox.left, sbox.top - 10, sbox.right, self.y_ntap + 500))
                else:
                    self.shape("metal1", box(sbox.left, sbox.bottom + 10, sbox.right, 400))
                continue
            y = self.track_y(channel, net)
            if channel == "top":
                self.shape("metal1", box(sbox.left, sbox.top - 10, sbox.right, y))
            else:
                self.shape("metal1", box(sbox.left, sbox.bottom + 10, sbox.right, y))
            self.via1(x, y)

    def _local_stripe(self, channel, sbox):
        """Lengthen a stripe that carries only a series node, so its Metal1 meets the minimum area."""
        if sbox.width() * sbox.height() >= LOCAL_STRIPE_AREA:
            return
        grow = -(-LOCAL_STRIPE_AREA // sbox.width()) - sbox.height()
        grow = -(-grow // 5) * 5
        if channel == "top":
            self.shape("metal1", box(sbox.left, sbox.bottom, sbox.right, sbox.top + grow))
        else:
            self.shape("metal1", box(sbox.left, sbox.bottom - grow, sbox.right, sbox.top))

    def _draw_verticals(self):
        """Join an output stripe of the P row to the one below it in the N row on Metal3."""
        for net, dp, ip, dn, i_n in self.verticals:
            sp, sn = self.stripe_box(dp, ip), self.stripe_box(dn, i_n)
            ends = [(sp.center().x, sp.center().y), (sn.center().x, sn.center().y)]
            for x, y in ends:
                self.via1(x, y)
                self.shape("metal2", box(x - STACK_M2_W // 2, y - STACK_M2_H // 2, x + STACK_M2_W // 2, y + STACK_M2_H // 2))
                self.via2(x, y)
            xs = [x for x, _ in ends]
            self.shape("metal3", box(min(xs) - M3_WIDTH // 2, sn.center().y - M3_END, max(xs) + M3_WIDTH // 2, sp.center().y + M3_END))
            self.via2(ends[0][0], self.track_y("mid", net))

    def _draw_tracks(self):
        self.track_boxes = {}
        for (channel, net), (index, lo, hi) in self.tracks.items():
            y = self.track_y(channel, net)
            b = box(lo, y - TRACK_WIDTH // 2, hi, y + TRACK_WIDTH // 2)
            self.shape("metal2", b)
            self.track_boxes[(channel, net)] = b

    def _draw_slots(self):
        self.port_boxes = {}
        for net, x in self.slots.items():
            ys = [self.track_y(c, net) for c in ("top", "mid", "bot") if (c, net) in self.tracks]
            lo, hi = min(ys) - M3_END, max(ys) + M3_END
            side = self.ports.get(net)
            if side == "top":
                hi = self.height
            elif side == "bottom":
                lo = 0
            b = box(x - M3_WIDTH // 2, lo, x + M3_WIDTH // 2, hi)
            self.shape("metal3", b)
            for y in ys:
                self.via2(x, y)
            if side:
                self.port_boxes[net] = b

    def _dummy(self, kind, w, x):
        cell = self.pcell(kind, w, DUMMY_L)
        activ, gate, stripes = self.geometry(cell)
        if kind == "p":
            y = self.y_p_bot - activ.bottom
        else:
            y = self.y_n_top - activ.top
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Vector(x, y))))
        g = gate.moved(pya.Vector(x, y))
        s0 = stripes[0].moved(pya.Vector(x, y))
        s1 = stripes[1].moved(pya.Vector(x, y))
        if kind == "p":
            ypad = s0.top + 600
            self.shape("gatpoly", box(g.left, g.top - 10, g.right, ypad))
            self.shape("metal1", box(s0.left, s0.top - 10, s1.right, self.y_ntap + 500))
        else:
            ypad = s0.bottom - 600
            self.shape("gatpoly", box(g.left, g.bottom + 10, g.right, ypad))
            self.shape("metal1", box(s0.left, s0.bottom + 10, s1.right, 400))
        xg = g.center().x
        self.shape("gatpoly", box(xg - POLY_PAD // 2, ypad - POLY_PAD // 2, xg + POLY_PAD // 2, ypad + POLY_PAD // 2))
        self.shape("cont", box(xg - CONT // 2, ypad - CONT // 2, xg + CONT // 2, ypad + CONT // 2))
        self.placed_dummies.append((f"dummy_{kind}_{'left' if x < self.x_start else 'right'}", kind, x, y, cell, w, DUMMY_L))

    def _draw_dummies(self):
        """Close each row with a dummy that shares the end device's outer diffusion, all its pins on the rail."""
        self.placed_dummies = []
        for kind, (x_left, w_left), (x_right, w_right) in self.dummies:
            self._dummy(kind, w_left, x_left)
            self._dummy(kind, w_right, x_right)

    def _draw_wells_and_taps(self):
        tap = int(self.kit.RULES["tap_size"] * 1000)
        ntap_h = int(self.kit.RULES["ntap_width"] * 1000)
        x_lo = tap + RING_GAP
        x_hi = self.width - tap - RING_GAP
        # NWell over the P row, the top channel and the tap strip
        self.shape("nwell", box(x_lo, self.y_p_bot - NWELL_MARGIN - 310, x_hi, self.y_nwell_top))
        ntap = self.ly.create_cell(self.kit.PCELL["ntap"], self.kit.PCELL_LIBRARY,
                                   {"w": um((x_hi - x_lo - 2 * NWELL_MARGIN) / 1000), "l": um(ntap_h / 1000)})
        self.top.insert(pya.CellInstArray(ntap.cell_index(), pya.Trans(pya.Vector(x_lo + NWELL_MARGIN, self.y_ntap))))
        self.vdd_rail = box(x_lo + NWELL_MARGIN + 200, self.y_ntap + 200, x_hi - NWELL_MARGIN - 200, self.y_ntap + ntap_h - 200)
        self.shape("metal1", self.vdd_rail)
        # Substrate ring, four abutting ptap strips
        horizontal = self.ly.create_cell(self.kit.PCELL["ptap"], self.kit.PCELL_LIBRARY,
                                         {"w": um(self.width / 1000), "l": um(tap / 1000)})
        vertical = self.ly.create_cell(self.kit.PCELL["ptap"], self.kit.PCELL_LIBRARY,
                                       {"w": um(tap / 1000), "l": um((self.height - 2 * tap) / 1000)})
        for x, y, cell in ((0, 0, horizontal), (0, self.height - tap, horizontal),
                           (0, tap, vertical), (self.width - tap, tap, vertical)):
            self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Vector(x, y))))
        inset = 140
        for b in (box(inset, inset, self.width - inset, tap - inset),
                  box(inset, self.height - tap + inset, self.width - inset, self.height - inset),
                  box(inset, inset, tap - inset, self.height - inset),
                  box(self.width - tap + inset, inset, self.width - inset, self.height - inset)):
            self.shape("metal1", b)
        self.vss_rail = box(tap, 200, self.width - tap, tap - 200)
        self.shape("metal1", self.vss_rail)
        self.shape("prboundary", box(0, 0, self.width, self.height))

    def _text(self, layer, net, x, y):
        t = pya.Text(net, pya.Trans(pya.Vector(int(x), int(y))))
        t.size = LABEL_SIZE
        self.top.shapes(self.pin_text[layer]).insert(t)

    def _draw_labels(self):
        for net, rail in ((self.vdd, self.vdd_rail), (self.vss, self.vss_rail)):
            c = rail.center()
            self._text("metal1", net, c.x, c.y)
            self.top.shapes(self.pin_shape["metal1"]).insert(rail)
        for net, b in self.port_boxes.items():
            y = b.top - 400 if self.ports[net] == "top" else b.bottom + 400
            self._text("metal3", net, b.center().x, y)
            self.top.shapes(self.pin_shape["metal3"]).insert(b)
        for net in self.labels:
            b = self.track_boxes[("mid", net)]
            self._text("metal2", net, b.left + 200, b.center().y)

    # Row-end dummies
    def _end_dummies(self, x_left):
        """Place a dummy at each end of the P and N rows, sharing the end device's outer stripe."""
        self.dummies = []
        right_edge = 0
        for kind, rows, rail in (("p", self.p_row, self.vdd), ("n", self.n_row, self.vss)):
            first, last = rows[0][0], rows[-1][-1]
            if first.dev.left != rail or last.dev.right != rail:
                raise RuntimeError(f"the {kind} row must start and end on {rail} to share diffusion with its dummies")
            ends = []
            for d in (first, last):
                activ = self.geometry(self.pcell(kind, d.dev.w, DUMMY_L))[0]
                if d is first:
                    ends.append((x_left - activ.right + SD_SHARE, d.dev.w))
                else:
                    x = d.x + d.activ.right - SD_SHARE
                    ends.append((x, d.dev.w))
                    right_edge = max(right_edge, x + activ.right)
            self.dummies.append((kind, *ends))
        return right_edge

    # Whole flow
    def build(self):
        """Place, route and draw the block."""
        tap = int(self.kit.RULES["tap_size"] * 1000)
        dummy = self.pcell("n", DUMMY_W, DUMMY_L)
        self.x_start = tap + RING_GAP + NWELL_MARGIN + 600 + self.geometry(dummy)[0].width() - SD_SHARE
        self.place()
        right = self._end_dummies(self.x_start)
        self.width = right + 600 + NWELL_MARGIN + RING_GAP + tap
        self.collect()
        self.allocate_slots()
        self.assign_tracks()
        self.floorplan()
        self.draw()

    def devices(self):
        """Return each placed transistor and dummy: name, kind, W and L in um, origin, Activ box and Metal1
        stripes in dbu."""
        found = [(d.dev.name, d.dev.kind, d.dev.w, d.dev.l, d.x, d.y, d.activ, d.stripes)
                 for p, n in (c.placed for c in self.chains) for d in p + n]
        for name, kind, x, y, cell, w, l in self.placed_dummies:
            activ, _, stripes = self.geometry(cell)
            found.append((name, kind, w, l, x, y, activ, stripes))
        def edges(b, x, y):
            return [b.left + x, b.bottom + y, b.right + x, b.top + y]

        return [{"name": name, "kind": kind, "w_um": w, "l_um": l, "x": x, "y": y, "activ": edges(activ, x, y),
                 "stripes": [edges(s, x, y) for s in stripes]} for name, kind, w, l, x, y, activ, stripes in found]

    @property
    def area_um2(self):
        return self.width * self.height / 1e6
