"""Running ngspice: one deck in its own folder, one thread."""

import re
import subprocess

from monodel.kits import ihp_sg13g2 as kit

OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
ERROR = re.compile(r"^(error|fatal)\b|\berror:", re.I | re.M)
TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


class RunError(RuntimeError):
    """A deck that did not simulate or can't be written."""


def spiceinit():
    """Return the .spiceinit of a run: one thread and the kit's compiled models."""
    models = kit.kit_dir() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {models / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def simulate(folder, own_pid=False):
    """Run the deck run.sp in a folder; return its log, or fail on an exit code or an error line.

    ngspice fills the Gaussian pool of its trnoise sources from its process id, and .option seed reseeds
    only its uniform streams, so a noisy deck repeats only when ngspice runs as process 1 of a pid
    namespace of its own (own_pid).
    """
    command = ["ngspice", "-b", "run.sp"]
    if own_pid:
        command = ["unshare", "--pid", "--fork", *command]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as err:
        raise RunError(f"{folder.name}: {command[0]} did not start: {err}") from err
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RunError(f"{folder.name}: ngspice exited with {result.returncode}")
    bad = ERROR.search(log)
    if bad:
        line = log[bad.start():].splitlines()[0]
        raise RunError(f"{folder.name}: ngspice printed {line!r}")
    return log
