import pytest

from sentrode import model_bench
from sentrode.table import MeasureError


def test_values_are_read_from_the_log():
    log = "Circuit: model bench\ni_fs = 2.550100e-03\nrout = 7.069400e+07\nv_dac = 1.3e+00\n"
    found = model_bench.values(log, "transistors")
    assert found == {"i_fs": 2.5501e-3, "rout": 7.0694e7, "v_dac": 1.3}


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        model_bench.values("i_fs = 2.55e-03x\n", "transistors")


def test_missing_value_fails():
    with pytest.raises(MeasureError):
        model_bench.need({"i_fs": 1.0}, "transistors", "rout")


def test_no_compiled_model_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model_bench.main() == 1
    assert "compiled model is missing" in capsys.readouterr().err


def test_joiners_leave_out_the_configured_cells(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(".subckt sentrode_core A B\nxleaf A B leaf\n.ends\n.subckt leaf P Q\nR1 P Q 1k\n.ends\n.subckt glue P\nC1 P 0 1f\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt LEAF P Q\nXM1 P Q 0 0 sg13_hv_nmos w=1u l=1u\n.ends\n")
    text = model_bench.joiners(core, cells)
    assert ".subckt sentrode_core A B" in text
    assert ".subckt glue P" in text
    assert ".subckt leaf" not in text
    assert "R1 P Q 1k" not in text


def test_joiners_need_the_core(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("")
    with pytest.raises(MeasureError, match="no such netlist"):
        model_bench.joiners(tmp_path / "none.spice", cells)
    other = tmp_path / "other.spice"
    other.write_text(".subckt other A\n.ends\n")
    with pytest.raises(MeasureError, match="no subcircuit sentrode_core"):
        model_bench.joiners(other, cells)


def test_trim_levels_in_twos_complement():
    low = model_bench.trim_levels(-32)
    assert [low[f"trim{bit}"] for bit in range(6)] == ["0"] * 5 + ["{vddl}"]
    high = model_bench.trim_levels(31)
    assert [high[f"trim{bit}"] for bit in range(6)] == ["{vddl}"] * 5 + ["0"]
    minus_one = model_bench.trim_levels(-1)
    assert all(level == "{vddl}" for level in minus_one.values())
    assert model_bench.trim_levels(2)["trim1"] == "{vddl}" and model_bench.trim_levels(2)["trim0"] == "0"


def test_trim_codes_outside_the_range_are_refused():
    for code in (-33, 32):
        with pytest.raises(MeasureError, match="outside"):
            model_bench.trim_levels(code)
