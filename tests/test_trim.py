import numpy as np
import pytest

from sentrode import model_bench, trim
from sentrode.table import MeasureError

ZERO = 2.5505e-3


def ramp(step_pct=0.27, changes=None):
    """Full scale of every trim code for an even step, with some steps changed."""
    rise = np.full(63, step_pct / 100 * ZERO)
    for code, pct in (changes or {}).items():
        rise[trim.CODES.index(code) - 1] = pct / 100 * ZERO
    current = np.concatenate([[0.0], np.cumsum(rise)])
    return current - current[trim.CODES.index(0)] + ZERO


def found(current, best=None, point=2.5505e-3, cold=2.5492e-3, hot=2.5517e-3):
    values = {f"ramp_{index}": value for index, value in enumerate(current)}
    values.update({
        "best_index": float(trim.CODES.index(trim.nearest(current)) if best is None else best),
        "point_current": point, "cold_current": cold, "hot_current": hot,
        "ramp_supply_zero": 115e-6, "ramp_supply_top": 119.4e-6,
        "ramp_bias_zero": 10.42e-6, "ramp_bias_top": 10.0e-6,
    })
    return values


def test_codes_are_twos_complement():
    assert trim.bits(-32) == [0, 0, 0, 0, 0, 1]
    assert trim.bits(-1) == [1, 1, 1, 1, 1, 1]
    assert trim.bits(0) == [0, 0, 0, 0, 0, 0]
    assert trim.bits(5) == [1, 0, 1, 0, 0, 0]
    assert trim.bits(31) == [1, 1, 1, 1, 1, 0]
    with pytest.raises(MeasureError):
        trim.bits(32)


def test_sign_bit_falls_once_at_code_zero():
    ends = trim.ends()
    assert len(ends) == 64
    assert ends[1] - ends[0] == pytest.approx(trim.HOLD)
    start = ends[trim.CODES.index(0) - 1]
    assert trim.pwl(5, 1.2) == f"0.000u 1.2 {start:.3f}u 1.2 {start + trim.EDGE:.3f}u 0"


def test_even_ramp():
    result = trim.steps(ramp())
    assert result["range_low_pct"] == pytest.approx(-32 * 0.27)
    assert result["range_high_pct"] == pytest.approx(31 * 0.27)
    assert result["step_min_pct"] == pytest.approx(0.27)
    assert result["step_max_pct"] == pytest.approx(0.27)
    assert result["nonrising_steps"] == 0


def test_doubled_step_doubles_range_and_steps():
    single, double = trim.steps(ramp(0.27)), trim.steps(ramp(0.54))
    for name in ("range_low_pct", "range_high_pct", "step_min_pct", "step_max_pct"):
        assert double[name] == pytest.approx(2 * single[name])


def test_falling_ramp_is_caught():
    result = trim.steps(ramp()[::-1])
    assert result["nonrising_steps"] == 63
    assert result["range_low_pct"] == pytest.approx(((1 + 31 * 0.0027) / (1 - 0.0027) - 1) * 100)
    assert result["step_max_pct"] == pytest.approx(-0.27 / (1 - 0.0027))


@pytest.mark.parametrize("small, large", [(0, 16), (16, 0)])
def test_smallest_and_largest_step_in_either_order(small, large):
    result = trim.steps(ramp(changes={small: 0.1, large: 0.5}))
    assert result["step_min_pct"] == pytest.approx(0.1)
    assert result["step_max_pct"] == pytest.approx(0.5)


def test_flat_and_falling_steps_count():
    result = trim.steps(ramp(changes={-16: 0.0, 8: -0.05}))
    assert result["nonrising_steps"] == 2


def test_wrong_number_of_codes_fails():
    with pytest.raises(MeasureError):
        trim.steps(ramp()[:63])
    with pytest.raises(MeasureError):
        trim.nearest(ramp()[1:])


def test_nearest_code():
    current = ramp()
    assert trim.nearest(current, ZERO) == 0
    assert trim.nearest(current, ZERO * (1 + 0.0027 * 5.4)) == 5
    assert trim.nearest(current, ZERO * (1 - 0.0027 * 3.4)) == -3
    assert trim.nearest(current, 0.0) == -32
    assert trim.nearest(current, 1.0) == 31


