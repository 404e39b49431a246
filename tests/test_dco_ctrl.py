"""Control register through d_cosim: bit order, load, step and the end flag."""

import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# Coarse and fine bits of each register built, and the pin of the top code bit
WIDTHS = {"4+6": (4, 6, "C3", 9), "5+6": (5, 6, "C4", 10)}


@dataclass
class Register:
    """A dco_ctrl library built for one width."""

    so: Path
    nc: int
    nf: int
    top_pin: str
    top_bit: int

    @property
    def pins(self):
        nc, nf = self.nc, self.nf
        return ([f"C{i}" for i in reversed(range(nc))] + [f"CB{i}" for i in reversed(range(nc))]
                + [f"F{i}" for i in reversed(range(nf))] + [f"FB{i}" for i in reversed(range(nf))] + ["DONE"])

    @property
    def bits(self):
        return self.nc + self.nf


# Clock rises at 1, 3, 5, ... ns; LOAD and the code change between edges
DECK = """* dco_ctrl bit order
.param vdd = 1.2
vclk CLK 0 pulse(0 1.2 1n 20p 20p 0.98n 2n)
vload LOAD 0 pwl(0 1.2 {load_end}n 1.2 {load_fall}n 0)
vstep STEP 0 1.2
{code_sources}
.model to_digital adc_bridge(in_low = 0.6 in_high = 0.6 rise_delay = 10p fall_delay = 10p)
.model to_analog dac_bridge(out_low = 0 out_high = 1.2 out_undef = 0.6 t_rise = 20p t_fall = 20p)
.model register d_cosim(simulation = "{so}" delay = 10p)
ain [CLK LOAD STEP {code_nodes}] [d_clk d_load d_step {code_digital}] to_digital
actrl [d_clk d_load d_step {code_digital}] [{out_digital}] register
aout [{out_digital}] [{pins}] to_analog
.control
tran 10p {stop}n
wrdata {out} {vectors}
.endc
.end
"""


