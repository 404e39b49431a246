"""The planted faults: every patch applies, says what it is and is listed where it runs."""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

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
