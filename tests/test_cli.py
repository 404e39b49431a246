"""The monodel command."""

import pytest

from monodel import cli
from tests.conftest import CASES


@pytest.mark.parametrize("verb", ["handover", "report"])
def test_verbs_not_built_yet_fail(verb, capsys):
    assert cli.main([verb]) == 1
    assert "not built yet" in capsys.readouterr().err


def test_size_of_a_missing_target_fails(tmp_path, capsys):
    assert cli.main(["size", str(tmp_path / "none.toml")]) == 2
    assert "none.toml" in capsys.readouterr().err


def test_render_of_a_garbled_design_fails(tmp_path, capsys):
    assert cli.main(["render", str(CASES / "design_garbled.toml"), "--build", str(tmp_path)]) == 2
    assert "design_garbled.toml" in capsys.readouterr().err
    assert not (tmp_path / "cells").exists()


def test_render_writes_the_netlist(tmp_path, capsys):
    assert cli.main(["render", "designs/dco_conv.toml", "--build", str(tmp_path)]) == 0
    assert (tmp_path / "cells" / "dco_conv.spice").exists()


def test_layout_without_klayout_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(["layout", "designs/dco_conv.toml", "--build", str(tmp_path)]) == 1
    assert "klayout is not on PATH" in capsys.readouterr().err


def test_characterise_and_fit_refuse_an_unknown_process(tmp_path, capsys):
    assert cli.main(["characterise", "--process", "nokit", "--out", str(tmp_path)]) == 2
    assert cli.main(["fit", "--process", "nokit", "--out", str(tmp_path)]) == 1
    assert "unknown process nokit" in capsys.readouterr().err


def test_fit_of_a_missing_table_fails(tmp_path, capsys):
    assert cli.main(["fit", "--process", "tt", "--data", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "mos_tt.csv" in capsys.readouterr().err


def test_verify_of_a_garbled_design_fails(tmp_path, capsys):
    assert cli.main(["verify", str(CASES / "design_garbled.toml"), "--build", str(tmp_path)]) == 1
    assert "design_garbled.toml" in capsys.readouterr().err