@pytest.mark.parametrize("cold, hot, worst", [(2.530e-3, 2.552e-3, -0.784), (2.548e-3, 2.570e-3, 0.784)])
def test_largest_drift_in_either_order(cold, hot, worst):
    changes, picked = trim.drift(2.55e-3, {"cold": cold, "hot": hot})
    assert changes["cold"] == pytest.approx((cold / 2.55e-3 - 1) * 100)
    assert picked == pytest.approx(worst, abs=0.001)


def test_drift_needs_a_point_and_an_extreme():
    with pytest.raises(MeasureError):
        trim.drift(0.0, {"cold": 2.5e-3})
    with pytest.raises(MeasureError):
        trim.drift(2.5e-3, {})


def test_supply_adds_back_the_dump():
    added, dump = trim.supply(115e-6, 119.4e-6, 10.42e-6, 10.0e-6)
    assert dump == pytest.approx(0.42)
    assert added == pytest.approx(4.82)
    with pytest.raises(MeasureError):
        trim.supply(115e-6, 119.4e-6, 10.0e-6, 10.42e-6)


def test_figures_from_a_printed_log():
    current = ramp()
    log = "".join(f"{name} = {value:.10e}\n" for name, value in found(current).items())
    result = trim.figures(model_bench.values(log, "trim"))
    assert result["best_code"] == 0
    assert result["residual_pct"] == pytest.approx((2.5505e-3 / 2.55e-3 - 1) * 100)
    assert result["drift_pct"] == pytest.approx((2.5492 / 2.5505 - 1) * 100)
    assert result["supply_added_ua"] == pytest.approx(4.82)


def test_deck_holding_another_code_fails():
    current = ramp()
    with pytest.raises(MeasureError, match="held"):
        trim.figures(found(current, best=trim.CODES.index(3)))
    with pytest.raises(MeasureError, match="held"):
        trim.figures(found(current, best=64))


def test_missing_or_garbled_values_fail():
    values = found(ramp())
    del values["ramp_40"]
    with pytest.raises(MeasureError, match="ramp_40"):
        trim.figures(values)
    values = found(ramp())
    values["ramp_7"] = -1.0
    with pytest.raises(MeasureError):
        trim.figures(values)
    with pytest.raises(MeasureError):
        model_bench.values("ramp_0 = 2.5e-3\nramp_1 = 2.5e-3q\n", "trim")


def test_guesses_leave_out_the_trim_nets():
    table = ("enh = 3.3\nxbias.gr = 0.9066\nxbias.ton3 = 3.3\nxbias.tl0 = 0.9\ntrim5_held = 1.2\n"
             "vdd#branch = -1e-10\nn.xbias.xm5.nsg13_hv_nmos#bi = 1e-12\nxdac.x0.la = 0.0\n")
    assert trim.guesses(table) == ".nodeset v(enh)=3.3\n.nodeset v(xbias.gr)=0.9066\n.nodeset v(xdac.x0.la)=0\n"


def test_guesses_of_a_garbled_or_empty_table_fail():
    with pytest.raises(MeasureError):
        trim.guesses("xbias.gr = 0.9x\n")
    with pytest.raises(MeasureError):
        trim.guesses("vdd#branch = 1e-10\n")


def test_missing_nodes_file_fails(tmp_path, capsys):
    assert trim.main(["--nodeset", str(tmp_path / "none.txt")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_deck_steps_every_code_and_holds_the_best():
    text = trim.deck(".nodeset v(enh)=3.3\n")
    assert text.count("vtrim") == 12
    assert f"tran 20n {trim.ends()[-1]:.3f}u" in text
    assert ".nodeset v(enh)=3.3" in text
    assert text.index("best_index") < text.index("alter vheld0") < text.index("point_current")
    assert "temp=-20" in text and "temp=85" in text


def test_nearest_takes_the_lower_code_on_a_tie():
    current = np.arange(64, dtype=float)
    assert trim.nearest(current, 40.5) == trim.CODES[40]
    assert trim.nearest(current[::-1], 40.5) == trim.CODES[22]
