"""Kit facts of IHP SG13G2."""

import pytest

from monodel import kits
from monodel.kits import ihp_sg13g2 as kit


def test_kit_is_found_by_name():
    assert kits.get("ihp-sg13g2") is kit


def test_unknown_kit_fails():
    with pytest.raises(KeyError):
        kits.get("nokit")


def test_corner_sections_name_the_cornerMOSlv_sections(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    line = kit.corner_include("ss")
    assert line.endswith("cornerMOSlv.lib mos_ss")
    assert set(kit.CORNER_SECTIONS) == {"tt", "ss", "ff", "sf", "fs"}


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError):
        kit.klayout_path()


@pytest.mark.parametrize("value,ok", [(0.13, True), (0.135, True), (0.132, False), (2.4, True), (2.401, False)])
def test_grid(value, ok):
    assert kit.on_grid(value) is ok


def test_snap_rounds_to_the_grid():
    assert kit.snap(0.1324) == 0.13
    assert kit.snap(0.1326) == 0.135
