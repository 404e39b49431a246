"""Code sweep reader."""

import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

TARGET_MHZ = 500.0
WINDOW_MHZ = (490.0, 510.0)
SETTLED = 0.05
SWING = 0.1
PIN = re.compile(r"^v\((C|CB|F|FB)(\d+)\)$", re.I)
RECORD = "sweep.txt"
HOLD = 2
TABLE = "sweep_table.csv"


class SweepError(ValueError):
    """A sweep record that can't be read or doesn't hold one settled period a code."""


@dataclass
class Record:
    """The sweep's waveforms: time, OUT, the clocking net, the watched stage's output and the code pins."""

    time: list
    clock: list
    watch: list
    pins: dict
    nc: int
    nf: int


@dataclass
class Span:
    """One period of the clocking net: its code at the end, settle margin, and what rules it out."""

    start: float
    end: float
    code: tuple
    margin: float
    fault: str
    settled: float


@dataclass
class Period:
    """One kept period: its code, its edges and how early its code settled."""

    c: int
    f: int
    start: float
    end: float
    margin: float
    first_ps: float = None

    @property
    def period_ps(self):
        return (self.end - self.start) * 1e12

    @property
    def transient_ps(self):
        """First period after the code change less the kept one."""
        return None if self.first_ps is None else self.first_ps - self.period_ps

    @property
    def f_mhz(self):
        return 1e6 / self.period_ps


