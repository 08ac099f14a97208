import math

import numpy as np
import pytest

from sentrode import startup
from sentrode.table import MeasureError

TIME = np.arange(0, 80e-6, 10e-9)


def run(tmp_path, capsys, case, table, *options):
    path = tmp_path / f"{case}.txt"
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")
    code = startup.main([case, str(path), *options])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}


def ready_case(tau, leak=0.0):
    """EN at 10 us, a cathodic phase from 19 to 59 us with the current rising at time constant tau."""
    enable = np.where(TIME >= 10e-6, 1.2, 0.0)
    cath = np.where((TIME >= 19e-6) & (TIME < 59e-6), 1.2, 0.0)
    current = np.where(cath > 0, -1e-3 * (1 - np.exp(-np.clip(TIME - 19e-6, 0, None) / tau)), 0.0)
    current = np.where(TIME < 10e-6, leak, current)
    return {"time": TIME, "current": current, "en": enable, "cath": cath}


@pytest.mark.parametrize("tau", [0.2e-6, 0.5e-6])
def test_ready_time(tmp_path, capsys, tau):
    code, figures = run(tmp_path, capsys, "ready", ready_case(tau))
    assert code == 0
    assert figures["ready_us"] == pytest.approx(9 + tau * 1e6 * math.log(100), abs=0.02)


def test_charge_before_enable(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, "ready", ready_case(0.2e-6, leak=-2e-6))
    assert figures["powerup_charge_pc"] == pytest.approx(-20.0, rel=0.01)


def test_ready_counts_from_the_last_enable(tmp_path, capsys):
    table = ready_case(0.2e-6)
    table["en"] = np.where((TIME >= 2e-6) & (TIME < 5e-6), 1.2, table["en"])
    code, figures = run(tmp_path, capsys, "ready", table)
    assert figures["ready_us"] == pytest.approx(9 + 0.2 * math.log(100), abs=0.02)


def test_ready_without_enable_fails():
    table = ready_case(0.2e-6)
    with pytest.raises(MeasureError):
        startup.ready_time(TIME, table["current"], np.zeros_like(TIME), table["cath"])


def loss_case(stop_after):
    """VDD falls from 29.8 to 30 us and is away until 45 us; the sink keeps its 1 mA cathodic current for stop_after past
    half VDD at 29.9 us, then the shorts return 20 uA; VDDH draws 5 mA as VDD starts to fall."""
    vdd = np.interp(TIME, [0, 29.8e-6, 30e-6, 45e-6, 45.2e-6], [1.2, 1.2, 0.0, 0.0, 1.2])
    sinking = (TIME >= 20e-6) & (TIME < 29.9e-6 + stop_after)
    current = np.where(sinking, -1e-3, np.where((TIME >= 29.9e-6) & (TIME < 45e-6), 20e-6, 0.0))
    supply = np.where((TIME >= 30e-6) & (TIME < 45e-6), 4e-6, 150e-6)
    supply = np.where((TIME >= 30e-6) & (TIME < 30.5e-6), 3e-3, supply)
    supply = np.where((TIME >= 29.84e-6) & (TIME < 29.89e-6), 5e-3, supply)
    return {"time": TIME, "current": current, "vdd": vdd, "supply": supply}


def test_supply_without_vdd(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, "loss", loss_case(1e-6))
    assert code == 0
    assert figures["vddh_without_vdd_ua"] == pytest.approx(4.0, rel=0.01)
    assert figures["peak_vddh_without_vdd_ma"] == pytest.approx(5.0, rel=0.01)


@pytest.mark.parametrize("stop_after, expected", [(0.0, 0.0), (1e-6, 1000), (3e-6, 3000)])
def test_charge_without_vdd(tmp_path, capsys, stop_after, expected):
    code, figures = run(tmp_path, capsys, "loss", loss_case(stop_after))
    assert figures["charge_without_vdd_pc"] == pytest.approx(expected, rel=0.02, abs=1.0)


def test_loss_without_return_fails(tmp_path, capsys):
    table = loss_case(1e-6)
    table["vdd"] = np.interp(TIME, [0, 29.8e-6, 30e-6], [1.2, 1.2, 0.0])
    code, figures = run(tmp_path, capsys, "loss", table)
    assert code == 1 and not figures


