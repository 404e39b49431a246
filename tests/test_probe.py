"""Fine steps read from the probe bench's output."""

import pytest

from monodel.bench import probe


def line(corner, c, f, mhz, idd=150.0):
    return f"probe {corner} c={c}.0 f={f}.0: t_first=8.1e-09, t_last=2.7e-08, i_avg=-0.000155, f_mhz={mhz}, idd_ua={idd}"


def table(rows, corner="tt"):
    """Build a table from {c: [f_mhz of each fine code]}."""
    return probe.parse("\n".join(line(corner, c, f, mhz) for c, freqs in rows.items() for f, mhz in enumerate(freqs)))


def test_reads_a_signoff_line():
    t = probe.parse("Not a sign-off.\n" + line("ss", 14, 31, 496.29, 147.1))
    print(t)
    assert t[("ss", 14, 31)] == (496.29, 147.1)


@pytest.mark.parametrize("text", [
    "probe tt c=5.0 f=31.0 f_mhz=517.3",
    "probe tt c=5.0 f=31.0: f_mhz=517.3",
    "probe tt c=5.0: f_mhz=517.3, idd_ua=150",
    "probe tt c=5.0 f=31.0: f_mhz=5x7, idd_ua=150",
    "no probe here",
    "",
])
def test_garbled_or_missing_output_fails(text):
    print(f"reading {text!r}")
    with pytest.raises(probe.ProbeError):
        probe.parse(text)


def test_a_missing_fine_code_fails():
    t = table({0: [480.0, 481.0, 482.0, 483.0]})
    del t[("tt", 0, 2)]
    with pytest.raises(probe.ProbeError):
        probe.fine_steps(t, "tt", 0, 2)


def test_window_takes_ranges_that_touch_its_edges():
    t = table({0: [470.0, 475.0, 480.0, 489.99], 1: [480.0, 485.0, 488.0, 490.0]})
    print(probe.window_codes(t, "tt", 1, 2))
    assert probe.window_codes(t, "tt", 1, 2) == [1]


@pytest.mark.parametrize("freqs,worst", [
    ([495.0, 497.5, 498.0, 498.5], 2.5),
    ([495.0, 495.5, 496.0, 498.5], 2.5),
])
def test_worst_step_is_found_in_either_order(freqs, worst):
    s = probe.summary(table({0: freqs, 1: [f + 30 for f in freqs]}), "tt", 1, 2)
    print(s)
    assert s["worst_window"][0] == pytest.approx(worst)


@pytest.mark.parametrize("freqs,least", [
    ([495.0, 494.99, 496.0, 497.0], -0.01),
    ([495.0, 496.0, 497.0, 496.99], -0.01),
])
def test_least_step_is_found_in_either_order(freqs, least):
    s = probe.summary(table({0: freqs, 1: [f + 30 for f in freqs]}), "tt", 1, 2)
    assert s["least"][0] == pytest.approx(least)


def test_a_step_just_outside_the_window_is_not_counted():
    inside = probe.summary(table({0: [505.0, 509.99, 513.0, 514.0], 1: [540.0] * 4}), "tt", 1, 2)
    outside = probe.summary(table({0: [505.0, 506.0, 510.01, 515.0], 1: [540.0] * 4}), "tt", 1, 2)
    print(inside["worst_window"], outside["worst_window"])
    assert inside["worst_window"][0] == pytest.approx(4.99)
    assert outside["worst_window"][0] == pytest.approx(4.01)


def test_no_coarse_code_near_500_fails():
    with pytest.raises(probe.ProbeError):
        probe.summary(table({0: [300.0, 301.0, 302.0, 303.0], 1: [400.0] * 4}), "tt", 1, 2)
