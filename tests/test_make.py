"""Make targets fail when the step under them fails."""

import shutil
import subprocess

import pytest

from tests.conftest import ROOT


def test_layout_of_a_garbled_design_fails_make(tmp_path):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    result = subprocess.run(
        ["make", "--no-print-directory", "layout", "DESIGN=tests/cases/design_garbled.toml", f"BUILD={tmp_path}"],
        cwd=ROOT, capture_output=True, text=True,
    )
    print(result.stdout[-500:], result.stderr[-500:])
    assert result.returncode != 0
    assert not (tmp_path / "gds" / "dco_conv.gds").exists()