def step_case():
    code7 = np.where((TIME >= 20e-6) & (TIME < 40e-6), 1.2, 0.0)
    rise = 0.5 + 0.9 * (1 - np.exp(-np.clip(TIME - 20e-6, 0, None) / 0.3e-6))
    fall = 0.5 + 0.9 * np.exp(-np.clip(TIME - 40e-6, 0, None) / 1e-6)
    vdac = np.where(TIME < 20e-6, 0.5, np.where(TIME < 40e-6, rise, fall))
    return {"time": TIME, "vdac": vdac, "code7": code7}


def test_code_step_settling(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, "step", step_case())
    assert code == 0
    assert figures["code_up_us"] == pytest.approx(0.3 * math.log(100), rel=0.03)
    assert figures["code_down_us"] == pytest.approx(1.0 * math.log(100), rel=0.03)


def test_missing_column_fails(tmp_path, capsys):
    table = step_case()
    del table["vdac"]
    code, figures = run(tmp_path, capsys, "step", table)
    assert code == 1 and not figures


def enable_case(delays):
    """EN falls at 30 us; each bridge gate reaches its safe rail after its own delay, the sink sinks 1 mA until the low side opens."""
    table = {"time": TIME, "en": np.where((TIME >= 5e-6) & (TIME < 30e-6), 1.2, 0.0), "vddh": np.full_like(TIME, 3.0)}
    for name, high in startup.SAFE_GATES:
        safe = TIME >= 30e-6 + delays.get(name, 0.0)
        phase = {"gate_high_act": 3.0, "gate_high_ret": 0.0, "gate_low_act": 3.0, "gate_low_ret": 0.0,
                 "gate_dump": 3.0, "gate_short_act": 0.0, "gate_short_ret": 0.0}[name]
        table[name] = np.where(safe, 3.0 if high else 0.0, phase)
    table["current"] = np.where((TIME >= 20e-6) & (table["gate_low_act"] > 1.5), -1e-3, 0.0)
    return table


@pytest.mark.parametrize("delays, expected", [
    ({"gate_low_act": 1.5e-6, "gate_short_act": 0.4e-6}, 1.5),
    ({"gate_low_act": 0.4e-6, "gate_short_act": 1.5e-6}, 1.5),
    ({"gate_high_ret": 0.7e-6}, 0.7),
])
def test_safe_delay_is_the_slowest_gate(tmp_path, capsys, delays, expected):
    code, figures = run(tmp_path, capsys, "enable", enable_case(delays))
    assert code == 0
    assert figures["safe_delay_us"] == pytest.approx(expected, abs=0.02)
    assert figures["charge_after_enable_pc"] == pytest.approx(1e3 * delays.get("gate_low_act", 0.0) * 1e6, abs=20)


def test_bridge_never_safe_fails(tmp_path, capsys):
    table = enable_case({})
    table["gate_dump"] = np.zeros_like(TIME)
    code, figures = run(tmp_path, capsys, "enable", table)
    assert code == 1 and not figures


def test_enable_missing_gate_fails(tmp_path, capsys):
    table = enable_case({})
    del table["gate_short_ret"]
    code, figures = run(tmp_path, capsys, "enable", table)
    assert code == 1 and not figures


LONG = np.arange(0, 160e-6, 10e-9)


def two_starts(first_tau, second_tau):
    """EN rises at 10 us before a cathodic phase from 19 to 59 us, falls at 62 us and rises again at 90 us
    before a second phase from 99 to 139 us; each phase's current rises at its own time constant."""
    enable = np.where(((LONG >= 10e-6) & (LONG < 62e-6)) | (LONG >= 90e-6), 1.2, 0.0)
    cath = np.where(((LONG >= 19e-6) & (LONG < 59e-6)) | ((LONG >= 99e-6) & (LONG < 139e-6)), 1.2, 0.0)
    current = np.zeros_like(LONG)
    for start, tau in ((19e-6, first_tau), (99e-6, second_tau)):
        phase = (LONG >= start) & (LONG < start + 40e-6)
        current[phase] = -1e-3 * (1 - np.exp(-(LONG[phase] - start) / tau))
    return {"time": LONG, "current": current, "en": enable, "cath": cath}


@pytest.mark.parametrize("first_tau, second_tau", [(0.2e-6, 0.5e-6), (0.5e-6, 0.2e-6)])
def test_each_window_has_its_own_ready_time(tmp_path, capsys, first_tau, second_tau):
    table = two_starts(first_tau, second_tau)
    code, first = run(tmp_path, capsys, "ready", table, "--window", "0", "75")
    assert code == 0
    assert first["ready_us"] == pytest.approx(9 + first_tau * 1e6 * math.log(100), abs=0.02)
    code, second = run(tmp_path, capsys, "ready", table, "--window", "75", "160", "--prefix", "reverse_")
    assert code == 0
    assert set(second) == {"reverse_ready_us", "reverse_powerup_charge_pc"}
    assert second["reverse_ready_us"] == pytest.approx(9 + second_tau * 1e6 * math.log(100), abs=0.02)


