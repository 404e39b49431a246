"""Sweep records drawn in code for the reader's tests."""

VDD = 1.2
RAMP = 20e-12
WATCH_DELAY = 200e-12
PIN_DELAY = 30e-12
GRID = 10e-12


def pin_names(nc, nf):
    return ([f"C{i}" for i in reversed(range(nc))] + [f"CB{i}" for i in reversed(range(nc))]
            + [f"F{i}" for i in reversed(range(nf))] + [f"FB{i}" for i in reversed(range(nf))])


def pin_levels(code, nc, nf):
    """Return {pin: 0 or 1} for code (c, f)."""
    c, f = code
    levels = {}
    for i in range(nc):
        levels[f"C{i}"] = (c >> i) & 1
        levels[f"CB{i}"] = 1 - levels[f"C{i}"]
    for i in range(nf):
        levels[f"F{i}"] = (f >> i) & 1
        levels[f"FB{i}"] = 1 - levels[f"F{i}"]
    return levels


class Wave:
    """A piecewise-linear wave given by its corner points."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def ramp(self, t, level, width=RAMP):
        """Go from the present level to level over width, starting at t."""
        last = self.points[-1][1]
        self.points += [(t, last), (t + width, level)]

    def at(self, t):
        pts = self.points
        if t <= pts[0][0]:
            return pts[0][1]
        for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
            if t0 <= t <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return pts[-1][1]

    def corners(self):
        return [t for t, _ in self.points]


def record(plan, nc=1, nf=2, vdd=VDD, pin_delay=None, glitch=None, stuck=None, late=None, runts=(), header=None):
    """Return the text of a wrdata record for plan, a list of (code, period_ps), one per clock period.

    Period k starts at the clock's k-th rising edge and the pins move to its code PIN_DELAY later, or
    pin_delay[k] where given. glitch = (k, pin, delay_ps) drives that pin to half the supply for 30 ps inside
    period k; stuck = (k, pin) leaves that pin at half the supply from period k on; late = (k, pins, delay)
    moves those pins delay after the k-th edge, which may lie in the next period; the clock falls only to
    0.4 of the supply in the periods listed in runts.
    """
    pin_delay = pin_delay or {}
    edges = [1e-9]
    for _, period_ps in plan:
        edges.append(edges[-1] + period_ps * 1e-12)
    clock, watch, out = Wave(0.0), Wave(vdd), Wave(0.0)
    pins = {name: Wave(vdd * level) for name, level in pin_levels(plan[0][0], nc, nf).items()}

    # Clock crosses half the supply at each edge; the watched stage falls after it and rises half a period on
    for k, edge in enumerate(edges):
        half = (plan[k][1] if k < len(plan) else plan[-1][1]) * 0.5e-12
        clock.ramp(edge - RAMP / 2, vdd)
        clock.ramp(edge + half - RAMP / 2, 0.4 * vdd if k in runts else 0.0)
        watch.ramp(edge + WATCH_DELAY, 0.0)
        watch.ramp(edge + half + WATCH_DELAY, vdd)
        out.ramp(edge + 2 * WATCH_DELAY, vdd)
        out.ramp(edge + half + 2 * WATCH_DELAY, 0.0)
        if k >= len(plan):
            break
        delay = pin_delay.get(k, PIN_DELAY)
        previous = pin_levels(plan[k - 1][0], nc, nf) if k else pin_levels(plan[0][0], nc, nf)
        for name, level in pin_levels(plan[k][0], nc, nf).items():
            if stuck and k >= stuck[0] and name == stuck[1]:
                if k == stuck[0]:
                    pins[name].ramp(edge + delay, vdd / 2)
                continue
            if level != previous[name]:
                own = late[2] if late and late[0] == k and name in late[1] else delay
                pins[name].ramp(edge + own, vdd * level)
            if glitch and glitch[0] == k and glitch[1] == name:
                t = edge + glitch[2] * 1e-12
                pins[name].ramp(t, vdd / 2, 10e-12)
                pins[name].ramp(t + 30e-12, vdd * level, 10e-12)

    # Samples on a grid and at every corner, so crossings interpolate exactly
    end = edges[-1] + 300e-12
    times = {round(i * GRID, 15) for i in range(int(end / GRID) + 1)}
    for wave in (clock, watch, out, *pins.values()):
        times.update(t for t in wave.corners() if t <= end)
    names = pin_names(nc, nf)
    lines = [header or " ".join(["time", "v(OUT)", "v(xdut.s3)", "v(xdut.s1)"] + [f"v({n})" for n in names])]
    for t in sorted(times):
        values = [t, out.at(t), clock.at(t), watch.at(t)] + [pins[n].at(t) for n in names]
        lines.append(" ".join(repr(v) for v in values))
    return "\n".join(lines) + "\n"


def plan_of(periods_ps, nc=1, nf=2, start_hold=2, hold=2, transient_ps=30.0):
    """Return a plan stepping through every code with the given periods.

    The first code runs start_hold more periods; every code runs hold periods, the first of them
    transient_ps longer, as the code change leaves it.
    """
    codes = [(c, f) for c in range(1 << nc) for f in range(1 << nf)]
    assert len(periods_ps) == len(codes)
    plan = [(codes[0], periods_ps[0] + 50.0)] * start_hold
    for code, period in zip(codes, periods_ps):
        plan += [(code, period + transient_ps)] + [(code, period)] * (hold - 1)
    return plan
