"""Phase noise by the ISF: the sum by hand, nets and devices, edge records and their failures."""

import math

import numpy as np
import pytest

from monodel.bench import pnoise
from monodel.noise import Device, Source

QUARTERS = [0.125, 0.375, 0.625, 0.875]


def device(name, drain, gate, source, model="sg13_lv_nmos"):
    return Device(name, drain, gate, source, "VSS", model)


# Two ring nets a and b: a's stage has a branch with its switch below inner node m, and z buffers a
DEVICES = [
    device("X1", "a__t0", "b", "VDD__t1", "sg13_lv_pmos"),
    device("X2", "a__t1", "b", "m"),
    device("X3", "m", "EN", "VSS__t3"),
    device("X4", "b__t0", "a__t0", "VSS"),
    device("X5", "z", "a__t1", "VSS"),
    device("X6", "VSS__t2", "VSS__t2", "VSS__t4"),
]
PORTS = ["VDD", "VSS", "EN", "OUT"]


def test_phase_noise_sum_by_hand():
    # s1: h = 3, 1, -1, 1 (x 1e12 rad/C): mean 1e12, mean square 3e24; white 1e-23, flicker 1e-17 / f
    # s2: h = 0, 2, 0, -2: mean 0, mean square 2e24; white 2e-23, flicker 5e-15 / f^1.2 (its mean is 0)
    # (2 pi 1e6)^2 = 3.94784e13, so S_phi = (3e24 * 1e-23 + 1e24 * 1e-23 + 2e24 * 2e-23) / 3.94784e13
    # = (30 + 10 + 40) / 3.94784e13 = 2.02642e-12 rad^2/Hz; L = 1.01321e-12, -119.943 dBc/Hz,
    # and the white part alone 70 / 3.94784e13 / 2 = 8.86565e-13, -120.523 dBc/Hz
    isf = {"s1": ([3e12, 1e12, -1e12, 1e12], QUARTERS), "s2": ([0, 2e12, 0, -2e12], QUARTERS)}
    densities = {"s1": (1e-23, [(1e-17, 1.0)]), "s2": (2e-23, [(5e-15, 1.2)])}
    parts = pnoise.contributions(isf, densities, 1e6)
    white = sum(w for w, _ in parts.values())
    total = white + sum(k for _, k in parts.values())
    print(parts, pnoise.dbc(total), pnoise.dbc(white))
    assert parts["s1"] == pytest.approx((30 / 3.94784e13, 10 / 3.94784e13), rel=1e-5)
    assert parts["s2"] == pytest.approx((40 / 3.94784e13, 0.0), rel=1e-5, abs=1e-30)
    assert pnoise.dbc(total) == pytest.approx(-119.943, abs=1e-3)
    assert pnoise.dbc(white) == pytest.approx(-120.523, abs=1e-3)


def test_moments_follow_the_phases_by_the_trapezoid_rule():
    # h = 1 at phase 0 and 3 at 0.25: mean 2 * 0.25 + 2 * 0.75 = 2, mean square 5 * 0.25 + 5 * 0.75 = 5
    mean, square = pnoise.isf_moments([3.0, 1.0], [0.25, 0.0])
    print(mean, square)
    assert (mean, square) == pytest.approx((2.0, 5.0))
    assert pnoise.isf_moments([3, 1, -1, 1], QUARTERS) == pytest.approx((1.0, 3.0))


@pytest.mark.parametrize("h, phase", [([1.0], [0.5]), ([1.0, math.nan], [0.2, 0.6]), ([1.0, 2.0], [0.2, 1.0]),
                                      ([1.0, 2.0], [0.3, 0.3]), ([1.0, 2.0], [0.1])])
def test_garbled_isf_samples_fail(h, phase):
    with pytest.raises(pnoise.PnoiseError):
        pnoise.isf_moments(h, phase)


@pytest.mark.parametrize("first, second, expect", [
    # s1 has less white noise than s2 but more in all
    ((1.0e-13, 2e-14), (1.1e-13, 0.0), "s1"),
    ((1.1e-13, 0.0), (1.0e-13, 2e-14), "s2"),
])
def test_loudest_net_in_both_orders(first, second, expect):
    for parts in ({"s1": first, "s2": second}, {"s2": second, "s1": first}):
        print(list(parts), pnoise.loudest_net(parts))
        assert pnoise.loudest_net(parts) == expect


