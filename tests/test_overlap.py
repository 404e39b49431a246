"""Coarse overlap bench on ideal oscillators."""

import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from monodel import design as design_module
from monodel import render
from tests.conftest import CASES, DESIGN
from tests.test_nearest500 import FINE_CODES, Oscillator, deck, read_run, simulate

TOP = FINE_CODES - 1
STEPS = 15
WINDOW_MHZ = (450.0, 550.0)

# Base, coarse, fine and bend in MHz. A step's overlap is 63 * (fine + bend * c) - coarse, so bend sets
# which step is least, and the edge cases put one end of the least step just inside or outside the window.
CASES_WITH_FIGURE = {
    "gap_just_over_fine_range": Oscillator(380.0, 63.2, 1.0),
    "overlap_just_under_fine_range": Oscillator(380.0, 62.8, 1.0),
    "least_is_lower_step": Oscillator(312.0, 40.0, 0.5, 0.05),
    "least_is_upper_step": Oscillator(395.0, 40.0, 0.8, -0.06),
    "low_end_just_inside": Oscillator(330.3, 40.0, 0.5, 0.05),
    "low_end_just_outside": Oscillator(329.7, 40.0, 0.5, 0.05),
    "high_end_just_inside": Oscillator(351.9, 40.0, 0.8, -0.05),
    "high_end_just_outside": Oscillator(352.5, 40.0, 0.8, -0.05),
}
CASES_WITHOUT_FIGURE = {
    "every_code_below_window": Oscillator(100.0, 20.0, 0.3),
    "gap_across_window": Oscillator(380.0, 200.0, 0.5),
    "never_starts": Oscillator(380.0, 62.8, 1.0, cycles=0),
}
RUNS = CASES_WITH_FIGURE | CASES_WITHOUT_FIGURE


def steps(oscillator):
    """Return (c, f(c,63), f(c+1,0), overlap, inside the window) for every coarse step."""
    rows = []
    for c in range(STEPS):
        upper = oscillator.mhz(c * FINE_CODES + TOP)
        lower = oscillator.mhz((c + 1) * FINE_CODES)
        inside = any(WINDOW_MHZ[0] <= end <= WINDOW_MHZ[1] for end in (upper, lower))
        rows.append((c, upper, lower, upper - lower, inside))
    return rows


def least(oscillator):
    """Return (overlap, step) of the least overlap among the steps inside the window, or None."""
    counted = [(overlap, c) for c, _, _, overlap, inside in steps(oscillator) if inside]
    return min(counted) if counted else None


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Start every run side by side, one ngspice thread each, and return a future for each."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    bench = render.bench(design_module.load(DESIGN), "overlap")
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        futures = {}
        for case, oscillator in RUNS.items():
            folder = tmp_path_factory.mktemp(f"overlap_{case}")
            futures[case] = pool.submit(simulate, folder, deck(bench, oscillator))
        yield futures


def figures(runs, case):
    return read_run(runs[case].result(), f"overlap {case}")


def test_oscillators_set_up_each_case():
    for case, oscillator in RUNS.items():
        print(f"{case}: least {least(oscillator)}, steps inside",
              [(c, round(overlap, 3)) for c, _, _, overlap, inside in steps(oscillator) if inside])

    # Check the sign at the limit, one step inside the window and the same overlap at every step
    assert least(CASES_WITH_FIGURE["gap_just_over_fine_range"]) == pytest.approx((-0.2, 1))
    assert least(CASES_WITH_FIGURE["overlap_just_under_fine_range"]) == pytest.approx((0.2, 1))

    # Check two unequal overlaps inside the window, the least first and then last, with a bigger gap outside
    for case, position in (("least_is_lower_step", 0), ("least_is_upper_step", -1)):
        rows = steps(CASES_WITH_FIGURE[case])
        inside = [overlap for _, _, _, overlap, counted in rows if counted]
        outside = [overlap for c, upper, lower, overlap, counted in rows if not counted and 400 < upper < 600]
        assert len(inside) >= 2 and len(set(inside)) == len(inside)
        assert min(inside) == inside[position] > 0
        assert min(outside) < 0

    # Check the least step's only end in the window sits 0.3 MHz inside or outside its edge
    for case, edge, picked in (("low_end_just_inside", 450.3, True), ("low_end_just_outside", 449.7, False),
                               ("high_end_just_inside", 549.7, True), ("high_end_just_outside", 550.3, False)):
        oscillator = CASES_WITH_FIGURE[case]
        edge_step = next(c for c, upper, lower, _, _ in steps(oscillator)
                         if abs(upper - edge) < 1e-9 or abs(lower - edge) < 1e-9)
        assert steps(oscillator)[edge_step][4] == picked
        assert (least(oscillator)[1] == edge_step) == picked
        assert least(oscillator)[0] < 0 if picked else least(oscillator)[0] > 0

    # Check no step has an end in the window
    for oscillator in CASES_WITHOUT_FIGURE.values():
        assert least(oscillator) is None or oscillator.cycles == 0


