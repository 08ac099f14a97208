import math

import numpy as np
import pytest

from sentrode import startup
from sentrode.table import MeasureError


def segment(time, start, tau, level=1e-3):
    """EN at start, a cathodic phase 9 us later, the current rising there with time constant tau."""
    enable = np.where(time >= start, 1.2, 0.0)
    begin, end = start + 9e-6, start + 49e-6
    cath = np.where((time >= begin) & (time < end), 1.2, 0.0)
    current = np.where(cath > 0, -level * (1 - np.exp(-np.clip(time - begin, 0, None) / tau)), 0.0)
    return enable, cath, current


def whole(tau_first, tau_second):
    time = np.arange(0, 400e-6, 10e-9)
    first = segment(time, 10e-6, tau_first)
    second = segment(time, 135e-6, tau_second)
    enable = np.where(time < 112e-6, first[0], second[0])
    cath = np.where(time < 112e-6, first[1], second[1])
    current = np.where(time < 112e-6, first[2], second[2])
    vdd = np.where((time >= 260e-6) & (time < 280e-6), 0.0, 1.2)
    # current held 5 us after VDD is lost, then cut
    current = np.where((time >= 250e-6) & (time < 265e-6), -1e-3, np.where((time >= 265e-6) & (time < 282e-6), 0.0, current))
    supply = np.where((time >= 260e-6) & (time < 280e-6), 4e-6, 150e-6)
    code7 = np.where((time >= 350e-6) & (time < 370e-6), 1.2, 0.0)
    vdac = np.where(time < 350e-6, 0.5, np.where(time < 370e-6, 0.5 + 0.9 * (1 - np.exp(-np.clip(time - 350e-6, 0, None) / 0.3e-6)),
                                                   0.5 + 0.9 * np.exp(-np.clip(time - 370e-6, 0, None) / 1e-6)))
    return {"time": time, "current": current, "en": enable, "cath": cath, "vdd": vdd, "vdac": vdac, "code7": code7, "supply": supply}


def run(tmp_path, capsys, table):
    path = tmp_path / "startup.txt"
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")
    code = startup.main([str(path), "--ramp", "0:112", "112:238", "--loss", "250:279", "--step", "338:400"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}


@pytest.mark.parametrize("first, second", [(0.2e-6, 0.5e-6), (0.5e-6, 0.2e-6)])
def test_ready_is_the_slower_supply_order(tmp_path, capsys, first, second):
    code, figures = run(tmp_path, capsys, whole(first, second))
    assert code == 0
    assert figures["ready_us"] == pytest.approx(9 + 0.5 * math.log(100), abs=0.02)


def test_supply_without_vdd(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, whole(0.2e-6, 0.2e-6))
    assert figures["vddh_without_vdd_ua"] == pytest.approx(4.0, rel=0.01)


def test_code_step_settling(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, whole(0.2e-6, 0.2e-6))
    assert figures["code_up_us"] == pytest.approx(0.3 * math.log(100), rel=0.03)
    assert figures["code_down_us"] == pytest.approx(1.0 * math.log(100), rel=0.03)


def test_missing_column_fails(tmp_path, capsys):
    table = whole(0.2e-6, 0.2e-6)
    del table["vdac"]
    code, figures = run(tmp_path, capsys, table)
    assert code == 1 and not figures


def test_no_enable_fails():
    time = np.linspace(0, 100e-6, 1000)
    with pytest.raises(MeasureError):
        startup.ready_time(time, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time))