def read(path):
    """Read a wrdata file (one time column, vector names on the first line); fail on anything garbled."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise SweepError(f"{path}: {err}") from err
    if not lines:
        raise SweepError(f"{path}: empty record")
    names = lines[0].split()
    if (len(names) < 4 or names[0] != "time" or names[1].lower() != "v(out)"
            or not all(n.lower().startswith("v(") for n in names[2:4]) or names[2] == names[3]):
        raise SweepError(f"{path}: header {lines[0][:80]!r} is not time, OUT, clock, watch and code pins")
    columns = [[] for _ in names]
    for n, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise SweepError(f"{path}: line {n} has {len(words)} values, not {len(names)}")
        try:
            values = [float(w) for w in words]
        except ValueError as err:
            raise SweepError(f"{path}: line {n}: {err}") from err
        if not all(math.isfinite(v) for v in values):
            raise SweepError(f"{path}: line {n} holds a value that is not a finite number")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise SweepError(f"{path}: fewer than two time points")
    if any(b <= a for a, b in zip(columns[0], columns[0][1:])):
        raise SweepError(f"{path}: time does not increase")

    pins = {}
    for name, column in zip(names[4:], columns[4:]):
        m = PIN.match(name)
        if not m:
            raise SweepError(f"{path}: column {name!r} is not a code pin")
        pins[f"{m.group(1).upper()}{int(m.group(2))}"] = column
    nc = sum(1 for p in pins if p.startswith("C") and not p.startswith("CB"))
    nf = sum(1 for p in pins if p.startswith("F") and not p.startswith("FB"))
    expected = {f"{g}{i}" for g, n in (("C", nc), ("CB", nc), ("F", nf), ("FB", nf)) for i in range(n)}
    if nc == 0 or nf == 0 or set(pins) != expected:
        raise SweepError(f"{path}: code pins {sorted(pins)} are not C, CB, F and FB of the same widths")
    return Record(columns[0], columns[2], columns[3], pins, nc, nf)


def rising_edges(time, wave, level):
    """Return the times at which wave rises through level, interpolated."""
    edges = []
    for i in range(len(time) - 1):
        a, b = wave[i], wave[i + 1]
        if a < level <= b:
            edges.append(time[i] + (level - a) / (b - a) * (time[i + 1] - time[i]))
    return edges


def _index_after(time, t):
    """Return the index of the first sample at or after t."""
    lo, hi = 0, len(time)
    while lo < hi:
        mid = (lo + hi) // 2
        if time[mid] < t:
            lo = mid + 1
        else:
            hi = mid
    return lo


def _level(value, vdd):
    """Return 0 or 1 for a value within the settled band of a rail, else None."""
    if abs(value) <= SETTLED * vdd:
        return 0
    if abs(value - vdd) <= SETTLED * vdd:
        return 1
    return None


def code_at(record, i, vdd):
    """Return (c, f) from the pins at sample i, or None where a pin is off its rails or a complement disagrees."""
    bits = {}
    for name, wave in record.pins.items():
        level = _level(wave[i], vdd)
        if level is None:
            return None
        bits[name] = level
    for group, width in (("C", record.nc), ("F", record.nf)):
        if any(bits[f"{group}{k}"] == bits[f"{group}B{k}"] for k in range(width)):
            return None
    c = sum(bits[f"C{k}"] << k for k in range(record.nc))
    f = sum(bits[f"F{k}"] << k for k in range(record.nf))
    return c, f


def _off_band(record, j, finals, vdd):
    """Return the first pin outside the settled band of its final rail at sample j, or None."""
    for name, wave in record.pins.items():
        if abs(wave[j] - finals[name]) > SETTLED * vdd:
            return name
    return None


def start_of_switching(wave, i0, i1, vdd):
    """Return the first sample from i0 to i1 at which wave has turned back by the settled band from its extreme.

    A node above half the supply at i0 falls next, so its running maximum is tracked, and one below rises
    next. A node still settling toward its rail at i0 counts from its extreme, not from the loading edge.
    """
    falls = wave[i0] >= vdd / 2
    extreme = wave[i0]
    for i in range(i0, i1 + 1):
        extreme = max(extreme, wave[i]) if falls else min(extreme, wave[i])
        if abs(wave[i] - extreme) > SETTLED * vdd:
            return i
    return None


def periods(record, vdd):
    """Split the record at the clocking net's rising edges.

    Return a Span a period: the code from the pins at the period's end, the time by which the code settled
    ahead of the next controlled stage's switching, why the period can't be kept (None when it can), and the
    time from which no pin moved.
    """
    time, watch = record.time, record.watch
    edges = rising_edges(time, record.clock, vdd / 2)
    out = []
    for start, end in zip(edges, edges[1:]):
        i0, i1 = _index_after(time, start), _index_after(time, end) - 1
        if i1 < i0:
            out.append(Span(start, end, None, 0.0, "no sample inside the period", start))
            continue
        low, high = min(record.clock[i0:i1 + 1]), max(record.clock[i0:i1 + 1])
        if low > SWING * vdd or high < (1 - SWING) * vdd:
            out.append(Span(start, end, code_at(record, i1, vdd), 0.0,
                            f"the clocking net swings only from {low:.3f} to {high:.3f} V (a runt)", start))
            continue
        code = code_at(record, i1, vdd)
        if code is None:
            out.append(Span(start, end, None, 0.0, "code pins are off their rails at the period's end", start))
            continue
        finals = {name: wave[i1] for name, wave in record.pins.items()}

        switch = start_of_switching(watch, i0, i1, vdd)
        if switch is None:
            out.append(Span(start, end, code, 0.0, "the next controlled stage does not switch inside the period", start))
            continue

        # Settled from the sample after the last one with a pin off its final band
        last_off = next((j for j in range(i1, i0 - 1, -1) if _off_band(record, j, finals, vdd)), None)
        settled = start if last_off is None else time[last_off + 1]
        margin = (time[switch] - settled) * 1e12
        fault = None
        if last_off is not None and last_off >= switch:
            if _off_band(record, switch, finals, vdd):
                fault = (f"code settles at {settled * 1e9:.4f} ns, after the next controlled stage starts "
                         f"to switch at {time[switch] * 1e9:.4f} ns")
            else:
                j = next(j for j in range(switch, i1 + 1) if _off_band(record, j, finals, vdd))
                fault = f"pin {_off_band(record, j, finals, vdd)} moves at {time[j] * 1e9:.4f} ns, inside the period"
        out.append(Span(start, end, code, margin, fault, settled))
    return out


def keep(spans, nc, nf, first=0, hold=HOLD, last=None, keep_at=None):
    """Return one Period a code from first up, in order; fail on a missing, repeated or unsettled code.

    Each code runs for hold periods and the last of them is kept, because the first period after a code
    change carries the change's transient. The first code is held while the ring starts, so its last period
    is kept; the run ends once the last code has run for hold periods. keep_at (1 to hold) keeps another
    period of each code, for the settling study. Every period of a code must swing the clocking net fully.
    """
    last = (1 << (nc + nf)) - 1 if last is None else last
    keep_at = hold if keep_at is None else keep_at
    if not 1 <= keep_at <= hold:
        raise SweepError(f"period {keep_at} of {hold} can't be kept")
    runs = []
    for span in spans:
        index = None if span.code is None else span.code[0] * (1 << nf) + span.code[1]
        if runs and runs[-1][0] == index:
            runs[-1][1].append(span)
        else:
            runs.append((index, [span]))

    # Drop the start-up periods before the first code is held
    while runs and runs[0][0] != first:
        if runs[0][0] is not None and runs[0][0] > first:
            raise SweepError(f"the sweep starts at code {_name(runs[0][0], nf)}, not at {_name(first, nf)}")
        runs.pop(0)
    if not runs:
        raise SweepError(f"no period at the first code {_name(first, nf)}")

    kept = []
    for n, (index, group) in enumerate(runs):
        expected = first + n
        count = len(group)
        if index is None or index != expected or (expected not in (first, last) and count != hold):
            # A pin that settles late splits a code's periods, so name the late pin where there is one
            late = next((sp for _, later in runs[n:n + 2] for sp in later if sp.fault and sp.code), None)
            if late and index is not None:
                raise SweepError(f"code {_pair(late.code)} has no settled period: {late.fault}")
            if index is None:
                raise SweepError(f"code {_name(expected, nf)} has no settled period: {group[0].fault}")
            if index != expected:
                raise SweepError(f"codes out of order: {_name(index, nf)} follows {_name(expected - 1, nf)}")
            raise SweepError(f"codes out of order: {_name(index, nf)} holds for {count} periods, not {hold}")
        runt = next((sp for sp in (group[-1:] if expected == first else group) if sp.fault and "runt" in sp.fault), None)
        if runt:
            raise SweepError(f"code {_name(index, nf)} has no settled period: {runt.fault}")
        if expected == first:
            span = group[-1]
        elif count >= hold:
            span = group[keep_at - 1]
        else:
            raise SweepError(f"code {_name(index, nf)} has no settled period: the record ends after {count} of {hold}")

        # With a settle period before it, no pin may move inside the kept period at all
        if span.fault or (keep_at > 1 and expected != first and span.settled > span.start):
            raise SweepError(f"code {_name(index, nf)} has no settled period: {_moved(span)}")
        first_ps = None if expected == first or keep_at == 1 else (group[0].end - group[0].start) * 1e12
        kept.append(Period(span.code[0], span.code[1], span.start, span.end, span.margin, first_ps))
        if expected == last:
            break
    if kept[-1].c * (1 << nf) + kept[-1].f != last:
        after = kept[-1].c * (1 << nf) + kept[-1].f
        raise SweepError(f"codes after {_name(after, nf)} have no settled period (the record ends)")
    return kept


def _moved(span):
    return span.fault or f"code pins move inside the kept period, settling at {span.settled * 1e9:.4f} ns"


def _name(index, nf):
    return f"({index >> nf},{index & ((1 << nf) - 1)})"


def steps(table, nc, nf):
    """Return every fine step (coarse held) and coarse step (fine held) as (from, to, decrease_ps)."""
    out = []
    for c in range(1 << nc):
        for f in range(1 << nf):
            here = table.get((c, f))
            if here is None:
                continue
            for nxt in ((c, f + 1), (c + 1, f)):
                if nxt in table:
                    out.append(((c, f), nxt, here.period_ps - table[nxt].period_ps))
    return out


def figures(kept, nc, nf, resolution_ps=0.0, window=WINDOW_MHZ, target=TARGET_MHZ):
    """Return the sweep's figures and its reversing steps from one Period a code."""
    table = {(p.c, p.f): p for p in kept}
    all_steps = steps(table, nc, nf)
    reversing = [s for s in all_steps if s[2] <= resolution_ps]
    fine = [s for s in all_steps if s[0][0] == s[1][0]]
    in_window = []
    for a, b, _ in fine:
        fa, fb = table[a].f_mhz, table[b].f_mhz
        if any(window[0] <= x <= window[1] for x in (fa, fb)):
            in_window.append((abs(fb - fa), a, b))
    if not in_window:
        raise SweepError(f"no fine step has an end within {window[0]:g} to {window[1]:g} MHz")
    nearest = min(kept, key=lambda p: abs(p.f_mhz - target))
    slowest = min(kept, key=lambda p: p.f_mhz)
    fastest = max(kept, key=lambda p: p.f_mhz)
    least = min(all_steps, key=lambda s: s[2])
    worst_fine = max(in_window)
    return {
        "fmin_mhz": (slowest.f_mhz, f"at ({slowest.c},{slowest.f})"),
        "fmax_mhz": (fastest.f_mhz, f"at ({fastest.c},{fastest.f})"),
        "nearest_err_mhz": (abs(nearest.f_mhz - target), f"at ({nearest.c},{nearest.f}), {nearest.f_mhz:.3f} MHz"),
        "fine_step_mhz": (worst_fine[0], f"from {_pair(worst_fine[1])} to {_pair(worst_fine[2])}"),
        "reversals": (len(reversing), f"of {len(all_steps)} steps, resolution {resolution_ps:g} ps"),
        "min_step_ps": (least[2], f"from {_pair(least[0])} to {_pair(least[1])}"),
    }, reversing