@pytest.mark.parametrize("window", [["0", "abc"], ["75", "170"], ["80", "75"]])
def test_garbled_or_outside_window_fails(tmp_path, capsys, window):
    code, figures = run(tmp_path, capsys, "ready", two_starts(0.2e-6, 0.5e-6), "--window", *window)
    assert code == 1 and not figures


def test_garbled_prefix_fails(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, "ready", two_starts(0.2e-6, 0.5e-6), "--window", "0", "75", "--prefix", "Reverse ready")
    assert code == 1 and not figures


def test_window_between_events_fails(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, "ready", two_starts(0.2e-6, 0.5e-6), "--window", "62", "95")
    assert code == 1 and not figures


def loss_then_cycle(first, second):
    """VDD lost from 30 to 45 us with the given VDDH current, then VDD and VDDH both cycled from 100 to 130 us
    with VDDH drawing the other current while VDD is away."""
    vdd = np.interp(LONG, [0, 29.8e-6, 30e-6, 45e-6, 45.2e-6, 100e-6, 100.2e-6, 130e-6, 130.2e-6],
                    [1.2, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2])
    supply = np.full_like(LONG, 150e-6)
    supply = np.where((LONG >= 30e-6) & (LONG < 45e-6), first, supply)
    supply = np.where((LONG >= 100e-6) & (LONG < 130e-6), second, supply)
    current = np.where((LONG >= 20e-6) & (LONG < 29.9e-6), -1e-3, 0.0)
    return {"time": LONG, "current": current, "vdd": vdd, "supply": supply}


@pytest.mark.parametrize("first, second", [(4e-6, 40e-6), (40e-6, 4e-6)])
def test_loss_is_taken_in_its_window(tmp_path, capsys, first, second):
    code, figures = run(tmp_path, capsys, "loss", loss_then_cycle(first, second), "--window", "10", "60")
    assert code == 0
    assert figures["vddh_without_vdd_ua"] == pytest.approx(first * 1e6, rel=0.01)
    code, figures = run(tmp_path, capsys, "loss", loss_then_cycle(first, second), "--window", "60", "160")
    assert figures["vddh_without_vdd_ua"] == pytest.approx(second * 1e6, rel=0.01)


def enable_then_cycle(delays):
    """The enable case, then EN back at 50 us and low again at 70 us, when VDDH falls to zero."""
    table = enable_case(delays)
    time = LONG
    extended = {name: np.interp(time, TIME, values) for name, values in table.items() if name != "time"}
    extended["time"] = time
    extended["en"] = np.where(((time >= 5e-6) & (time < 30e-6)) | ((time >= 50e-6) & (time < 70e-6)), 1.2, 0.0)
    extended["vddh"] = np.interp(time, [0, 72e-6, 74e-6], [3.0, 3.0, 0.0])
    return extended


def test_enable_drop_is_taken_in_its_window(tmp_path, capsys):
    table = enable_then_cycle({"gate_low_act": 0.4e-6})
    code, figures = run(tmp_path, capsys, "enable", table, "--window", "20", "45")
    assert code == 0
    assert figures["safe_delay_us"] == pytest.approx(0.4, abs=0.02)
    # over the whole run the supply falls after the second EN edge, which the window keeps out
    code, figures = run(tmp_path, capsys, "enable", table, "--window", "45", "160")
    assert code == 1 and not figures


def test_enable_low_at_the_window_start_fails(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, "enable", enable_case({}), "--window", "31", "79")
    assert code == 1 and not figures


def test_code_step_in_its_window(tmp_path, capsys):
    # a second step up at 60 us with a slower node lies outside the window
    table = step_case()
    table["code7"] = np.where(TIME >= 60e-6, 1.2, table["code7"])
    table["vdac"] = np.where(TIME >= 60e-6, 0.5 + 0.9 * (1 - np.exp(-(TIME - 60e-6) / 1e-6)), table["vdac"])
    code, figures = run(tmp_path, capsys, "step", table, "--window", "0", "59")
    assert code == 0
    assert figures["code_up_us"] == pytest.approx(0.3 * math.log(100), rel=0.03)
    assert figures["code_down_us"] == pytest.approx(1.0 * math.log(100), rel=0.03)
