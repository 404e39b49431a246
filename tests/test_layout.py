"""The drawn layout: labels, devices, wells, symmetry and the LEF written from it."""

import json
import math
import re
import shutil
import subprocess
import sys
from types import SimpleNamespace

import pytest

db = pytest.importorskip("klayout.db")

from monodel.layout import cells, run, symmetry  # noqa: E402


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
    return d, layout, layout.top_cell(), lef, gds


def labels(layout, top, kit, metal):
    layer = layout.find_layer(*kit.PIN_TEXT[metal])
    if layer is None:
        return {}
    out = {}
    for t in top.shapes(layer).each(db.Shapes.STexts):
        out[t.text_string] = t.text_pos
    return out


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    d, layout, top, _, _ = drawn
    found = {}
    for metal in ("metal1", "metal2", "metal3"):
        found.update(labels(layout, top, d.kit, metal))
    missing = [p for p in d.ports if p not in found]
    print("labels:", sorted(found))
    assert not missing


def test_probed_nets_are_labelled_on_drawn_metal(drawn):
    d, layout, top, _, _ = drawn
    m2 = labels(layout, top, d.kit, "metal2")
    shapes = [s.bbox() for s in top.shapes(layout.find_layer(*d.kit.LAYERS["metal2"])).each()]
    for net in d.probed_nets:
        assert net in m2, net
        assert any(b.contains(m2[net]) for b in shapes), net


def test_devices_are_kit_pcells_and_match_the_schematic_count(drawn):
    d, layout, top, _, _ = drawn
    names = {}
    for inst in top.each_inst():
        base = inst.cell.name.split("$")[0]
        names[base] = names.get(base, 0) + 1
    print("instances:", names)
    assert names.get("nmos", 0) == names.get("pmos", 0) == d.transistors // 2 + 2
    assert names.get("ptap1") == 4 and names.get("ntap1") == 1


def test_nwell_covers_every_pmos(drawn):
    d, layout, top, _, _ = drawn
    nwell = db.Region(top.begin_shapes_rec(layout.find_layer(*d.kit.LAYERS["nwell"])))
    for inst in top.each_inst():
        if inst.cell.name.split("$")[0] == "pmos":
            activ = db.Region(inst.cell.begin_shapes_rec(layout.find_layer(*d.kit.LAYERS["activ"]))).transformed(inst.trans)
            assert (activ - nwell).is_empty()


def test_lef_lists_every_port(drawn):
    d, _, _, lef, _ = drawn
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


def test_branch_order_nests_split_weights_about_the_singles():
    cell = SimpleNamespace(branches=[SimpleNamespace(bit=b, fingers=2 if b >= 3 else 1) for b in range(6)])
    order = cells.branch_order(cell)
    print(order)
    assert order == [(3, 0, "left"), (4, 0, "left"), (5, 0, "left"),
                     (0, 0, "left"), (2, 0, "left"), (1, 0, "right"),
                     (5, 1, "right"), (4, 1, "right"), (3, 1, "right")]


# Device report and symmetry checks
def report_of(drawn):
    return symmetry.read_report(run.report_path(drawn[4]))


def moved(devices, pattern, dx):
    """Return a copy of the report with the devices whose names match pattern moved by dx."""
    out = []
    for d in devices:
        if re.match(pattern, d["name"]):
            d = dict(d, x=d["x"] + dx, activ=shift_box(d["activ"], dx), stripes=[shift_box(b, dx) for b in d["stripes"]])
        out.append(d)
    return out


def shift_box(b, dx):
    return [b[0] + dx, b[1], b[2] + dx, b[3]]


def write_report(path, devices):
    lines = ",\n".join(json.dumps(d) for d in devices)
    path.write_text(f'{{"dbu_um": 0.001, "devices": [\n{lines}\n]}}\n')


def test_device_report_lists_every_transistor_and_dummy(drawn):
    d, _, _, _, gds = drawn
    devices = report_of(drawn)
    dummies = sorted(e["name"] for e in devices if e["name"].startswith("dummy"))
    print(f"{run.report_path(gds).name}: {len(devices)} devices, dummies {dummies}")
    assert len(devices) == d.transistors + 4
    assert dummies == ["dummy_n_left", "dummy_n_right", "dummy_p_left", "dummy_p_right"]
    assert len(symmetry.match(devices, symmetry.read_instances(gds))) == len(devices)


def test_weight_centroids_sit_within_a_pitch_of_the_centre_line(drawn):
    found = symmetry.check_centroids(report_of(drawn))
    for cell, (line, pitch, offsets) in found.items():
        print(f"{cell}: pitch {pitch} nm, offsets {offsets}")
    assert sorted(found) == ["x1", "x2", "x3"]


def test_row_end_dummies_share_the_end_devices_stripes(drawn):
    ends = symmetry.check_row_ends(symmetry.match(report_of(drawn), symmetry.read_instances(drawn[4])))
    print(ends)
    assert len(ends) == 4


