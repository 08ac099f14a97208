import pytest

from sentrode import trim_tie
from sentrode.table import MeasureError

TIES = "vtrim trim_source 0 0\n" + "".join(f"rtrim{bit} trim_source trim{bit} 1k\n" for bit in range(6))
DECK = "title\nvsink sink 0 1.5\n" + TIES + "xbias trim0 trim1 sentrode_bias\n.end\n"


def resistor(text, bit):
    return next(line for line in text.splitlines() if line.startswith(f"rtrim{bit} "))


def test_top_code_ties_bits_zero_to_four_high():
    text = trim_tie.tied(DECK, 31)
    assert all("trim_high" in resistor(text, bit) for bit in range(5))
    assert "trim_source" in resistor(text, 5)
    assert "vtrim_high trim_high 0 {vddl}" in text
    assert text.startswith("title\nvsink sink 0 1.5\n") and text.endswith("xbias trim0 trim1 sentrode_bias\n.end\n")


def test_bottom_code_ties_only_the_sign_high():
    text = trim_tie.tied(DECK, -32)
    assert "trim_high" in resistor(text, 5)
    assert all("trim_source" in resistor(text, bit) for bit in range(5))


def test_small_codes_are_not_swapped():
    two = trim_tie.tied(DECK, 2)
    assert "trim_high" in resistor(two, 1) and "trim_source" in resistor(two, 0)
    minus_two = trim_tie.tied(DECK, -2)
    assert "trim_source" in resistor(minus_two, 0) and all("trim_high" in resistor(minus_two, bit) for bit in range(1, 6))


def test_zero_keeps_every_pin_low():
    text = trim_tie.tied(DECK, 0)
    assert all("trim_source" in resistor(text, bit) for bit in range(6))


def test_a_deck_without_the_ties_is_refused():
    with pytest.raises(MeasureError, match="does not tie"):
        trim_tie.tied(DECK.replace("rtrim3 trim_source trim3 1k\n", ""), 5)


def test_codes_outside_the_range_are_refused():
    with pytest.raises(MeasureError, match="outside"):
        trim_tie.tied(DECK, 32)


def test_a_missing_deck_fails(tmp_path):
    assert trim_tie.main([str(tmp_path / "none.sp"), "3"]) == 1


def test_the_bench_decks_hold_the_ties():
    for deck in ("benches/linearity.sp", "benches/supply.sp"):
        with open(deck) as handle:
            assert "trim_high" in trim_tie.tied(handle.read(), 31)


def test_relative_includes_are_anchored_at_the_deck(tmp_path):
    text = trim_tie.anchored(".include ../build/netlist/sentrode.spice\n.inc 'drive.inc'\n.include /opt/model.lib\n", tmp_path / "benches")
    lines = text.splitlines()
    assert lines[0] == f".include {tmp_path / 'build' / 'netlist' / 'sentrode.spice'}"
    assert lines[1] == f".inc '{tmp_path / 'benches' / 'drive.inc'}'"
    assert lines[2] == ".include /opt/model.lib"
