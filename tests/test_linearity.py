import numpy as np
import pytest

from sentrode import linearity
from sentrode.table import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
LSB = 10e-6


def ramp(errors=None):
    codes = np.arange(256)
    currents = 3e-6 + LSB * codes
    for code, error in (errors or {}).items():
        currents[code:] += error * LSB
    return codes, currents


def test_ideal_ramp_is_linear():
    result = linearity.figures(*ramp())
    assert result["inl_lsb"] < 1e-9
    assert result["dnl_lsb"] < 1e-9
    assert result["nonmonotonic_steps"] == 0


def test_half_lsb_step_at_midscale():
    # a step of +0.5 LSB from code 128 on: by hand, INL is 0.248 LSB at codes 127 and 128 and DNL 0.496 LSB
    result = linearity.figures(*ramp({128: 0.5}))
    assert result["dnl_lsb"] == pytest.approx(0.4956, abs=0.002)
    assert result["inl_lsb"] == pytest.approx(0.2485, abs=0.002)


def test_offset_and_gain_are_removed():
    codes, currents = ramp({128: 0.5})
    scaled = linearity.figures(codes, 1e-6 + 1.7 * currents)
    assert scaled["inl_lsb"] == pytest.approx(linearity.figures(codes, currents)["inl_lsb"], rel=1e-6)


@pytest.mark.parametrize("first, second", [(50, 200), (200, 50)])
def test_largest_dnl_is_picked_in_either_order(first, second):
    result = linearity.figures(*ramp({first: 0.3, second: -0.7}))
    assert result["dnl_lsb"] == pytest.approx(0.7, abs=0.01)


def test_falling_step_counts_as_nonmonotonic():
    result = linearity.figures(*ramp({64: -1.2, 190: -1.0}))
    assert result["nonmonotonic_steps"] == 2


def test_codes_in_any_order():
    codes, currents = ramp({128: 0.5})
    order = np.random.default_rng(7).permutation(256)
    assert linearity.figures(codes[order], currents[order]) == linearity.figures(codes, currents)


def test_missing_code_fails():
    codes, currents = ramp()
    with pytest.raises(MeasureError):
        linearity.figures(np.delete(codes, 77), np.delete(currents, 77))


def test_falling_transfer_fails():
    codes, currents = ramp()
    with pytest.raises(MeasureError):
        linearity.figures(codes, -currents)


def test_table_from_file(tmp_path, capsys):
    codes, currents = ramp({128: 0.5})
    path = tmp_path / "linearity.txt"
    np.savetxt(path, np.column_stack([codes, currents]))
    assert linearity.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_lsb"]) == pytest.approx(0.4956, abs=0.002)


@pytest.mark.parametrize("name", ["linearity_garbled.txt", "linearity_short.txt", "no_such_file.txt"])
def test_bad_tables_fail(name, capsys):
    assert linearity.main([str(CASES / name)]) == 1
    assert capsys.readouterr().out == ""
