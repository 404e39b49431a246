"""Supply bench on an ideal oscillator."""

import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass

import pytest

from monodel import design as design_module
from monodel import render
from tests.conftest import DESIGN
from tests.test_nearest500 import read_run, simulate

TARGET_MHZ = 500.0
CODES = 1024
NOMINAL_V, LOW_V, HIGH_V = 1.2, 1.14, 1.26
LIMIT = 1.0
FIGURES = ["f_low_mhz", "f_nom_mhz", "f_high_mhz", "code", "sens_pct_per_pct"]

# Read the code at the supply's own level, and run only while EN sits at the supply and every bar pin
# complements its true pin, so a run that leaves a pin at the old supply stops the ring
FAKE = """\
.subckt dco_conv VDD VSS EN C3 C2 C1 C0 CB3 CB2 CB1 CB0 F5 F4 F3 F2 F1 F0 FB5 FB4 FB3 FB2 FB1 FB0 OUT
bcode CODE 0 v = nint((512*v(C3) + 256*v(C2) + 128*v(C1) + 64*v(C0) + 32*v(F5) + 16*v(F4) + 8*v(F3)
+ + 4*v(F2) + 2*v(F1) + v(F0)) / v(VDD))
bpairs PAIRS 0 v = abs(v(C3) + v(CB3) - v(VDD)) + abs(v(C2) + v(CB2) - v(VDD)) + abs(v(C1) + v(CB1) - v(VDD))
+ + abs(v(C0) + v(CB0) - v(VDD)) + abs(v(F5) + v(FB5) - v(VDD)) + abs(v(F4) + v(FB4) - v(VDD))
+ + abs(v(F3) + v(FB3) - v(VDD)) + abs(v(F2) + v(FB2) - v(VDD)) + abs(v(F1) + v(FB1) - v(VDD))
+ + abs(v(F0) + v(FB0) - v(VDD)) < 0.01
bgate GATE 0 v = abs(v(EN) - v(VDD)) < 0.01 && v(PAIRS) > 0.5 && v(VDD) > min_v
bfreq FREQ 0 v = (base_mhz + step_mhz * v(CODE)) * (1 + slope * (v(VDD) - 1.2) / 1.2)
cphase PHASE 0 1p
bphase 0 PHASE i = 1e-12 * (v(GATE) > 0.5 ? 1e6 * v(FREQ) : -v(PHASE) / 1e-10)
bout OUT 0 v = v(PHASE) < cycles ? v(VDD) / 2 * (1 - cos(2 * pi * v(PHASE))) : 0
.ends dco_conv
"""


@dataclass(frozen=True)
class Oscillator:
    """Runs at (base + step*code) * (1 + slope*(v - 1.2)/1.2) MHz, above min_v volts, for cycles periods."""

    base_mhz: float
    step_mhz: float
    slope: float
    min_v: float = 0.0
    cycles: float = 1e9

    def mhz(self, code, volts=NOMINAL_V):
        return (self.base_mhz + self.step_mhz * code) * (1 + self.slope * (volts - NOMINAL_V) / NOMINAL_V)

    def nearest(self):
        return min(range(CODES), key=lambda code: abs(self.mhz(code) - TARGET_MHZ))


# Code 333 runs at exactly 500 MHz at 1.2 V, and its neighbours 0.3 MHz away
SLOPES = {
    "just_past_the_limit": Oscillator(400.1, 0.3, 1.02),
    "just_under_the_limit": Oscillator(400.1, 0.3, 0.98),
}
SILENT = {
    "never_starts": Oscillator(400.1, 0.3, 0.98, cycles=0),
    "stops_below_1v17": Oscillator(400.1, 0.3, 0.98, min_v=1.17),
}


def deck(text, oscillator):
    """Replace the supply placeholder with 1.2 V, the oscillator's parameters and the fake block."""
    lines = text.splitlines()
    index = lines.index(".param vdd = {vdd}")
    parameters = [f".param {name}={value}" for name, value in asdict(oscillator).items()]
    lines[index:index + 1] = [f".param vdd={NOMINAL_V}", *parameters, "", FAKE.rstrip()]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Start every run side by side, one ngspice thread each, and return a future for each."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = render.bench(design_module.load(DESIGN), "supply")
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        futures = {}
        for case, oscillator in (SILENT | SLOPES).items():
            folder = tmp_path_factory.mktemp(f"supply_{case}")
            futures[case] = pool.submit(simulate, folder, deck(text, oscillator))
        yield futures


def test_slopes_straddle_the_limit():
    for case, oscillator in SLOPES.items():
        code = oscillator.nearest()
        low, nominal, high = (oscillator.mhz(code, volts) for volts in (LOW_V, NOMINAL_V, HIGH_V))
        sens = ((high - low) / nominal) / ((HIGH_V - LOW_V) / NOMINAL_V)
        print(f"{case}: code {code}, {low:.3f} / {nominal:.3f} / {high:.3f} MHz, sens {sens:.4f}")

        # Check by hand: the spread is 2 * slope * 0.06 / 1.2 of nominal, over a relative step of 0.1
        assert code == 333 and nominal == pytest.approx(TARGET_MHZ)
        assert sens == pytest.approx(oscillator.slope)
    assert SLOPES["just_past_the_limit"].slope > LIMIT > SLOPES["just_under_the_limit"].slope


@pytest.mark.parametrize("case", SLOPES)
def test_sensitivity_matches_the_oscillator(runs, case):
    found, _ = read_run(runs[case].result(), f"supply {case}")
    oscillator = SLOPES[case]
    code = oscillator.nearest()
    print(f"{case}: sens_pct_per_pct {found.get('sens_pct_per_pct')} against {oscillator.slope}")
    assert sorted(found) == sorted(FIGURES)
    assert found["code"] == code

    # Check each supply's frequency, then the figure against the limit
    for name, volts in (("f_low_mhz", LOW_V), ("f_nom_mhz", NOMINAL_V), ("f_high_mhz", HIGH_V)):
        assert found[name] == pytest.approx(oscillator.mhz(code, volts), rel=1e-4), name
    assert found["sens_pct_per_pct"] == pytest.approx(oscillator.slope, abs=0.005)
    assert (found["sens_pct_per_pct"] > LIMIT) == (oscillator.slope > LIMIT)


@pytest.mark.parametrize("case", SILENT)
def test_silent_ring_prints_no_figure(runs, case):
    found, log = read_run(runs[case].result(), f"supply {case}")
    reasons = [line for line in log.splitlines() if line.startswith("supply: ") and "no figure" in line]
    print(f"{case}: figures {sorted(found)}, reason {reasons}")
    assert not found
    assert reasons


def test_supply_bench_has_a_title_and_prints_each_figure(design):
    text = render.bench(design, "supply")
    head = text.splitlines()[:2]
    print(head)
    assert head[0].startswith("* supply: ")
    assert "monodel render" in head[1] and "designs/dco_conv.toml" in head[1]
    printed = re.findall(r'^\s*echo "(\w+) = \$&\w+"$', text, re.M)
    print(printed)
    assert printed == FIGURES

    # Check every run moves the supply, EN and the code pins together
    for volts in (LOW_V, NOMINAL_V, HIGH_V):
        assert f"alter vdd dc = {volts}\n" in text
        assert f"alter @ven[pwl] = [ 0 0 0.2n 0 0.3n {volts} ]" in text
        assert f"let vdd_v = {volts}\n" in text
