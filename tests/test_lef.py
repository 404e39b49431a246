"""LEF abstracts written from a GDS alone."""

import pytest

db = pytest.importorskip("klayout.db")

from monodel.kits import ihp_sg13g2 as kit  # noqa: E402
from monodel.layout import lef  # noqa: E402


def small_gds(path, label_on_pin=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    m3 = layout.layer(*kit.LAYERS["metal3"])
    m1 = layout.layer(*kit.LAYERS["metal1"])
    pin = layout.layer(*kit.PIN_SHAPE["metal3"])
    text = layout.layer(*kit.PIN_TEXT["metal3"])
    top.shapes(m3).insert(db.Box(0, 0, 300, 5000))
    top.shapes(m1).insert(db.Box(1000, 1000, 3000, 1200))
    if label_on_pin:
        top.shapes(pin).insert(db.Box(0, 0, 300, 5000))
    top.shapes(text).insert(db.Text("A", db.Trans(db.Vector(150, 400))))
    layout.write(str(path))


def test_pin_and_obstruction(tmp_path):
    small_gds(tmp_path / "blk.gds")
    out, area = lef.write(tmp_path / "blk.gds", tmp_path / "blk.lef", kit, ["A"], {"A": ("INPUT", "SIGNAL")})
    text = out.read_text()
    assert area == pytest.approx(15.0)
    print(text)
    assert "PIN A" in text and "LAYER Metal3 ;\n        RECT 0.000 0.000 0.300 5.000 ;" in text
    assert "LAYER Metal1 ;\n      RECT 1.000 1.000 3.000 1.200 ;" in text
    assert "SIZE 3.000 BY 5.000 ;" in text


def test_label_without_a_pin_shape_fails(tmp_path):
    small_gds(tmp_path / "blk.gds", label_on_pin=False)
    with pytest.raises(RuntimeError, match="A"):
        lef.write(tmp_path / "blk.gds", tmp_path / "blk.lef", kit, ["A"], {"A": ("INPUT", "SIGNAL")})


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuntimeError):
        lef.write(tmp_path / "none.gds", tmp_path / "blk.lef", kit, ["A"], {"A": ("INPUT", "SIGNAL")})