def _pair(code):
    return f"({code[0]},{code[1]})"


def write_table(kept, path):
    """Write the per-code period table."""
    with open(path, "w") as out:
        out.write("c,f,period_ps,f_mhz,start_ns,settle_margin_ps,first_period_ps\n")
        for p in kept:
            first = "" if p.first_ps is None else f"{p.first_ps:.4f}"
            out.write(f"{p.c},{p.f},{p.period_ps:.4f},{p.f_mhz:.4f},{p.start * 1e9:.5f},{p.margin:.1f},{first}\n")


def report(kept, nc, nf, first, last, hold, resolution_ps, table):
    """Print what a sweep kept and, for the whole code range, its figures; return the exit code."""
    worst = min(kept, key=lambda p: p.margin)
    print(f"sweep: {len(kept)} codes kept, the last of {hold} periods each; table in {table}")
    print(f"sweep: least time from settled code to the next controlled stage switching {worst.margin:.1f} ps "
          f"at ({worst.c},{worst.f})")
    moved = [p for p in kept if p.transient_ps is not None]
    if moved:
        big = max(moved, key=lambda p: abs(p.transient_ps))
        print(f"sweep: largest code-change transient {big.transient_ps:+.3f} ps, first period against the kept "
              f"one, at ({big.c},{big.f})")
    top = (1 << (nc + nf)) - 1
    if first != 0 or (last is not None and last != top):
        end = last if last is not None else top
        print(f"sweep: slice of codes {_name(first, nf)} to {_name(end, nf)}, so the range figures are not printed")
        return 0
    try:
        values, reversing = figures(kept, nc, nf, resolution_ps)
    except SweepError as err:
        print(f"sweep: failed: {err}", file=sys.stderr)
        return 1
    for a, b, decrease in reversing[:20]:
        print(f"sweep: reversal from {_pair(a)} to {_pair(b)}, period lowered by {decrease:.3f} ps")
    for name, (value, where) in values.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")
        print(f"sweep: {name} {where}")
    return 0