def test_nets_without_both_an_isf_and_a_density_fail():
    with pytest.raises(pnoise.PnoiseError):
        pnoise.contributions({"s1": ([1, 2], [0.1, 0.6])}, {"s2": (1e-23, [])}, 1e6)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.dbc(0.0)


def test_devices_go_to_the_net_their_channel_drives():
    groups, idle = pnoise.assign(DEVICES, PORTS, ring=("a", "b"))
    print({net: [d.name for d in members] for net, members in groups.items()}, [d.name for d in idle])
    assert [d.name for d in groups["a"]] == ["X1", "X2", "X3"]
    assert [d.name for d in groups["b"]] == ["X4"]
    assert [d.name for d in idle] == ["X5", "X6"]


def test_inner_node_below_two_nets_fails():
    shared = DEVICES + [device("X7", "b__t1", "a", "m")]
    with pytest.raises(pnoise.PnoiseError, match="inner node m"):
        pnoise.assign(shared, PORTS, ring=("a", "b"))


def test_ring_net_without_a_device_fails():
    with pytest.raises(pnoise.PnoiseError, match="no device drives"):
        pnoise.assign(DEVICES, PORTS, ring=("a", "b", "c"))


def test_injection_goes_on_the_piece_with_the_most_pins():
    print(pnoise.pins(DEVICES, "a"))
    assert pnoise.injection_piece(DEVICES, "a") == "a__t0"
    with pytest.raises(pnoise.PnoiseError):
        pnoise.injection_piece(DEVICES, "c")


def test_noise_of_a_net_sums_its_devices():
    groups, _ = pnoise.assign(DEVICES, PORTS, ring=("a", "b"))
    sources = [Source(d, 1e-24 * (k + 1), 1e-17, 1.0) for k, d in enumerate(DEVICES)]
    densities = pnoise.net_noise(groups, sources)
    print(densities)
    assert densities["a"][0] == pytest.approx(6e-24)
    assert len(densities["a"][1]) == 3
    with pytest.raises(pnoise.PnoiseError, match="no noise source"):
        pnoise.net_noise(groups, sources[1:])


def test_pulse_carries_its_charge():
    text = pnoise.pulse([10e-9, 12e-9], [1e-15, -2e-15])
    values = np.array([float(w) for w in text[4:-1].split()]).reshape(-1, 2)
    area = float(np.sum((values[1:, 1] + values[:-1, 1]) / 2 * np.diff(values[:, 0])))
    print(text, area)
    assert area == pytest.approx(-1e-15, rel=1e-5)
    assert np.all(np.diff(values[:, 0]) > 0)


def test_schedule_places_alternate_charges_at_half_steps():
    sched = pnoise.schedule([0.0, 1e-9, 2e-9], 1e-9, phases=4, settle=1, spacing=2)
    print(sched)
    assert sched.edges == (1, 3, 5, 7)
    assert sched.times == pytest.approx((1.125e-9, 3.375e-9, 5.625e-9, 7.875e-9))
    assert sched.signs == (1, -1, 1, -1)
    assert sched.stop == pytest.approx(9.3e-9)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.schedule([0.0], 1e-9)


def test_rising_edges_by_the_cubic():
    t = np.arange(0, 3, 0.02)
    v = np.sin(2 * np.pi * t)
    edges = pnoise.rising_edges(t, v, 0.5)
    truth = np.array([0, 1, 2]) + 1 / 12
    print(edges - truth)
    assert len(edges) == 3
    assert np.max(np.abs(edges - truth)) < 1e-6
    # A crossing between the first two samples stays linear
    assert pnoise.rising_edges([0, 1, 2, 3], [0, 1, 1, 1], 0.25) == pytest.approx([0.25])


def shifted(lags, period=2e-9, count=12):
    """Return (reference, perturbed) edges: the perturbed run lags by lags[k] from edge k on."""
    reference = np.arange(count) * period
    lag = np.zeros(count)
    for k, value in lags.items():
        lag[k:] += value
    return reference, reference + lag


