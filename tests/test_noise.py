"""Noise sources: netlist and .noise readers, the fit, the trnoise amplitudes and the static stage check."""

import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from monodel import noise, spice
from tests.conftest import CASES, ROOT

FAULT = ROOT / "tests" / "faults" / "noise" / "double_source.patch"

CELL = """* a cell
.subckt inv A Y VDD VSS
X1 Y A VDD VDD sg13_lv_pmos w=2.4u l=0.13u
X2 Y A VSS VSS sg13_lv_nmos w=1.2u l=0.13u
R1 Y Y__2 10
.ends
"""


def source(name, white, flicker=0.0, alpha=1.0):
    return noise.Source(noise.Device(name, "d", "g", "s", "b", "sg13_lv_nmos"), white, flicker, alpha)


# Netlists

def test_read_devices_finds_each_transistor():
    ports, devices = noise.read_devices(CELL, "inv")
    print("devices:", devices)
    assert ports == ["A", "Y", "VDD", "VSS"]
    assert [(d.name, d.drain, d.gate, d.source, d.model) for d in devices] == [
        ("X1", "Y", "A", "VDD", "sg13_lv_pmos"), ("X2", "Y", "A", "VSS", "sg13_lv_nmos")]


@pytest.mark.parametrize("text, cell, words", [
    (CELL, "other", "no subcircuit"),
    (".subckt inv A Y\nR1 A Y 1\n.ends\n", "inv", "no sg13_lv_nmos"),
    (CELL.replace("X2 Y A VSS VSS", "X2 Y A VSS"), "inv", "is not a"),
    (CELL.replace("X2 Y A VSS VSS sg13_lv_nmos", "X2 Y A VSS VSS VSS sg13_lv_nmos"), "inv", "is not a"),
    (CELL.replace("l=0.13u\nR1", "l=0.13u\n+ ad=1p\nR1"), "inv", "continued line"),
])
def test_read_devices_refuses_a_garbled_netlist(text, cell, words):
    with pytest.raises(noise.NoiseError, match=words):
        noise.read_devices(text, cell)


def test_noisy_copy_puts_one_source_across_each_channel():
    _, devices = noise.read_devices(CELL, "inv")
    sources = [noise.Source(devices[0], 2e-23, 0.0, 1.0), noise.Source(devices[1], 8e-23, 0.0, 1.0)]
    text = noise.noisy_copy(CELL, "inv", sources, 10e-12, 7, "corner tt")
    print(text)
    lines = [line for line in text.splitlines() if line.startswith("inz_")]
    # na = sqrt(2e-23 / (2 * 10e-12)) = 1e-6 and sqrt(8e-23 / 2e-11) = 2e-6
    assert lines == ["inz_X1 Y VDD dc 0 trnoise(1e-06 1e-11 1 0)", "inz_X2 Y VSS dc 0 trnoise(2e-06 1e-11 1 0)"]
    assert "seed 7" in text.splitlines()[0] and "10 ps" in text.splitlines()[0]
    floor = noise.noisy_copy(CELL, "inv", sources, 10e-12, 7, "corner tt", scale=0.0)
    assert "trnoise(0 1e-11 1 0)" in floor


def test_noisy_copy_refuses_a_device_it_cannot_find():
    with pytest.raises(noise.NoiseError, match="not found"):
        noise.noisy_copy(CELL, "inv", [source("X9", 1e-23)], 10e-12, 1, "tt")


# Amplitudes and fit

def test_trnoise_amplitudes_worked_by_hand():
    # White: na = sqrt(S / (2 NT)) = sqrt(2e-23 / 2e-11) = 1e-6 A
    # Flicker at alpha 1: S = 2 namp^2 NT / (2 pi f NT) = namp^2 / (pi f), so namp = sqrt(pi k) = 1e-6 for k = 1e-12 / pi
    na, namp = source("X1", 2e-23, 1e-12 / math.pi, 1.0).trnoise(10e-12)
    assert na == pytest.approx(1e-6, rel=1e-9)
    assert namp == pytest.approx(1e-6, rel=1e-9)
    na2, namp2 = source("X1", 2e-23, 1e-12 / math.pi, 1.0).trnoise(10e-12, scale=2.0)
    assert (na2, namp2) == pytest.approx((2e-6, 2e-6))


def test_fit_recovers_white_and_flicker():
    f = np.logspace(3, 10, 29)
    s = 3.6e-24 + 5.2e-17 / f
    white, flicker, alpha = noise.fit(f, s)
    print(f"fit: white {white:.4g}, flicker {flicker:.4g}, alpha {alpha}")
    assert white == pytest.approx(3.6e-24, rel=0.01)
    assert flicker == pytest.approx(5.2e-17, rel=0.01)
    assert alpha == pytest.approx(1.0)


def test_fit_follows_a_steeper_flicker():
    f = np.logspace(3, 10, 29)
    white, flicker, alpha = noise.fit(f, 1e-24 + 1e-14 / f ** 1.2)
    assert alpha == pytest.approx(1.2)
    assert white == pytest.approx(1e-24, rel=0.02)


def test_loudest_source_in_both_orders():
    quiet, loud = source("X1", 1e-24), source("X2", 3e-24)
    assert noise.loudest([quiet, loud]) is loud
    assert noise.loudest([loud, quiet]) is loud
    with pytest.raises(noise.NoiseError):
        noise.loudest([])


# Readers

def test_read_spectrum(tmp_path):
    path = tmp_path / "noise_0.txt"
    path.write_text("".join(f" {f:.6e}  {1e-12:.6e} \n" for f in np.logspace(3, 10, 8)))
    f, s = noise.read_spectrum(path)
    assert len(f) == 8 and s == pytest.approx(np.full(8, 1e-24))


