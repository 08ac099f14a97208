import math

import numpy as np
import pytest

from sentrode import startup
from sentrode.table import MeasureError

TIME = np.arange(0, 80e-6, 10e-9)


def run(tmp_path, capsys, case, table):
    path = tmp_path / f"{case}.txt"
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")
    code = startup.main([case, str(path)])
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