def test_shifts_and_isf_of_each_injection():
    # Injections in the periods from edges 2 and 4: the first delays the edges from 4 on by 1 ps, the second
    # advances those from 5 on by 0.5 ps; 1 fC then -1 fC
    sched = pnoise.Schedule((4.5e-9, 8.2e-9 + 1e-12), (0.25, 0.1), (1, -1), (2, 4), 9e-9)
    reference, perturbed = shifted({4: 1e-12, 5: -0.5e-12})
    dt, phase = pnoise.shifts(reference, perturbed, sched, 2e-9)
    h = pnoise.isf(dt, 2e-9, [1e-15, -1e-15])
    print(dt, phase, h)
    assert dt == pytest.approx([1e-12, -0.5e-12])
    assert phase == pytest.approx([0.25, 0.1])
    assert h == pytest.approx([-2 * math.pi * 1e-12 / 2e-24, -2 * math.pi * 0.5e-12 / 2e-24])


def test_shift_record_with_too_few_edges_fails():
    sched = pnoise.Schedule((4.5e-9, 8.2e-9), (0.25, 0.1), (1, -1), (2, 4), 9e-9)
    reference, perturbed = shifted({4: 1e-12}, count=7)
    with pytest.raises(pnoise.PnoiseError, match="fewer than 7"):
        pnoise.shifts(reference, perturbed[:6], sched, 2e-9)
    pnoise.shifts(reference, perturbed, sched, 2e-9)


def test_injection_outside_its_period_fails():
    sched = pnoise.Schedule((6.1e-9,), (0.05,), (1,), (2,), 9e-9)
    reference, perturbed = shifted({})
    with pytest.raises(pnoise.PnoiseError, match="outside the period"):
        pnoise.shifts(reference, perturbed, sched, 2e-9)


@pytest.mark.parametrize("text", [None, "", "0 0.1 1e-12\n", "time v\n1e-12 0.5 2e-12 0.6\n",
                                  "0 0 0 0\n1e-12 x 1e-12 0.1\n"])
@pytest.mark.filterwarnings("ignore:loadtxt")
def test_missing_or_garbled_record_fails(tmp_path, text):
    path = tmp_path / "probe.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.read_edges(path, 0.6)


def test_record_read_from_wrdata_columns(tmp_path):
    t = np.arange(0, 3.9e-9, 10e-12)
    v = 0.6 + 0.6 * np.sin(2 * np.pi * t / 2e-9 + 0.1)
    path = tmp_path / "probe.txt"
    np.savetxt(path, np.column_stack([t, v]))
    edges = pnoise.read_edges(path, 0.6)
    print(edges)
    assert edges == pytest.approx([2e-9 - 0.1 / (2 * np.pi) * 2e-9], abs=1e-15)


def test_nonlinearity_compares_the_moments():
    # Twice the charge moves the mean from 0 to 0.04 and the RMS from 1 to 1.0008: 4 % of the RMS
    pct = pnoise.nonlinearity_pct([1, -1, 1, -1], QUARTERS, [1.04, -0.96, 1.04, -0.96], QUARTERS)
    print(pct)
    assert pct == pytest.approx(4.0)


@pytest.mark.parametrize("pct, ok", [(4.99, True), (5.01, False)])
def test_linearity_just_inside_and_past_its_limit(pct, ok):
    result = {"pn_1mhz_dbc": -97.7, "isf_nonlinearity_pct": pct}
    if ok:
        lines = pnoise.judge(result)
        print(lines)
        assert "pn_1mhz_dbc = -97.7" in lines
    else:
        with pytest.raises(pnoise.PnoiseError, match="linear range"):
            pnoise.judge(result)


def test_bench_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pnoise.main([]) == 1


def test_norton_deck_holds_each_net_and_reads_its_current():
    holds = {"s0": ("s0__t2", 0.5566), "x4_nb": ("x4_nb", 0.6003)}
    text = pnoise.norton_deck("held nets", ".option seed=1 klu", "cells.spice", "dco_conv", ["VDD", "OUT"],
                              ["vdd VDD 0 1.2"], holds)
    print(text)
    assert text.startswith("* held nets\n")
    assert "vhold1 hold1 0 0.600300" in text and "vsense1 hold1 xdut.x4_nb 0" in text
    assert "noise v(sense0) vin" in text and ".option sparse" in text


