import numpy as np
import pytest

from sentrode import pins
from test_stress import write_raw

# a raw file cut off inside its third point, with a nan in its second
GARBLED = """Title: pulse
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(vddh)\tvoltage
\t2\tv(e_act)\tvoltage
\t3\tv(e_ret)\tvoltage
Values:
 0\t0.0
\t3.3
\t3.0
\t3.1
 1\t1e-6
\t3.3
\tnan
 2
"""


def waves(act_peak, ret_peak, act_dip=0.0, ret_dip=0.0):
    """Both pins at 3.0 V under a 3.3 V supply, each with one spike and one dip at its own time."""
    time = np.linspace(0, 10e-6, 101)
    act = np.full(101, 3.0)
    ret = np.full(101, 3.0)
    act[20], ret[60] = 3.3 + act_peak, 3.3 + ret_peak
    act[40], ret[80] = -act_dip, -ret_dip
    return {"time": time, "v(vddh)": np.full(101, 3.3), "v(e_act)": act, "v(e_ret)": ret}


@pytest.mark.parametrize("act_peak, ret_peak", [(0.05, 0.18), (0.18, 0.05)])
def test_heights_in_either_order(tmp_path, capsys, act_peak, ret_peak):
    raw = tmp_path / "run.raw"
    write_raw(raw, waves(act_peak, ret_peak, act_dip=0.12, ret_dip=0.03))
    assert pins.main([str(raw)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["e_act_above_supply_v"]) == pytest.approx(act_peak, abs=1e-9)
    assert float(printed["e_ret_above_supply_v"]) == pytest.approx(ret_peak, abs=1e-9)
    assert float(printed["e_act_below_ground_v"]) == pytest.approx(0.12, abs=1e-9)
    assert float(printed["e_ret_below_ground_v"]) == pytest.approx(0.03, abs=1e-9)


def test_height_follows_the_supply_and_keeps_its_sign():
    vectors = waves(0.0, 0.0)
    vectors["v(vddh)"] = np.linspace(3.0, 3.6, 101)
    vectors["v(e_act)"] = np.full(101, 3.1)
    vectors["v(e_ret)"] = vectors["v(vddh)"] - 0.4
    found = pins.excursions(vectors, ["e_act", "e_ret"], "vddh")
    # e_act is highest against the supply at the start, where the supply is lowest
    assert found["e_act"][:2] == (pytest.approx(0.1), 0.0)
    assert found["e_ret"][0] == pytest.approx(-0.4)
    assert found["e_act"][2] == pytest.approx(-3.1)


def test_missing_pin_fails(tmp_path):
    raw = tmp_path / "run.raw"
    vectors = waves(0.1, 0.1)
    del vectors["v(e_ret)"]
    write_raw(raw, vectors)
    assert pins.main([str(raw)]) == 1


def test_missing_and_garbled_raw_fail(tmp_path):
    assert pins.main([str(tmp_path / "none.raw")]) == 1
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(GARBLED)
    assert pins.main([str(garbled)]) == 1


@pytest.mark.parametrize("act_peak, ret_peak", [(0.05, 0.18), (0.18, 0.05)])
def test_each_window_keeps_its_own_pins(tmp_path, capsys, act_peak, ret_peak):
    # e_act spikes at 2 us and dips at 4 us, e_ret spikes at 6 us and dips at 8 us
    raw = tmp_path / "run.raw"
    write_raw(raw, waves(act_peak, ret_peak, act_dip=0.12, ret_dip=0.03))
    assert pins.main([str(raw), "--window", "early", "0", "5", "--window", "late", "5", "10"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["early_e_act_above_supply_v"]) == pytest.approx(act_peak, abs=1e-9)
    assert float(printed["early_e_ret_above_supply_v"]) == pytest.approx(-0.3, abs=1e-9)
    assert float(printed["late_e_ret_above_supply_v"]) == pytest.approx(ret_peak, abs=1e-9)
    assert float(printed["early_e_act_below_ground_v"]) == pytest.approx(0.12, abs=1e-9)
    assert float(printed["late_e_act_below_ground_v"]) == pytest.approx(-3.0, abs=1e-9)
    assert float(printed["late_e_ret_below_ground_v"]) == pytest.approx(0.03, abs=1e-9)


def test_window_outside_the_run_fails(tmp_path):
    raw = tmp_path / "run.raw"
    write_raw(raw, waves(0.1, 0.1))
    assert pins.main([str(raw), "--window", "late", "5", "12"]) == 1
