from pathlib import Path

import pytest

from sentrode.results import table, values, worst

CASES = Path(__file__).parent / "cases"


def test_values_fall_under_their_corner():
    found = values(CASES / "values_short.csv")
    assert found[("rout", "ff_85C_3v6")] == [9.9]
    assert found[("settling", "tt_27C_3v3")] == [0.10]
    assert found[("dnl", "tt_27C_3v3")] == [0.30, 0.10]


def test_worst_is_the_least_against_a_min_and_largest_against_a_max():
    assert worst({"min": 1.0}, [9.9, 37.6]) == "9.9"
    assert worst({"min": 1.0}, [37.6, 9.9]) == "9.9"
    assert worst({"max": 0.9}, [0.10, 0.30]) == "0.3"
    assert worst({"max": 0.9}, [0.30, 0.10]) == "0.3"


def test_three_sigma_shows_the_two_ends_signoff_wrote():
    assert worst({"min": -5, "max": 5, "statistic": "3sigma"}, [3.97, -3.75]) == "-3.75 to 3.97"
    assert worst({"min": -5, "max": 5, "statistic": "3sigma"}, [-3.75, 3.97]) == "-3.75 to 3.97"


def test_table_prints_rows_and_marks_rows_without_values():
    rows = [{"name": "rout", "min": 1.0, "unit": "MOhm", "about": "output resistance"},
            {"name": "inl", "max": 2.0, "unit": "LSB", "about": "integral nonlinearity"}]
    text = table(rows, values(CASES / "values_short.csv"))
    assert "| rout | MOhm | >= 1 | 26.2 | 37.6 | 9.9 |" in text
    assert "| inl | LSB | <= 2 | not run |" in text


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(ValueError):
        values(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value\nrout,tt_27C_3v3,abc\n")
    with pytest.raises(ValueError):
        values(garbled)
    unknown = tmp_path / "unknown.csv"
    unknown.write_text("row,where,value\nrout,nokit_corner,1.0\n")
    with pytest.raises(ValueError):
        values(unknown)
