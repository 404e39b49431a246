"""Running ngspice: the .spiceinit, error lines and failures."""

import pytest

from monodel import spice


def test_spiceinit_sets_one_thread_and_the_kit_models(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    text = spice.spiceinit()
    print(text)
    assert text.splitlines()[0] == "set num_threads=1"
    assert "osdi /kits/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" in text


def test_error_lines_are_found():
    assert spice.ERROR.search("Netlist line no. 22:\n Formula() error.\nERROR: fatal error in ngspice\n")
    assert spice.ERROR.search("Error: no such vector v(xdut.s3)\n")
    assert not spice.ERROR.search("doAnalyses: Too many iterations without convergence\ntran simulation interrupted\n")


def test_failed_simulation_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* broken\nr1 a 0 {undefined_parameter}\n.end\n")
    with pytest.raises(spice.RunError):
        spice.simulate(tmp_path)
