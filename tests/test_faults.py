"""The planted faults: every patch applies, says what it is and is listed where it runs."""

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from monodel.kits import ihp_sg13g2
from tests.conftest import ROOT

CONFIG = ROOT / "signoff" / "dco.toml"
FAULTS = tomllib.loads(CONFIG.read_text()).get("fault", [])
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
LAYOUT_PATCHES = sorted((ROOT / "tests" / "faults" / "layout").glob("*.patch"))
ALL = PATCHES + LAYOUT_PATCHES


def test_every_patch_is_a_listed_fault():
    listed = {Path(f["patch"]).name for f in FAULTS if "patch" in f}
    print("faults:", sorted(listed))
    assert listed == {p.name for p in PATCHES}
    assert {"out_to_gate.patch", "poly_space.patch", "stop_high.patch"} <= listed


def layout_faults():
    """Return {fault: check} of the Makefile's LAYOUT_FAULTS."""
    lines = [line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("LAYOUT_FAULTS :=")]
    assert len(lines) == 1, "the Makefile must set LAYOUT_FAULTS once"
    return dict(item.split(":") for item in lines[0].split(":=")[1].split())


def test_every_layout_patch_is_a_listed_layout_fault():
    listed = layout_faults()
    print("layout faults:", listed)
    assert {p.stem for p in LAYOUT_PATCHES} <= set(listed)
    for name, check in listed.items():
        assert (ROOT / "tests" / "faults" / "layout" / f"{name}.patch").is_file() or name in {p.stem for p in PATCHES}
        assert (ROOT / "monodel" / "layout" / f"{check}.py").is_file()
    # Each own check and the KLayout LVS deck has a fault of its own
    assert set(listed.values()) == {"guard_ring", "latchup", "wide_metal", "klayout_lvs"}


@pytest.mark.parametrize("fault", FAULTS, ids=lambda f: f["name"])
def test_fault_has_a_build_line(fault):
    assert fault.get("build")
    assert fault.get("fails") in ("lvs", "drc") or fault["fails"].startswith("spec:")


@pytest.mark.parametrize("patch", ALL, ids=lambda p: p.stem)
def test_patch_says_it_is_a_test_bug(patch):
    head = patch.read_text().splitlines()[0].lower()
    assert "deliberate test bug" in head


@pytest.mark.parametrize("patch", ALL, ids=lambda p: p.stem)
def test_patch_applies_cleanly(patch):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    result = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout


@pytest.mark.parametrize("patch", ALL, ids=lambda p: p.stem)
def test_patch_touches_shared_generator_code_only(patch):
    touched = [line.split()[1] for line in patch.read_text().splitlines() if line.startswith("+++ ")]
    print(f"{patch.name} touches {touched}")
    assert touched and all(t.startswith(("b/monodel/", "b/templates/")) for t in touched)


def render_patched(tmp_path, name):
    """Patch a copy of the package with a fault and render it, because a patch that applies can still change nothing."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    for part in ("monodel", "templates", "designs"):
        shutil.copytree(ROOT / part, tmp_path / part, ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{name}.patch")], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    rendered = subprocess.run([sys.executable, "-m", "monodel", "render", "designs/dco_conv.toml", "--build", "out"],
                              cwd=tmp_path, capture_output=True, text=True)
    assert rendered.returncode == 0, rendered.stderr


def test_msb_quarter_draws_the_top_fine_pull_down_at_a_quarter(tmp_path):
    render_patched(tmp_path, "msb_quarter")

    def widths(text, device):
        cell = text.split(".subckt dco_conv_dsc_fine", 1)[1].split(".ends", 1)[0]
        return re.findall(rf"^{device}_\d \S+ \S+ \S+ \S+ \S+ w=([0-9.]+)u", cell, re.M)

    clean = (ROOT / "cells" / "dco_conv.spice").read_text()
    faulted = (tmp_path / "out" / "cells" / "dco_conv.spice").read_text()
    print("fine MSB NMOS switch widths, clean and faulted:", widths(clean, "xns5"), widths(faulted, "xns5"))
    for device in ("xns5", "xni5"):
        assert [float(w) for w in widths(faulted, device)] == [float(w) / 4 for w in widths(clean, device)]
    assert widths(faulted, "xps5") == widths(clean, "xps5")
    assert widths(faulted, "xns4") == widths(clean, "xns4")


def test_coarse_gap_doubles_the_coarse_branches_and_narrows_the_fine_ones(tmp_path):
    render_patched(tmp_path, "coarse_gap")

    def widths(text, cell):
        body = text.split(f".subckt dco_conv_dsc_{cell}", 1)[1].split(".ends", 1)[0]
        return dict(re.findall(r"^(x[pn][si]\d_\d) \S+ \S+ \S+ \S+ \S+ w=([0-9.]+)u", body, re.M))

    clean = (ROOT / "cells" / "dco_conv.spice").read_text()
    faulted = (tmp_path / "out" / "cells" / "dco_conv.spice").read_text()
    coarse_clean, coarse_faulted = widths(clean, "coarse"), widths(faulted, "coarse")
    fine_faulted = widths(faulted, "fine")
    print("coarse branch widths, clean and faulted:", coarse_clean, coarse_faulted)
    print("fine branch widths, faulted:", fine_faulted)
    assert coarse_clean and coarse_clean.keys() == coarse_faulted.keys()
    for device, width in coarse_clean.items():
        assert float(coarse_faulted[device]) == pytest.approx(2 * float(width))
    assert fine_faulted and {float(w) for w in fine_faulted.values()} == {ihp_sg13g2.W_MIN_UM}
