"""The drawn layout: labels, devices, wells and the LEF written from it."""

import shutil

import pytest

db = pytest.importorskip("klayout.db")

from monodel.layout import cells, run  # noqa: E402


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    from monodel import design as design_mod
    from tests.conftest import DESIGN

    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    d = design_mod.load(DESIGN)
    out = tmp_path_factory.mktemp("layout")
    print(f"drawing {d.name} into {out}")
    gds, lef, area = run.layout(d, out)
    print(f"area_um2 = {area:.1f}")
    layout = db.Layout()
    layout.read(str(gds))
    return d, layout, layout.top_cell(), lef


def labels(layout, top, kit, metal):
    layer = layout.find_layer(*kit.PIN_TEXT[metal])
    if layer is None:
        return {}
    out = {}
    for t in top.shapes(layer).each(db.Shapes.STexts):
        out[t.text_string] = t.text_pos
    return out


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    d, layout, top, _ = drawn
    found = {}
    for metal in ("metal1", "metal2", "metal3"):
        found.update(labels(layout, top, d.kit, metal))
    missing = [p for p in d.ports if p not in found]
    print("labels:", sorted(found))
    assert not missing


def test_probed_nets_are_labelled_on_drawn_metal(drawn):
    d, layout, top, _ = drawn
    m2 = labels(layout, top, d.kit, "metal2")
    shapes = [s.bbox() for s in top.shapes(layout.find_layer(*d.kit.LAYERS["metal2"])).each()]
    for net in d.probed_nets:
        assert net in m2, net
        assert any(b.contains(m2[net]) for b in shapes), net


def test_devices_are_kit_pcells_and_match_the_schematic_count(drawn):
    d, layout, top, _ = drawn
    names = {}
    for inst in top.each_inst():
        base = inst.cell.name.split("$")[0]
        names[base] = names.get(base, 0) + 1
    print("instances:", names)
    assert names.get("nmos", 0) == names.get("pmos", 0) == d.transistors // 2 + 2
    assert names.get("ptap1") == 4 and names.get("ntap1") == 1


def test_nwell_covers_every_pmos(drawn):
    d, layout, top, _ = drawn
    nwell = db.Region(top.begin_shapes_rec(layout.find_layer(*d.kit.LAYERS["nwell"])))
    for inst in top.each_inst():
        if inst.cell.name.split("$")[0] == "pmos":
            activ = db.Region(inst.cell.begin_shapes_rec(layout.find_layer(*d.kit.LAYERS["activ"]))).transformed(inst.trans)
            assert (activ - nwell).is_empty()


def test_lef_lists_every_port(drawn):
    d, _, _, lef = drawn
    text = lef.read_text()
    for port in d.ports:
        assert f"PIN {port}\n" in text, port
    assert "OBS" in text


@pytest.mark.parametrize("bits,middle", [(4, 3), (6, 5), (5, 4)])
def test_largest_weight_sits_in_the_middle(bits, middle):
    order = cells.organ_pipe(bits)
    print(order)
    assert sorted(order) == list(range(bits))
    assert order[len(order) // 2] == middle or order[(len(order) - 1) // 2] == middle
    assert order[0] == 0


def test_two_finger_weights_draw_every_finger(tmp_path):
    from monodel import design as design_mod
    from tests.conftest import CASES

    d = design_mod.load(CASES / "design_finger_at.toml")
    fingers = sum(b.fingers for cell in (d.coarse, d.fine) for b in cell.branches)
    print(f"drawing {d.source}: {fingers} branch fingers")
    gds, _, _ = run.layout(d, tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    count = sum(1 for inst in layout.top_cell().each_inst() if inst.cell.name.split("$")[0] == "nmos")
    assert count == d.transistors // 2 + 2


def test_two_layouts_at_once_both_draw(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    from monodel import design as design_mod
    from tests.conftest import DESIGN

    d = design_mod.load(DESIGN)
    folders = [tmp_path / name for name in "abcdefgh"]
    print(f"drawing {len(folders)} layouts at once")
    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        results = list(pool.map(lambda folder: run.layout(d, folder), folders))
    for gds, lef, area in results:
        assert gds.exists() and lef.exists()
    assert len({r[2] for r in results}) == 1
