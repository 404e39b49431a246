"""Run the layout script in KLayout and write the LEF."""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from monodel.layout import lef as lef_mod

DRAW = Path(__file__).resolve().parent / "draw.py"


def directions(design):
    """Return LEF direction and use of each port."""
    out = {}
    for port in design.ports:
        if port == "VDD":
            out[port] = ("INOUT", "POWER")
        elif port == "VSS":
            out[port] = ("INOUT", "GROUND")
        elif port == "OUT":
            out[port] = ("OUTPUT", "CLOCK")
        else:
            out[port] = ("INPUT", "SIGNAL")
    return out


def report_path(gds):
    """Return the device report written beside a GDS."""
    return Path(gds).with_suffix(".devices.json")


def layout(design, build):
    """Draw build/gds/NAME.gds and its device report with KLayout, then build/lef/NAME.lef from the GDS."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise RuntimeError("klayout is not on PATH")
    gds = Path(build) / "gds" / f"{design.name}.gds"
    lef = Path(build) / "lef" / f"{design.name}.lef"
    for old in (gds, report_path(gds), lef):
        old.unlink(missing_ok=True)
    cmd = [klayout, "-zz", "-r", str(DRAW), "-rd", f"design={design.source}", "-rd", f"out={gds}"]
    print("layout: " + " ".join(cmd))

    # Give KLayout a TMPDIR of its own: the kit's PCell library writes fixed file names there
    # while it loads, so two runs at once would collide.
    with tempfile.TemporaryDirectory(prefix="monodel-klayout-") as tmp:
        env = dict(os.environ, KLAYOUT_PATH=str(design.kit.klayout_path()), TMPDIR=tmp)
        result = subprocess.run(cmd, env=env, capture_output=True, text=True)
    print(result.stdout, end="")
    if result.returncode != 0 or not gds.exists() or not report_path(gds).exists():
        raise RuntimeError(f"klayout failed ({result.returncode}):\n{result.stderr}")
    lef, area = lef_mod.write(gds, lef, design.kit, design.ports, directions(design))
    return gds, lef, area
