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
