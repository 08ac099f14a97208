from pathlib import Path


from sentrode import datasheet
from sentrode.results import values

CASES = Path(__file__).parent / "cases"


def config(tmp_path):
    path = tmp_path / "short.toml"
    path.write_text('[[spec]]\nname = "rout"\nfigure = "output.rout_mohm"\nmin = 1.0\nunit = "MOhm"\n\n'
                    '[[spec]]\nname = "inl"\nfigure = "linearity.inl_lsb"\nmax = 2.0\nunit = "LSB"\n')
    return path


def test_span_over_the_corners_in_either_order():
    found = values(CASES / "values_short.csv")
    assert datasheet.span({"name": "rout"}, found) == ("9.9", "26.2", "37.6")
    swapped = {("rout", "tt_27C_3v3"): [26.2], ("rout", "ss_m20C_3v0"): [9.9], ("rout", "ff_85C_3v6"): [37.6]}
    assert datasheet.span({"name": "rout"}, swapped) == ("9.9", "26.2", "37.6")


def test_samples_give_no_typical():
    found = values(CASES / "values_short.csv")
    assert datasheet.span({"name": "dnl"}, found) == ("0.1", "", "0.3")


def test_table_lists_each_row_and_marks_one_not_run(tmp_path):
    text = datasheet.table("Test", [(config(tmp_path), values(CASES / "values_short.csv"), "extracted core")])
    lines = text.splitlines()
    start = lines.index("   * - rout")
    assert lines[start + 1:start + 7] == ["     - 9.9", "     - 26.2", "     - 37.6", "     - MOhm", "     - >= 1",
                                          "     - extracted core"]
    start = lines.index("   * - inl")
    assert lines[start + 1] == "     - not run"


def test_logic_and_model_rows_name_what_ran(tmp_path):
    path = tmp_path / "benches.toml"
    path.write_text('[[bench]]\nname = "reset"\ncommand = "make"\nno_corners = "RTL"\n\n'
                    '[[bench]]\nname = "model"\ncommand = "python3"\n\n[[bench]]\nname = "output"\ndeck = "o.sp"\n')
    found = datasheet.netlists(path, "extracted core")
    assert found == {"reset": "RTL", "model": "model against the extracted core", "output": "extracted core"}


def test_bad_source_fails(tmp_path, capsys):
    assert datasheet.main([f"{config(tmp_path)}={CASES / 'values_short.csv'}"]) == 1
    assert datasheet.main([f"{config(tmp_path)}={tmp_path / 'none.csv'}=schematic"]) == 1
    assert "error" in capsys.readouterr().err