def test_white_fm_level_from_a_period_jitter_by_hand():
    # sigma_T = 1 ps at f0 = 500 MHz: L(1 MHz) = 1.25e26 * 1e-24 / 1e12 = 1.25e-10, -99.031 dBc/Hz
    assert pnoise.white_fm_dbc(1e-12, 500e6) == pytest.approx(-99.031, abs=1e-3)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.white_fm_dbc(0.0, 500e6)


def test_welch_of_white_fm_edges_meets_its_level():
    # Edges of a 500 MHz clock whose periods carry 1 ps of white jitter: -99.03 dBc/Hz at 1 MHz
    rng = np.random.default_rng(5)
    records = [np.cumsum(2e-9 + 1e-12 * rng.standard_normal(4096)) for _ in range(4)]
    f, level, segments, period = pnoise.welch_phase_noise(records, 512)
    measured = pnoise.band_dbc(f, level, (0.5e6, 20e6))
    print(segments, period, measured)
    assert segments == 4 * 14
    assert measured == pytest.approx(-99.03, abs=0.3)


def test_short_welch_record_fails():
    with pytest.raises(pnoise.PnoiseError, match="fewer than a segment"):
        pnoise.welch_phase_noise([np.arange(300) * 2e-9], 512)
    with pytest.raises(pnoise.PnoiseError, match="no frequency"):
        pnoise.band_dbc(np.array([5e6, 10e6]), np.array([1e-12, 1e-12]), (0.5e6, 2e6))


def test_timing_error_of_a_straight_line_is_zero():
    x, period = pnoise.timing_error(1e-9 + 2e-9 * np.arange(10))
    assert period == pytest.approx(2e-9)
    assert np.max(np.abs(x)) < 1e-21


def test_figures_missing_from_a_log_fail(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("pnoise: code 281\ncode = 281\nf_mhz = 499.66\n")
    assert pnoise.read_figures(log, ("code", "f_mhz")) == {"code": 281.0, "f_mhz": 499.66}
    with pytest.raises(pnoise.PnoiseError):
        pnoise.read_figures(log, ("code", "pn_white_1mhz_dbc"))
    with pytest.raises(pnoise.PnoiseError):
        pnoise.read_figures(tmp_path / "absent.log", ("code",))


def test_inner_nodes_of_the_stacks():
    groups, _ = pnoise.assign(DEVICES, PORTS, ring=("a", "b"))
    assert pnoise.inner_nodes(groups, PORTS, ring=("a", "b")) == {"m": "a"}


def test_device_sum_by_hand_with_each_source_across_its_channel():
    # X1 from a to VDD: g = -h(a) = -3, -1, 1, -1 (x 1e12): mean square 3e24, mean -1e12; white 1e-23 and
    # flicker 1e-23 at 1 MHz give 30 and 10 over (2 pi 1e6)^2 = 3.94784e13
    # X2 from a to m: g = h(m) - h(a) = -2, 0, 2, 0: mean square 2e24, mean 0; white 1e-23 gives 20
    h = {"a": np.array([3e12, 1e12, -1e12, 1e12]), "m": np.array([1e12] * 4)}
    sources = [Source(DEVICES[0], 1e-23, 1e-17, 1.0), Source(DEVICES[1], 1e-23, 1e-17, 1.0)]
    parts = pnoise.device_contributions(sources, h, np.array(QUARTERS), 1e6)
    print(parts)
    assert parts["X1"] == pytest.approx((30 / 3.94784e13, 10 / 3.94784e13), rel=1e-5)
    assert parts["X2"] == pytest.approx((20 / 3.94784e13, 0.0), rel=1e-5, abs=1e-30)


def test_isf_samples_move_onto_the_grid_over_the_period():
    values = pnoise.on_phases([1.0, 3.0], [0.25, 0.75], np.array([0.0, 0.5, 0.125]))
    print(values)
    assert values == pytest.approx([2.0, 2.0, 1.5])


def test_study_reads_a_record_already_run(tmp_path):
    t = np.arange(0, 3.9e-9, 10e-12)
    np.savetxt(tmp_path / "probe.txt", np.column_stack([t, 0.6 + 0.6 * np.sin(2 * np.pi * t / 2e-9 + 0.1)]))
    assert len(pnoise.record(tmp_path, "* never run\n", 0.6, reuse=True)) == 1