def test_symmetry_command_passes_on_the_drawn_layout(drawn):
    from tests.conftest import ROOT

    result = subprocess.run([sys.executable, "-m", "monodel.layout.symmetry", str(drawn[4])],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-600:], result.stderr[-600:])
    assert result.returncode == 0
    assert "largest offset" in result.stdout and "row ends" in result.stdout


@pytest.mark.parametrize("dx,passes", [(10, True), (11, False), (-11, False), ("pitch", False)])
def test_a_split_finger_moved_off_the_line_fails(drawn, dx, passes):
    devices = report_of(drawn)
    pitch = symmetry.check_centroids(devices)["x3"][1]
    dx = int(pitch) + 1 if dx == "pitch" else dx
    print(f"moving the right finger of the fine cell's MSB by {dx} nm, pitch {pitch} nm")
    changed = moved(devices, r"x3_x..5_1$", dx)
    if passes:
        symmetry.check_centroids(changed)
    else:
        with pytest.raises(symmetry.Violation, match="x3 b5"):
            symmetry.check_centroids(changed)


@pytest.mark.parametrize("past", [0, 1])
def test_a_single_weight_just_past_a_pitch_fails(drawn, past):
    devices = report_of(drawn)
    _, pitch, offsets = symmetry.check_centroids(devices)["x3"]
    room = math.floor(pitch + symmetry.GRID - abs(offsets[0]))
    dx = int(math.copysign(room + past, offsets[0]))
    print(f"moving the fine cell's b0 outward by {dx} nm from {offsets[0]} nm, pitch {pitch} nm")
    changed = moved(devices, r"x3_x..0_0$", dx)
    if past:
        with pytest.raises(symmetry.Violation, match="x3 b0"):
            symmetry.check_centroids(changed)
    else:
        symmetry.check_centroids(changed)


def test_two_split_weights_trading_fingers_fail(drawn):
    devices = report_of(drawn)
    pitch = int(symmetry.check_centroids(devices)["x3"][1])
    print(f"swapping the right fingers of the fine cell's b4 and b5, {pitch} nm apart")
    changed = moved(moved(devices, r"x3_x..5_1$", pitch), r"x3_x..4_1$", -pitch)
    with pytest.raises(symmetry.Violation, match="x3 b4.*x3 b5"):
        symmetry.check_centroids(changed)


def test_a_delay_cell_without_branches_fails(drawn):
    devices = [d for d in report_of(drawn) if not re.match(r"x2_x..\d+_\d+$", d["name"])]
    print(f"report without the branches of x2: {len(devices)} devices")
    with pytest.raises(symmetry.Violation, match="x2: 0 branch fingers"):
        symmetry.check_centroids(devices)


def copy_with_moved_instance(drawn, folder, name, dx):
    """Write the GDS and its report to folder with one device's instance and entry moved by dx."""
    devices = report_of(drawn)
    entry = next(d for d in devices if d["name"] == name)
    layout = db.Layout()
    layout.read(str(drawn[4]))
    hits = [i for i in layout.top_cell().each_inst()
            if i.cell.name.startswith(entry["kind"] + "mos") and i.trans.disp == db.Vector(entry["x"], entry["y"])]
    assert len(hits) == 1
    hits[0].trans = db.Trans(db.Vector(entry["x"] + dx, entry["y"]))
    gds = folder / drawn[4].name
    layout.write(str(gds))
    write_report(run.report_path(gds), moved(devices, f"{name}$", dx))
    return gds


@pytest.mark.parametrize("name,dx", [("dummy_p_left", -5), ("dummy_p_left", 5),
                                     ("dummy_n_right", 5), ("dummy_n_right", -5)])
def test_a_dummy_moved_one_grid_step_fails(drawn, tmp_path, capsys, name, dx):
    gds = copy_with_moved_instance(drawn, tmp_path, name, dx)
    print(f"moved {name} by {dx} nm in {gds}")
    assert symmetry.main([str(gds), "--check", "row-ends"]) == 1
    out = capsys.readouterr()
    print(out.out, out.err)
    assert f"{name} stripe" in out.err and "is not" in out.err


def garble(tmp_path, drawn, case):
    gds = tmp_path / drawn[4].name
    report = run.report_path(gds)
    if case != "missing gds":
        shutil.copy(drawn[4], gds)
    text = run.report_path(drawn[4]).read_text()
    if case == "missing gds":
        report.write_text(text)
    elif case == "garbled report":
        report.write_text(text[: len(text) // 2])
    elif case == "entry without instance":
        write_report(report, moved(report_of(drawn), "dummy_n_left$", 5))
    elif case == "entry without stripes":
        devices = report_of(drawn)
        write_report(report, [dict(devices[0], stripes=[])] + devices[1:])
    return gds


@pytest.mark.parametrize("case", ["missing gds", "missing report", "garbled report",
                                  "entry without instance", "entry without stripes"])
def test_unreadable_input_fails(drawn, tmp_path, capsys, case):
    gds = garble(tmp_path, drawn, case)
    print(f"{case}: {sorted(p.name for p in tmp_path.iterdir())}")
    assert symmetry.main([str(gds)]) == 2
    out = capsys.readouterr()
    print(out.out, out.err)
    assert "cannot read" in out.err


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