@pytest.fixture(scope="module", params=list(WIDTHS))
def library(request, tmp_path_factory):
    """Build rtl/dco_ctrl.v for d_cosim at one width into a folder of the test's own."""
    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    nc, nf, top_pin, top_bit = WIDTHS[request.param]
    folder = tmp_path_factory.mktemp(f"cosim_{nc}_{nf}")
    print(f"building dco_ctrl with NC={nc} NF={nf} in {folder}")
    result = subprocess.run(["ngspice", "--", "vlnggen", f"-GNC={nc}", f"-GNF={nf}", str(ROOT / "rtl/dco_ctrl.v")],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    so = folder / "dco_ctrl.so"
    assert so.exists(), result.stdout[-2000:] + result.stderr[-2000:]
    return Register(so, nc, nf, top_pin, top_bit)


def simulate(library, tmp_path, code, edges, load_edges=1, hold=2, last=None):
    """Load code on the first load_edges clock edges, then step; return the pin levels after each edge."""
    bits, pins = library.bits, library.pins
    last = (1 << bits) - 1 if last is None else last
    values = [("HOLD", 4, hold), ("CODE", bits, code), ("LAST", bits, last)]
    nodes = [(f"{name}{i}", (value >> i) & 1) for name, width, value in values for i in reversed(range(width))]
    sources = "\n".join(f"v{node} {node} 0 {1.2 * level}" for node, level in nodes)
    deck = DECK.format(
        load_end=2 * load_edges, load_fall=2 * load_edges + 0.02, code_sources=sources, so=library.so,
        code_nodes=" ".join(node for node, _ in nodes),
        code_digital=" ".join(f"d_{node.lower()}" for node, _ in nodes),
        out_digital=" ".join(f"d_{p}" for p in pins), pins=" ".join(pins),
        stop=2 * edges + 1, out=tmp_path / "pins.txt", vectors=" ".join(f"v({p})" for p in pins))
    (tmp_path / "order.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "order.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    rows = [[float(x) for x in line.split()] for line in (tmp_path / "pins.txt").read_text().splitlines()]

    # Levels 0.5 ns after each edge: wrdata gives a time and a value column a vector
    levels = []
    for k in range(edges):
        t = 1.5e-9 + 2e-9 * k
        row = min(rows, key=lambda r: abs(r[0] - t))
        levels.append({p: int(row[2 * i + 1] > 0.6) for i, p in enumerate(pins)})
    return levels


def code_of(levels):
    nc = sum(1 for p in levels if p.startswith("C") and not p.startswith("CB"))
    nf = sum(1 for p in levels if p.startswith("F") and not p.startswith("FB"))
    c = sum(levels[f"C{i}"] << i for i in range(nc))
    f = sum(levels[f"F{i}"] << i for i in range(nf))
    assert all(levels[f"CB{i}"] == 1 - levels[f"C{i}"] for i in range(nc)), levels
    assert all(levels[f"FB{i}"] == 1 - levels[f"F{i}"] for i in range(nf)), levels
    return c, f


def test_loaded_code_reaches_pins_most_significant_first(library, tmp_path):
    # Top code bit and fine 3: the top coarse pin only, then F1 and F0
    nc, nf = library.nc, library.nf
    levels = simulate(library, tmp_path, (1 << (nc + nf - 1)) + 3, edges=1)[0]
    print("pins after the load:", levels)
    assert [levels[f"C{i}"] for i in reversed(range(nc))] == [1] + [0] * (nc - 1)
    assert [levels[f"F{i}"] for i in reversed(range(nf))] == [0, 0, 0, 0, 1, 1]
    assert code_of(levels) == (1 << (nc - 1), 3)
    assert levels["DONE"] == 0


def high_pins(levels):
    return sorted(p for p, level in levels.items() if level and p != "DONE")


def test_each_code_bit_drives_its_own_pin_and_complement(library, tmp_path):
    top_pin, top_bit = library.top_pin, library.top_bit
    bars = [p for p in library.pins if "B" in p]
    # Top bit alone, bit 0 alone, and alternate bits
    top = simulate(library, tmp_path, 1 << top_bit, edges=1)[0]
    print(f"code bit {top_bit} alone:", high_pins(top))
    assert high_pins(top) == sorted([top_pin] + [p for p in bars if p != top_pin[0] + "B" + top_pin[1:]])
    bottom = simulate(library, tmp_path, 1, edges=1)[0]
    print("code bit 0 alone:", high_pins(bottom))
    assert high_pins(bottom) == sorted(["F0"] + [p for p in bars if p != "FB0"])
    alternate = sum(1 << k for k in range(0, library.bits, 2))
    levels = simulate(library, tmp_path, alternate, edges=1)[0]
    c, f = code_of(levels)
    print(f"code {alternate:#b}: coarse {c:#b}, fine {f:#b}")
    assert (c << library.nf) + f == alternate


def test_step_holds_two_clocks_then_counts_fine_and_carries_into_coarse(library, tmp_path):
    # from (2,62): two clocks each at (2,62), (2,63), the carry to (3,0), then (3,1)
    seen = [code_of(levels) for levels in simulate(library, tmp_path, 2 * 64 + 62, edges=8)]
    print("codes after each edge:", seen)
    assert seen == [(2, 62), (2, 62), (2, 63), (2, 63), (3, 0), (3, 0), (3, 1), (3, 1)]


def test_hold_of_one_steps_every_clock(library, tmp_path):
    seen = [code_of(levels) for levels in simulate(library, tmp_path, 5, edges=4, hold=1)]
    print("codes after each edge:", seen)
    assert seen == [(0, 5), (0, 6), (0, 7), (0, 8)]


def test_hold_of_three_steps_every_third_clock(library, tmp_path):
    seen = [code_of(levels) for levels in simulate(library, tmp_path, 5, edges=7, hold=3)]
    print("codes after each edge:", seen)
    assert seen == [(0, 5), (0, 5), (0, 5), (0, 6), (0, 6), (0, 6), (0, 7)]


def test_slice_ends_at_its_last_code(library, tmp_path):
    levels = simulate(library, tmp_path, 64 + 62, edges=6, last=64 + 63)
    seen = [(code_of(x), x["DONE"]) for x in levels]
    print("codes and DONE after each edge:", seen)
    assert seen == [((1, 62), 0), ((1, 62), 0), ((1, 63), 0), ((1, 63), 0), ((1, 63), 1), ((1, 63), 1)]


def test_last_code_holds_and_flags_the_end(library, tmp_path):
    levels = simulate(library, tmp_path, (1 << library.bits) - 2, edges=6)
    seen = [(code_of(x), x["DONE"]) for x in levels]
    print("codes and DONE after each edge:", seen)
    top = (1 << library.nc) - 1
    assert seen == [((top, 62), 0), ((top, 62), 0), ((top, 63), 0), ((top, 63), 0), ((top, 63), 1), ((top, 63), 1)]


def test_top_coarse_bit_carries_in_from_the_bit_below(library, tmp_path):
    # From (2^(nc-1) - 1, 63) the next code sets only the top coarse bit
    half = 1 << (library.nc - 1)
    seen = [code_of(levels) for levels in simulate(library, tmp_path, half * 64 - 1, edges=4)]
    print("codes after each edge:", seen)
    assert seen == [(half - 1, 63), (half - 1, 63), (half, 0), (half, 0)]