@pytest.mark.parametrize("case", CASES_WITH_FIGURE)
def test_overlap_is_the_least_inside_the_window(runs, case):
    found, log = figures(runs, case)
    overlap, step = least(CASES_WITH_FIGURE[case])
    counted = len(re.findall(r"^overlap: step .* counted$", log, re.M))
    print(f"{case}: bench {found.get('coarse_overlap_mhz')} MHz at step {found.get('coarse_overlap_step')}, "
          f"expected {overlap:.3f} MHz at step {step}, {counted} steps counted")
    assert found["coarse_overlap_mhz"] == pytest.approx(overlap, abs=0.05)
    assert found["coarse_overlap_step"] == step
    assert counted == sum(inside for *_, inside in steps(CASES_WITH_FIGURE[case]))


@pytest.mark.parametrize("case, sign", [("gap_just_over_fine_range", -1), ("overlap_just_under_fine_range", 1)])
def test_overlap_sign_at_the_limit(runs, case, sign):
    found, _ = figures(runs, case)
    print(f"{case}: coarse_overlap_mhz {found['coarse_overlap_mhz']}, expected sign {sign}")
    assert found["coarse_overlap_mhz"] * sign > 0


@pytest.mark.parametrize("case", CASES_WITHOUT_FIGURE)
def test_no_step_in_the_window_prints_no_figure(runs, case):
    found, log = figures(runs, case)
    reasons = [line for line in log.splitlines() if line.startswith("overlap: ") and "no figure" in line]
    print(f"{case}: figures {sorted(found)}, reason {reasons}")
    assert not found
    assert reasons


@pytest.mark.parametrize("path, nf", [(DESIGN, 6), (CASES / "design_bits_ten.toml", 5),
                                      (CASES / "design_bits_eleven.toml", 6)])
def test_bench_times_both_ends_of_every_coarse_step(path, nf):
    design = design_module.load(path)
    text = render.bench(design, "overlap")
    fine = 2 ** nf
    print(f"{path.name}: nc {design.nc}, nf {design.nf}")
    assert text.splitlines()[0].startswith(f"* overlap: least coarse overlap f(c,{fine - 1}) - f(c+1,0)")
    assert "monodel render" in text.splitlines()[1]
    assert f"while k < {2 * (2 ** design.nc - 1)} & failed = 0" in text
    assert f"let trial = c * {fine} + {fine - 1}" in text
    assert f"let trial = (c + 1) * {fine}" in text

    # Check the code pins, the maximum step and the figures
    line = re.search(r"^xdut (.*)$", text, re.M).group(1).split()
    assert line[:-1] == design.ports and line[-1] == design.name
    assert set(re.findall(r"^\s*tran (\S+) \S+ 0 (\S+)$", text, re.M)) == {(render.STEP, render.STEP)}
    assert re.findall(r'^\s*echo "(\w+) = \$&\w+"$', text, re.M) == ["coarse_overlap_mhz", "coarse_overlap_step"]
    assert "if upper >= 450 & upper <= 550" in text and "if lower >= 450 & lower <= 550" in text
