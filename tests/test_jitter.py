"""Jitter bench: edges, periods, the RMS figure, the floor's bar and the code sources."""

import numpy as np
import pytest

from monodel.bench import jitter

PORTS = "VDD VSS EN C3 C2 C1 C0 CB3 CB2 CB1 CB0 F5 F4 F3 F2 F1 F0 FB5 FB4 FB3 FB2 FB1 FB0 OUT".split()


def square(periods_s, step_s=1e-12, high=1.2):
    """Return (t, v) of a wave, low for 1 ns, that rises at the start of each given period and falls at its middle."""
    edges = 1e-9 + np.concatenate([[0.0], np.cumsum(periods_s)])
    t = np.arange(0.0, edges[-1] + 2 * step_s, step_s)
    v = np.zeros_like(t)
    for start, period in zip(edges[:-1], periods_s):
        v[(t >= start) & (t < start + period / 2)] = high
    return t, v


def test_rising_edges_interpolated_by_hand():
    # 0 to 1.2 V from 0 to 10 ps passes 0.6 V at 5 ps; 0.3 to 1.2 V from 30 to 40 ps passes it at 33.33 ps
    edges = jitter.rising_edges([0, 10e-12, 20e-12, 30e-12, 40e-12], [0, 1.2, 0, 0.3, 1.2], 0.6)
    assert edges == pytest.approx([5e-12, 30e-12 + 10e-12 / 3])


def test_periods_and_rms_jitter_worked_by_hand():
    # Periods of 1.9, 2.0 and 2.1 ns: the mean is 2.0 ns, the sample deviation sqrt((0.01 + 0 + 0.01) / 2) = 0.1 ns
    assert jitter.rms_jitter([1.9e-9, 2.0e-9, 2.1e-9]) == pytest.approx(0.1e-9)
    t, v = square([2e-9] * 5 + [1.9e-9, 2.0e-9, 2.1e-9, 2.0e-9])
    kept = jitter.periods(t, v, 0.6, settle=5, need=3)
    print("periods (ns):", kept * 1e9)
    assert kept == pytest.approx([1.9e-9, 2.0e-9, 2.1e-9], abs=2e-12)


def test_too_few_periods_fail():
    t, v = square([2e-9] * 20)
    with pytest.raises(jitter.JitterError, match="fewer than 150"):
        jitter.periods(t, v, 0.6, settle=5)
    with pytest.raises(jitter.JitterError, match="fewer than two"):
        jitter.rms_jitter([2e-9])


def test_garbled_record_fails():
    with pytest.raises(jitter.JitterError, match="not finite"):
        jitter.rising_edges([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(jitter.JitterError, match="out of order"):
        jitter.rising_edges([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(jitter.JitterError):
        jitter.rising_edges([], [], 0.5)


def result(noisy_ps, floor_ps):
    return {"code": 281, "f_mhz": 500.0, "periods": 160, "sample_ps": 20, "step_ps": 10, "period_jitter_ps": noisy_ps,
            "floor_jitter_ps": floor_ps}


def test_floor_just_under_a_tenth_passes_and_just_past_fails():
    lines = jitter.judge(result(0.5, 0.0499))
    assert lines[-1] == "period_jitter_ps = 0.5"
    assert "floor_jitter_ps = 0.0499" in lines
    with pytest.raises(jitter.JitterError, match="floor"):
        jitter.judge(result(0.5, 0.0501))


def test_code_pins_and_drive():
    assert jitter.code_pins(PORTS) == (4, 6)
    lines = jitter.drive(281, 4, 6, 1.2, 1.2)
    print("\n".join(lines))
    # 281 = 4 * 64 + 25: C2 high, F4, F3 and F0 high
    assert "vc2 C2 0 1.2" in lines and "vcb2 CB2 0 0" in lines and "vc0 C0 0 0" in lines
    assert "vf4 F4 0 1.2" in lines and "vf3 F3 0 1.2" in lines and "vf0 F0 0 1.2" in lines
    assert "vf1 F1 0 0" in lines and "vfb1 FB1 0 1.2" in lines


def test_code_pins_refuse_a_missing_complement_and_drive_a_code_out_of_range():
    with pytest.raises(jitter.JitterError, match="CB3"):
        jitter.code_pins([p for p in PORTS if p != "CB3"])
    with pytest.raises(jitter.JitterError, match="no coarse"):
        jitter.code_pins(["VDD", "VSS", "OUT"])
    with pytest.raises(jitter.JitterError, match="outside"):
        jitter.drive(1024, 4, 6, 1.2, 1.2)


def test_code_pins_and_drive_at_5_and_6_bits():
    ports = PORTS[:3] + ["C4"] + PORTS[3:7] + ["CB4"] + PORTS[7:]
    assert jitter.code_pins(ports) == (5, 6)
    # 1049 = 16 * 64 + 25: C4 high alone, F4, F3 and F0 high
    lines = jitter.drive(1049, 5, 6, 1.2, 1.2)
    print("\n".join(lines))
    assert "vc4 C4 0 1.2" in lines and "vcb4 CB4 0 0" in lines
    assert all(f"vc{k} C{k} 0 0" in lines and f"vcb{k} CB{k} 0 1.2" in lines for k in range(4))
    assert "vf4 F4 0 1.2" in lines and "vf3 F3 0 1.2" in lines and "vf0 F0 0 1.2" in lines
    assert len(lines) == 3 + 2 * 11
    assert "vc4 C4 0 1.2" in jitter.drive(2047, 5, 6, 1.2, 1.2)
    with pytest.raises(jitter.JitterError, match="outside 5 \\+ 6 bits"):
        jitter.drive(2048, 5, 6, 1.2, 1.2)


def test_search_figures_missing_or_garbled_fail():
    assert jitter.figures("code = 281\nf_mhz = 499.7\n", ("code", "f_mhz")) == {"code": 281, "f_mhz": 499.7}
    with pytest.raises(jitter.JitterError, match="no f_mhz"):
        jitter.figures("code = 281\n", ("code", "f_mhz"))
    with pytest.raises(jitter.JitterError, match="not a number"):
        jitter.figures("code = 28x1\nf_mhz = 1\n", ("code", "f_mhz"))


def test_fewer_than_150_periods_refused_on_the_command_line(capsys):
    assert jitter.main(["--periods", "149"]) == 1
    assert "fewer than 150" in capsys.readouterr().err
