"""The planted faults: every patch applies and says what it is."""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from tests.conftest import ROOT

CONFIG = ROOT / "signoff" / "dco.toml"
FAULTS = tomllib.loads(CONFIG.read_text()).get("fault", [])
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_patch_is_a_listed_fault():
    listed = {Path(f["patch"]).name for f in FAULTS if "patch" in f}
    print("faults:", sorted(listed))
    assert listed == {p.name for p in PATCHES}
    assert {"out_to_gate.patch", "poly_space.patch", "stop_high.patch"} <= listed


@pytest.mark.parametrize("fault", FAULTS, ids=lambda f: f["name"])
def test_fault_has_a_build_line(fault):
    assert fault.get("build")
    assert fault.get("fails") in ("lvs", "drc") or fault["fails"].startswith("spec:")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_says_it_is_a_test_bug(patch):
    head = patch.read_text().splitlines()[0].lower()
    assert "deliberate test bug" in head


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_cleanly(patch):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    result = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_touches_shared_generator_code_only(patch):
    touched = [line.split()[1] for line in patch.read_text().splitlines() if line.startswith("+++ ")]
    print(f"{patch.name} touches {touched}")
    assert touched and all(t.startswith(("b/monodel/", "b/templates/")) for t in touched)