def read_table(path):
    """Return {(c, f): period_ps} from a per-code table; fail on a missing, garbled or empty one."""
    try:
        with open(path) as f:
            rows = list(csv.DictReader(f))
        table = {(int(r["c"]), int(r["f"])): float(r["period_ps"]) for r in rows}
    except (OSError, KeyError, TypeError, ValueError) as err:
        raise SweepError(f"{path}: {err}") from err
    if not table:
        raise SweepError(f"{path}: no codes")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m monodel.bench.sweep", description="figures of the code sweep")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder holding the record")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--start", type=int, default=0, help="first code of a slice")
    parser.add_argument("--last", type=int, default=None, help="last code of a slice (default: the top code)")
    parser.add_argument("--hold", type=int, default=HOLD, help="periods a code")
    parser.add_argument("--keep", type=int, default=None, help="which period of each code to keep (default: the last)")
    parser.add_argument("--table", default=TABLE, help="name of the per-code table in the run folder")
    parser.add_argument("--resolution-ps", type=float, default=0.0,
                        help="a step that lowers the period by no more than this counts as a reversal")
    args = parser.parse_args(argv)

    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as err:
        print(f"sweep: failed: no supply given (--vdd or SIGNOFF_VDD): {err}", file=sys.stderr)
        return 1
    record_path = Path(args.dir) / RECORD
    try:
        print(f"sweep: reading {record_path} at {vdd:g} V", flush=True)
        record = read(record_path)
        kept = keep(periods(record, vdd), record.nc, record.nf, args.start, args.hold, args.last, args.keep)
        table = Path(args.dir) / args.table
        write_table(kept, table)
    except SweepError as err:
        print(f"sweep: failed: {err}", file=sys.stderr)
        return 1
    return report(kept, record.nc, record.nf, args.start, args.last, args.keep or args.hold, args.resolution_ps, table)


if __name__ == "__main__":
    sys.exit(main())
