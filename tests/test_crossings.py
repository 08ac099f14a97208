import math
from pathlib import Path

import pytest

from sentrode.crossings import BENCHES, CROSSINGS, Crossing, figures, judge, rewrite, supply_names

CASES = Path(__file__).parent / "cases"
HOT = Crossing("ff_85C_3v0", "ff", "bcs", 85, 3.0, 1.08, "")
SKEW = Crossing("sf_m20C_3v6", "sf", "typ", -20, 3.6, 1.08, "")


def test_rewrite_sets_sections_temperature_and_supplies():
    text = (CASES / "crossing_deck.sp").read_text()
    deck = rewrite(text, Path("/project/benches/blocks"), HOT)
    assert ".lib cornerMOShv.lib mos_ff" in deck
    assert ".lib cornerRES.lib res_bcs" in deck
    assert ".lib cornerCAP.lib cap_bcs" in deck
    assert ".temp 85" in deck and ".temp 27" not in deck
    assert ".param vdd=3.0 vddl=1.08" in deck
    assert ".include /project/build/netlist/sentrode_opamp.spice" in deck
    assert deck.splitlines()[0] == "opamp gain at one corner"


def test_rewrite_block_names_take_vddh_as_the_high_supply():
    text = "title\n.lib cornerMOShv.lib mos_tt\n.param vddh=3.3 vdd=1.2\n"
    deck = rewrite(text, Path("."), SKEW)
    assert ".param vddh=3.6 vdd=1.08" in deck
    assert ".lib cornerMOShv.lib mos_sf" in deck


def test_rewrite_refuses_unknown_library_mismatch_and_no_supplies():
    with pytest.raises(ValueError):
        rewrite("t\n.lib other.lib x\n.param vdd=3.3 vddl=1.2\n", Path("."), HOT)
    with pytest.raises(ValueError):
        rewrite("t\n.lib cornerMOShv.lib mos_tt_mismatch\n.param vdd=3.3 vddl=1.2\n", Path("."), HOT)
    with pytest.raises(ValueError):
        supply_names("t\n.param supply=3.3\n")
    with pytest.raises(ValueError):
        rewrite("t\n.param vdd=3.3 vddl=1.2\n", Path("."), HOT)


def test_figures_reads_meas_and_echo_lines_first_value_only():
    log = "t_rise_ns           =  3.47273e+00\nugf = 3.9e6 at= 1.0\nnoise here\nugf = 5\nbad = nan\n"
    found = figures(log)
    assert found["t_rise_ns"] == pytest.approx(3.47273)
    assert found["ugf"] == pytest.approx(3.9e6)
    assert "bad" not in found and "noise" not in found


def test_judge_marks_miss_on_either_side_and_missing():
    low = judge("opamp", {"dc_gain_db": 65.0, "idd_ua": 21.0, "pm_unity_deg": 70.0}, "")
    assert low["dc_gain_db"] == (65.0, "miss")
    assert low["idd_ua"] == (21.0, "met")
    assert low["pm_unity_deg"] == (70.0, "")
    high = judge("opamp", {"dc_gain_db": 90.0, "idd_ua": 60.0}, "")
    assert high["dc_gain_db"] == (90.0, "met")
    assert high["idd_ua"] == (60.0, "miss")
    assert high["pm_unity_deg"] == (None, "missing")


def test_judge_failed_run_is_never_met():
    result = judge("levelshift", {"t_rise_ns": 3.0}, "simulation stopped")
    assert all(verdict == "did not run" for _, verdict in result.values())


def test_every_crossing_and_bench_is_named_once():
    assert len({crossing.name for crossing in CROSSINGS}) == len(CROSSINGS)
    for deck, wanted in BENCHES.values():
        assert (Path(__file__).parent.parent / deck).is_file()
        assert all(math.isinf(f.low) or math.isinf(f.high) or f.low <= f.high for f in wanted)
