import pytest

from sentrode import netlists
from sentrode.table import MeasureError

CASES = "tests/cases"
SCHEMATIC = f"{CASES}/cascode_schematic.spice"
PEX = f"{CASES}/cascode_pex.spice"


def test_cdl_gives_mos_and_isolated_nbulay():
    text = netlists.cdl(SCHEMATIC, "sentrode_cascode")
    lines = text.splitlines()
    assert lines[0] == ".SUBCKT sentrode_cascode VG2 VGRC SINK X VDAC Y VSS"
    assert "M2 SINK VG2 X X sg13_hv_nmos w=300u l=0.6u ng=50" in lines
    assert "D2 X D2_NBULAY VSS isolbox l=54.33u w=13.68u" in lines
    assert "DRC Y DRC_NBULAY VSS isolbox l=6.31u w=13.68u" in lines
    assert lines[-1] == ".ENDS"


def test_cdl_refuses_an_unknown_device(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt cell A B\nXR1 A B rhigh w=1u l=2u\n.ends\n")
    with pytest.raises(MeasureError, match="neither a MOS nor an isolbox"):
        netlists.cdl(path, "cell")


def test_extracted_takes_the_schematic_port_order():
    text = netlists.extracted(PEX, SCHEMATIC, "sentrode_cascode")
    assert ".subckt sentrode_cascode VG2 VGRC SINK X VDAC Y VDDH VSS" in text.splitlines()
    assert "Cext_1 SINK VG2 12.8732f" in text


def test_parallel_fingers_are_merged():
    text = netlists.extracted(PEX, SCHEMATIC, "sentrode_cascode")
    fingers = [line for line in text.splitlines() if "VG2" in line and "sg13_hv_nmos" in line]
    assert len(fingers) == 1
    assert "w=1.2e-05" in fingers[0] and "ng=2" in fingers[0] and "as=3.18e-12" in fingers[0] and "ad=2.28e-12" in fingers[0]
    replica = [line for line in text.splitlines() if "VGRC" in line and "sg13_hv_nmos" in line]
    assert len(replica) == 1 and "w=6e-06" in replica[0] and "ng=1" in replica[0]


def test_fingers_on_other_gates_stay_apart():
    body = ["X1 D G1 S S sg13_hv_nmos w=1e-06 l=6e-07", "X2 S G2 D S sg13_hv_nmos w=1e-06 l=6e-07",
            "X3 S G1 D S sg13_hv_nmos w=2e-06 l=6e-07", "C1 D S 1f"]
    merged = netlists.merged_fingers(body)
    assert "C1 D S 1f" in merged
    assert len([line for line in merged if "sg13_hv_nmos" in line]) == 2
    assert any("G1" in line and "w=3e-06" in line and "ng=2" in line for line in merged)


def test_magic_sizes_with_scale_letters_are_merged(tmp_path):
    path = tmp_path / "magic.spice"
    path.write_text(".subckt sentrode_cascode VG2 VGRC SINK X VDAC Y VDDH VSS\n"
                    "X0 SINK VG2 X X sg13_hv_nmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.6u pre_layout=0\n"
                    "X1 X VG2 SINK X sg13_hv_nmos ad=0.25p pd=1.5u as=0.38p ps=2.38u w=2u l=600n pre_layout=0\n"
                    "X2 VDAC VGRC Y Y sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.6u\n"
                    "C0 SINK VDAC 2f\n.ends\n")
    text = netlists.extracted(path, SCHEMATIC, "sentrode_cascode", "Magic")
    fingers = [line for line in text.splitlines() if "VG2" in line and "sg13_hv_nmos" in line]
    assert len(fingers) == 1
    assert "w=4e-06" in fingers[0] and "ad=7.6e-13" in fingers[0] and "as=7.5e-13" in fingers[0] and "l=6e-07" in fingers[0]
    assert text.splitlines()[0].startswith("* Magic extraction")


def test_a_size_that_is_no_number_is_refused():
    with pytest.raises(MeasureError, match="not a number"):
        netlists.merged_fingers(["X0 D G S S sg13_hv_nmos w=2x l=1u"])


def test_extracted_refuses_a_net_held_only_by_capacitors(tmp_path):
    path = tmp_path / "floating.spice"
    path.write_text(PEX_TEXT().replace("Cext_2 X VSS 3.1f", "Cext_2 X VSS 3.1f\nCext_3 $I7 VDDH 3.4f"))
    with pytest.raises(MeasureError, match=r"\$I7"):
        netlists.extracted(path, SCHEMATIC, "sentrode_cascode")


def test_extracted_refuses_other_ports(tmp_path):
    path = tmp_path / "ports.spice"
    path.write_text(PEX_TEXT().replace("VDDH X Y SINK", "VDDH X Y SUB"))
    with pytest.raises(MeasureError, match="ports"):
        netlists.extracted(path, SCHEMATIC, "sentrode_cascode")


def test_extracted_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        netlists.extracted(tmp_path / "none.spice", SCHEMATIC, "sentrode_cascode")


def test_extracted_refuses_an_empty_extraction(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("\n".join(line for line in PEX_TEXT().splitlines() if not line.startswith("Cext")))
    with pytest.raises(MeasureError, match="no capacitance"):
        netlists.extracted(path, SCHEMATIC, "sentrode_cascode")


def PEX_TEXT():
    with open(PEX) as handle:
        return handle.read()