@pytest.mark.parametrize("text, words", [
    (None, "No such file"),
    ("", "fewer than 8"),
    ("".join(f"{f:e} 1e-12\n" for f in np.logspace(3, 10, 7)), "fewer than 8"),
    ("".join(f"{f:e} 1e-12\n" for f in np.logspace(3, 10, 8)).replace("1e-12", "nan", 1), "not positive"),
    ("".join(f"{f:e} 1e-12\n" for f in np.logspace(3, 10, 8)).replace("1e-12", "0", 1), "not positive"),
    ("".join(f"{f:e} 1e-12\n" for f in np.logspace(3, 10, 8)) + "1e11 x\n", "unread row"),
    ("".join(f"{f:e} 1e-12 3\n" for f in np.logspace(3, 10, 8)), "unread row"),
])
def test_read_spectrum_refuses_a_missing_or_garbled_file(tmp_path, text, words):
    path = tmp_path / "noise_0.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(noise.NoiseError, match=words):
        noise.read_spectrum(path)


def test_terminal_bias_maps_ports_to_the_bench_and_inner_nodes_under_the_instance():
    stack = CELL.replace("X2 Y A VSS VSS", "X2 Y A N1 VSS") + ""
    stack = stack.replace(".ends", "X3 N1 VDD VSS VSS sg13_lv_nmos w=1.2u l=1u\n.ends")
    op = noise.read_op("Circuit: x\na = 5.5e-01\ny = 0.6\nvdd = 1.2\nxdut.n1 = 0.05\n")
    ports, devices = noise.read_devices(stack, "inv")
    bias = noise.terminal_bias(devices, op, ports, ["a", "y", "vdd", "0"], "xdut")
    print("bias:", bias)
    assert bias == {"X1": (0.6, 0.55, 1.2, 1.2), "X2": (0.6, 0.55, 0.05, 0.0), "X3": (0.05, 1.2, 0.0, 0.0)}
    with pytest.raises(noise.NoiseError, match="no voltage of node xdut.n1"):
        noise.terminal_bias(devices, {"a": 0.55, "y": 0.6, "vdd": 1.2}, ports, ["a", "y", "vdd", "0"], "xdut")


def test_read_op_refuses_an_empty_or_garbled_log():
    with pytest.raises(noise.NoiseError, match="no node voltage"):
        noise.read_op("Circuit: x\nError: singular matrix\n")
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.read_op("xdut.y = 6.0e-01x\n")


def test_psd_of_white_samples_worked_by_hand():
    # Samples of rms 1 every 1 ns have a one-sided density of 2 * 1 * 1e-9 = 2e-9 per Hz
    rng = np.random.default_rng(3)
    t = np.arange(2 ** 16) * 1e-9
    f, s = noise.psd(t, rng.standard_normal(len(t)), 1e-9, segment=1024)
    level = noise.band_db(f, s, (1e7, 4e8))
    print(f"psd: {level:.2f} dB against {10 * math.log10(2e-9):.2f}")
    assert level == pytest.approx(10 * math.log10(2e-9), abs=0.3)


def test_psd_refuses_a_short_or_garbled_record():
    with pytest.raises(noise.NoiseError, match="fewer than"):
        noise.psd(np.arange(100) * 1e-9, np.zeros(100), 1e-9)
    with pytest.raises(noise.NoiseError, match="not finite"):
        noise.psd(np.arange(4) * 1e-9, [0, 1, np.nan, 0], 1e-9)
    with pytest.raises(noise.NoiseError, match="no frequency"):
        noise.band_db(np.array([1.0, 2.0]), np.array([1.0, 1.0]), (5.0, 6.0))


def test_read_wrdata_refuses_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_wrdata(tmp_path / "none.txt", 1)
    path = tmp_path / "out.txt"
    path.write_text("0 1 0\n1e-9 1 1e-9\n")
    with pytest.raises(noise.NoiseError, match="columns"):
        noise.read_wrdata(path, 1)
    path.write_text("0 1\n1e-9 x\n")
    with pytest.raises(noise.NoiseError):
        noise.read_wrdata(path, 1)


# Static stage against .noise (ngspice, seconds)

def test_static_stage_matches_noise_analysis(tmp_path):
    delta, ok = noise.check_stage(tmp_path / "stage")
    print(f"stage: transient against .noise {delta:+.3f} dB")
    assert ok and abs(delta) <= noise.STAGE_TOLERANCE_DB


def test_doubled_source_fails_the_stage_check(tmp_path):
    lines = FAULT.read_text().splitlines()
    assert "deliberate test bug" in lines[0].lower()
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "monodel", copy / "monodel", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "tests" / "cases").mkdir(parents=True)
    shutil.copy(CASES / "noise_stage.spice", copy / "tests" / "cases")
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(FAULT)], check=True)
    print("stage: running the check on the patched copy")
    result = subprocess.run([sys.executable, "-m", "monodel.noise", "--check-stage", str(tmp_path / "run")],
                            cwd=copy, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert "FAIL" in result.stdout


def test_a_noisy_deck_repeats_as_process_one_of_its_own_namespace(tmp_path):
    deck = "\n".join(["* trnoise repeat", "i1 0 a trnoise(1u 10p 0 0)", "r1 a 0 1", ".control", "tran 10p 1n",
                      "print v(a)[50]", ".endc", ".end"]) + "\n"
    values = []
    for k in range(2):
        folder = tmp_path / f"run{k}"
        folder.mkdir()
        (folder / "run.sp").write_text(deck)
        log = spice.simulate(folder, own_pid=True)
        values.append(re.search(r"v\(a\)\[50\] = (\S+)", log).group(1))
    print("trnoise sample 50 of two runs:", values)
    assert values[0] == values[1]
