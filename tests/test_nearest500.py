"""Nearest-500 MHz benches on an ideal oscillator."""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import pytest

from monodel import design as design_module
from monodel import render

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "dco_conv.toml"
FAKE = ROOT / "tests" / "cases" / "fake_dco.spice"
TARGET_MHZ = 500.0
FINE_CODES = 64
CODES = 16 * FINE_CODES
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


@dataclass(frozen=True)
class Oscillator:
    """Runs at base + coarse*c + fine*f + bend*c*f MHz, from rise_ns after EN rises to fall_ns after it falls."""

    base_mhz: float
    coarse_mhz: float
    fine_mhz: float
    bend_mhz: float = 0.0
    rise_ns: float = 0.3
    fall_ns: float = 0.0
    cycles: float = 1e9

    def mhz(self, code):
        coarse, fine = divmod(code, FINE_CODES)
        return self.base_mhz + self.coarse_mhz * coarse + self.fine_mhz * fine + self.bend_mhz * coarse * fine

    def nearest(self):
        return min(range(CODES), key=lambda code: abs(self.mhz(code) - TARGET_MHZ))

    def landing(self):
        """Return the coarse code that a search at fine code 0 stops at."""
        below = [c for c in range(CODES // FINE_CODES) if self.mhz(c * FINE_CODES) <= TARGET_MHZ]
        return max(below, default=0)

    def start_ns(self, code):
        """Return the time from EN's rising 50 % point to OUT's first rise."""
        return self.rise_ns + 250.0 / self.mhz(code)


SEARCHES = {
    "nearest_one_coarse_below": Oscillator(400.25, 30.4, 1.0),
    "nearest_two_coarse_below": Oscillator(300.13, 21.1, 0.9, 0.02),
    "lower_neighbour_nearer": Oscillator(380.8, 64.0, 1.0),
    "upper_neighbour_nearer": Oscillator(380.3, 64.0, 1.0),
    "lower_nearer_across_gap": Oscillator(366.5, 70.0, 1.0),
    "upper_nearer_across_gap": Oscillator(361.5, 70.0, 1.0),
    "every_code_above": Oscillator(600.0, 20.0, 1.0),
    "every_code_below": Oscillator(100.0, 20.0, 1.0),
}

# Code 64 runs at exactly 500 MHz. With rise_ns at 1.65, OUT would cross mid-supply 5.05 ns after EN falls
# and every 1 ns after that. It is high at 4.9 and at 15 ns, so a stop there pulls it through mid-supply
# once more, before the window at 4.9 ns and inside it at 15 ns.
EDGES = {
    "stops_at_once": (Oscillator(436.0, 64.0, 1.0, rise_ns=0.4), 0),
    "stops_before_window": (Oscillator(436.0, 64.0, 1.0, rise_ns=1.65, fall_ns=4.9), 0),
    "runs_into_window": (Oscillator(436.0, 64.0, 1.0, rise_ns=1.65, fall_ns=5.1), 1),
    "runs_to_15_ns": (Oscillator(436.0, 64.0, 1.0, rise_ns=1.65, fall_ns=15.0), 11),
}

# Three periods pass the search but not the 23 rises of run500, and the ring is dead when EN falls
SILENT = {
    ("run500", "never_starts"): Oscillator(436.0, 64.0, 1.0, cycles=0),
    ("run500", "stops_after_three_periods"): Oscillator(436.0, 64.0, 1.0, cycles=3),
    ("enable", "never_starts"): Oscillator(436.0, 64.0, 1.0, cycles=0),
    ("enable", "stops_after_three_periods"): Oscillator(436.0, 64.0, 1.0, cycles=3),
}

# List the silent rings first, because a run that fails its last timing takes the longest
RUNS = dict(SILENT)
RUNS |= {("run500", case): oscillator for case, oscillator in SEARCHES.items()}
RUNS |= {("enable", case): oscillator for case, (oscillator, _) in EDGES.items()}


def deck(text, oscillator):
    """Replace the supply placeholder with 1.2 V, the oscillator's parameters and the fake block."""
    lines = text.splitlines()
    index = lines.index(".param vdd = {vdd}")
    parameters = [f".param {name}={value}" for name, value in asdict(oscillator).items()]
    lines[index:index + 1] = [".param vdd=1.2", *parameters, "", FAKE.read_text().rstrip()]
    return "\n".join(lines) + "\n"


def simulate(folder, text):
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Start every run side by side, one ngspice thread each, and return a future for each."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    design = design_module.load(DESIGN)
    benches = {name: render.bench(design, name) for name in ("run500", "enable")}
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        futures = {}
        for (bench, case), oscillator in RUNS.items():
            folder = tmp_path_factory.mktemp(f"{bench}_{case}")
            futures[bench, case] = pool.submit(simulate, folder, deck(benches[bench], oscillator))
        yield futures


def read_run(result, label):
    """Return a run's name = value figures and its log, failing on an error or an unfinished deck."""
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    assert not re.search(r"^\s*error", log, re.M | re.I), log[-3000:]
    assert "Total analysis time" in log, f"the deck stopped before its end\n{log[-3000:]}"
    found = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    print(f"{label}: {found}")
    return found, log


def figures(runs, bench, case):
    return read_run(runs[bench, case].result(), f"{bench} {case}")


def test_oscillators_set_up_each_case():
    for case, oscillator in SEARCHES.items():
        code = oscillator.nearest()
        print(f"{case}: nearest code {code} = {divmod(code, FINE_CODES)} at {oscillator.mhz(code):.3f} MHz, "
              f"coarse search stops at {oscillator.landing()}")

    # Check the nearest code lies one and two coarse codes below the coarse search's stop
    for case, below in (("nearest_one_coarse_below", 1), ("nearest_two_coarse_below", 2)):
        oscillator = SEARCHES[case]
        assert oscillator.landing() - oscillator.nearest() // FINE_CODES == below

    # Check which neighbour is nearer, inside a coarse code and across a gap between two
    for case, lower, carry in (("lower_neighbour_nearer", True, False), ("upper_neighbour_nearer", False, False),
                               ("lower_nearer_across_gap", True, True), ("upper_nearer_across_gap", False, True)):
        oscillator = SEARCHES[case]
        under = max(code for code in range(CODES) if oscillator.mhz(code) <= TARGET_MHZ)
        assert oscillator.mhz(under + 1) > TARGET_MHZ
        assert oscillator.nearest() == (under if lower else under + 1)
        assert (under % FINE_CODES == FINE_CODES - 1) == carry

    # Check 500 MHz lies outside the code range at each end
    assert SEARCHES["every_code_above"].nearest() == 0
    assert SEARCHES["every_code_above"].mhz(0) > TARGET_MHZ
    assert SEARCHES["every_code_below"].nearest() == CODES - 1
    assert SEARCHES["every_code_below"].mhz(CODES - 1) < TARGET_MHZ

    # Check the runner-up is far enough away for the bench's timing to tell them apart
    for case, oscillator in SEARCHES.items():
        errors = sorted(abs(oscillator.mhz(code) - TARGET_MHZ) for code in range(CODES))
        assert errors[1] - errors[0] >= 0.05, case


@pytest.mark.parametrize("case", SEARCHES)
def test_run500_picks_the_nearest_code(runs, case):
    found, _ = figures(runs, "run500", case)
    oscillator = SEARCHES[case]
    expected = oscillator.nearest()
    print(f"{case}: bench chose {found.get('code')}, nearest is {expected} at {oscillator.mhz(expected):.3f} MHz")
    assert found.get("code") == expected


@pytest.mark.parametrize("case", SEARCHES)
def test_run500_figures_match_the_oscillator(runs, case):
    found, _ = figures(runs, "run500", case)
    oscillator = SEARCHES[case]
    mhz = oscillator.mhz(int(found["code"]))
    print(f"{case}: f_mhz {found['f_mhz']} against {mhz:.4f}, duty_pct {found['duty_pct']}, "
          f"idd_ua {found['idd_ua']} against {0.2 * mhz:.3f}")
    assert found["f_mhz"] == pytest.approx(mhz, rel=1e-4)
    assert found["err_mhz"] == pytest.approx(abs(found["f_mhz"] - TARGET_MHZ), abs=1e-3)
    assert found["duty_pct"] == pytest.approx(50.0, abs=0.5)

    # Compare with the fake's 0.2 uA per MHz
    assert found["idd_ua"] == pytest.approx(0.2 * mhz, rel=1e-3)


@pytest.mark.parametrize("case", EDGES)
def test_enable_counts_edges_after_en_falls(runs, case):
    found, _ = figures(runs, "enable", case)
    oscillator, expected = EDGES[case]
    print(f"{case}: stops {oscillator.fall_ns} ns after EN falls, off_edges {found.get('off_edges')}, expected {expected}")
    assert found.get("off_edges") == expected


@pytest.mark.parametrize("case", EDGES)
def test_enable_start_matches_the_oscillator(runs, case):
    found, _ = figures(runs, "enable", case)
    oscillator, _ = EDGES[case]
    expected = oscillator.start_ns(oscillator.nearest())
    print(f"{case}: start_ns {found.get('start_ns')} against {expected:.3f}")
    assert "start_ns" in found
    assert found["start_ns"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("bench, case", SILENT)
def test_silent_ring_prints_no_figure(runs, bench, case):
    found, log = figures(runs, bench, case)
    reasons = [line for line in log.splitlines() if line.startswith(f"{bench}: ") and "no figure" in line]
    print(f"{bench} {case}: figures {sorted(found)}, reason {reasons}")
    assert not found
    assert reasons
