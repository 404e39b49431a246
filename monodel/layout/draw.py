"""Draw a design's GDS; run as klayout -zz -r with -rd design=FILE -rd out=FILE."""

import json
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from monodel import design as design_mod  # noqa: E402
from monodel.layout import cells  # noqa: E402


def main():
    path = globals().get("design")
    out = globals().get("out")
    if not path or not out:
        raise SystemExit("draw: give -rd design=FILE -rd out=FILE")
    d = design_mod.load(path)
    print(f"draw: {d.name} from {path}")

    layout = pya.Layout()
    layout.dbu = d.kit.DBU_UM
    layout.technology_name = d.kit.TECHNOLOGY
    top = layout.create_cell(d.name)
    block = cells.RINGS[d.ring](layout, top, d)

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(out, options)
    print(f"draw: {block.width / 1000:.3f} um by {block.height / 1000:.3f} um, area_um2 = {block.area_um2:.1f}")
    print(f"draw: wrote {out}")

    # Write the device report
    report = Path(out).with_suffix(".devices.json")
    devices = block.devices()
    lines = ",\n".join(json.dumps(entry) for entry in devices)
    report.write_text(f'{{"design": "{d.name}", "dbu_um": {layout.dbu}, "devices": [\n{lines}\n]}}\n')
    print(f"draw: wrote {report}, {len(devices)} devices")


main()
