"""Shared paths for the tests."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "dco_conv.toml"


@pytest.fixture
def design():
    from monodel import design as design_mod

    return design_mod.load(DESIGN)
