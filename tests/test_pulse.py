import math

import numpy as np
import pytest

from sentrode import pulse
from sentrode.table import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
T1, T2, T3, T4, T5 = 10e-6, 50e-6, 56e-6, 96e-6, 98e-6


def logic(time, start, stop):
    return np.where((time >= start) & (time < stop), 1.2, 0.0)


def biphasic(tau=(0.2e-6, 0.1e-6, 0.3e-6, 0.1e-6), cathodic=-1e-3, anodic=1.002e-3):
    """Exponential edges with the given time constants after each of the four phase edges."""
    time = np.arange(0, 100e-6, 5e-9)
    current = np.zeros_like(time)
    rise = lambda edge, tau: 1 - np.exp(-np.clip(time - edge, 0, None) / tau)
    fall = lambda edge, tau: np.exp(-np.clip(time - edge, 0, None) / tau)
    on = (time >= T1) & (time < T2)
    current[on] = cathodic * rise(T1, tau[0])[on]
    gap = (time >= T2) & (time < T3)
    current[gap] = cathodic * rise(T1, tau[0])[np.searchsorted(time, T2)] * fall(T2, tau[1])[gap]
    on = (time >= T3) & (time < T4)
    current[on] = anodic * rise(T3, tau[2])[on]
    tail = time >= T4
    current[tail] = anodic * fall(T4, tau[3])[tail]
    controls = logic(time, T1, T2), logic(time, T3, T4), logic(time, T5, 1.0)
    return time, current, *controls


def test_settling_is_the_slowest_edge():
    result = pulse.figures(*biphasic(), target=1e-3)
    # 1% of a first-order step takes ln(100) time constants
    assert result["settle_us"] == pytest.approx(0.3 * math.log(100), rel=0.02)
    assert result["settle_cathodic_start_us"] == pytest.approx(0.2 * math.log(100), rel=0.02)
    assert result["settle_cathodic_end_us"] == pytest.approx(0.1 * math.log(100), rel=0.03)


@pytest.mark.parametrize("slow", range(4))
def test_slowest_edge_wins_wherever_it_is(slow):
    tau = [0.1e-6] * 4
    tau[slow] = 0.25e-6
    result = pulse.figures(*biphasic(tuple(tau)), target=1e-3)
    assert result["settle_us"] == pytest.approx(0.25 * math.log(100), rel=0.03)


def test_net_charge_by_hand():
    # cathodic 1 mA for 40 us less 0.2 us lost at the rise and 0.1 us gained in the fall; anodic likewise
    result = pulse.figures(*biphasic(), target=1e-3)
    cathodic = 1e-3 * (40e-6 - 0.2e-6 + 0.1e-6)
    anodic = 1.002e-3 * (40e-6 - 0.3e-6 + 0.1e-6)
    assert result["net_charge_pct"] == pytest.approx(abs(anodic - cathodic) / cathodic * 100, rel=0.02)
    assert result["net_charge_pc"] == pytest.approx((anodic - cathodic) * 1e12, rel=0.02)


def test_net_charge_sign_does_not_matter():
    equal = (0.1e-6,) * 4
    time, current, *controls = biphasic(equal, cathodic=-1e-3, anodic=0.998e-3)
    low = pulse.figures(time, current, *controls, target=1e-3)
    time, current, *controls = biphasic(equal, cathodic=-0.998e-3, anodic=1e-3)
    high = pulse.figures(time, current, *controls, target=1e-3)
    assert low["net_charge_pct"] == pytest.approx(0.2, rel=0.01)
    assert high["net_charge_pct"] == pytest.approx(0.2004, rel=0.01)
    assert low["net_charge_pc"] == pytest.approx(-80, rel=0.01)
    assert high["net_charge_pc"] == pytest.approx(80, rel=0.01)


def test_amplitude_error_is_the_mean_of_both_phases():
    result = pulse.figures(*biphasic(cathodic=-1.05e-3, anodic=0.97e-3), target=1e-3)
    assert result["amplitude_error_pct"] == pytest.approx(1.0, abs=0.05)
    assert result["cathodic_ma"] == pytest.approx(1.05, rel=1e-3)


def test_swapped_phases_fail():
    time, current, cath, anod, short = biphasic()
    with pytest.raises(MeasureError):
        pulse.figures(time, -current, anod, cath, short, target=1e-3)


def test_unsettled_edge_fails():
    with pytest.raises(MeasureError):
        pulse.figures(*biphasic((0.2e-6, 0.1e-6, 0.3e-6, 0.5e-6)), target=1e-3)


def test_same_sign_phases_fail():
    time, current, *controls = biphasic()
    with pytest.raises(MeasureError):
        pulse.figures(time, np.abs(current), *controls, target=1e-3)


def test_missing_waveform_fails(capsys):
    assert pulse.main([str(CASES / "pulse_no_anod.txt")]) == 1
    assert "no column anod" in capsys.readouterr().err


WARM = 2e-6


def supply(time, peaks):
    """1 mA from VDDH, with a 0.2 us pulse of the given height 50 ns after the WARM edge and after each phase edge."""
    current = np.full_like(time, 1e-3)
    for edge, height in zip((WARM, T1, T2, T3, T4), peaks):
        current[(time >= edge + 50e-9) & (time < edge + 250e-9)] = height
    return current


def test_table_round_trip(tmp_path, capsys):
    path = tmp_path / "pulse.txt"
    time, current, cath, anod, short = biphasic()
    vddh_current = supply(time, (5e-3, 1.5e-3, 1.2e-3, 2e-3, 1.1e-3))
    dump = logic(time, WARM, T1) + logic(time, T2, T3)
    header = "time current cath anod short vddh_current dump"
    np.savetxt(path, np.column_stack([time, current, cath, anod, short, vddh_current, dump]), header=header, comments="")
    assert pulse.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_us"]) == pytest.approx(0.3 * math.log(100), rel=0.02)
    assert float(printed["vddh_peak_warm_ma"]) == pytest.approx(5.0)
    assert float(printed["vddh_peak_edges_ma"]) == pytest.approx(2.0)


@pytest.mark.parametrize("peaks, warm, edges, worst", [
    ((3e-3, 1.2e-3, 2.5e-3, 1.1e-3, 1.3e-3), 3.0, 2.5, "cathodic_end"),
    ((1.4e-3, 1.2e-3, 1.1e-3, 1.3e-3, 4e-3), 1.4, 4.0, "anodic_end"),
])
def test_supply_peaks_in_either_order(peaks, warm, edges, worst):
    time, _, cath, anod, short = biphasic()
    dump = logic(time, WARM, T1) + logic(time, T2, T3)
    result = pulse.supply_peaks(time, supply(time, peaks), cath, anod, short, dump)
    assert result["vddh_peak_warm_ma"] == pytest.approx(warm)
    assert result["vddh_peak_edges_ma"] == pytest.approx(edges)
    assert result[f"vddh_peak_{worst}_ma"] == pytest.approx(edges)


def test_supply_peak_without_warm_edge_fails():
    time, _, cath, anod, short = biphasic()
    with pytest.raises(MeasureError):
        pulse.supply_peaks(time, supply(time, (1e-3,) * 5), cath, anod, short, logic(time, T2, T3))


def test_missing_supply_column_fails(tmp_path, capsys):
    path = tmp_path / "pulse.txt"
    time, current, cath, anod, short = biphasic()
    np.savetxt(path, np.column_stack([time, current, cath, anod, short]), header="time current cath anod short", comments="")
    assert pulse.main([str(path)]) == 1
    assert "no column vddh_current" in capsys.readouterr().err
