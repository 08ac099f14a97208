import math
from pathlib import Path

import numpy as np
import pytest
from matplotlib.image import imread

from sentrode import plot_loop
from sentrode.table import MeasureError

CASES = Path(__file__).parent / "cases"


def integrator(unity=1e6, second=None, points=400):
    """Loop gain unity/(jf), with a second pole at second, from 10 Hz to 100 MHz."""
    frequency = np.logspace(1, 8, 7 * points + 1)
    gain = unity / (1j * frequency)
    if second:
        gain = gain / (1 + 1j * frequency / second)
    return frequency, np.abs(gain), np.degrees(np.unwrap(np.angle(gain)))


def write(path, frequency, magnitude, phase):
    np.savetxt(path, np.column_stack([frequency, magnitude, phase]), header="frequency tmag tphase", comments="")
    return path


def test_integrator_crosses_at_its_unity_frequency_with_90_degrees():
    unity, margin = plot_loop.crossover(*integrator())
    assert unity == pytest.approx(1e6, rel=1e-4)
    assert margin == pytest.approx(90, abs=0.01)


def test_second_pole_at_the_unity_frequency():
    # by hand: x^2 (1 + x^2) = 1 gives x = 0.786, and the margin is 90 - atan(x) = 51.8 deg
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    unity, margin = plot_loop.crossover(*integrator(second=1e6))
    assert unity == pytest.approx(ratio * 1e6, rel=1e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.05)


def test_first_fall_is_taken_after_a_rise():
    frequency, magnitude, phase = integrator()
    magnitude = magnitude.copy()
    magnitude[frequency < 100] = 0.5
    unity, _ = plot_loop.crossover(frequency, magnitude, phase)
    assert unity == pytest.approx(1e6, rel=1e-4)


def test_gain_that_never_reaches_one_fails():
    frequency, magnitude, phase = integrator(unity=1)
    with pytest.raises(MeasureError):
        plot_loop.crossover(frequency, magnitude, phase)


def test_plot_from_tables(tmp_path, capsys):
    code1 = write(tmp_path / "loop_code1.txt", *integrator(unity=2e6))
    code255 = write(tmp_path / "loop_code255.txt", *integrator(second=1e6))
    output = tmp_path / "loop.png"
    assert plot_loop.main([str(code1), str(code255), str(output)]) == 0
    printed = capsys.readouterr().out
    assert "code 1: unity gain at 2 MHz, phase margin 90.00 deg" in printed
    assert "code 255: unity gain at 0.7862 MHz, phase margin 51.83 deg" in printed
    assert imread(output).shape[:2] == (600, 900)
    assert output.stat().st_size < 150e3


@pytest.mark.parametrize("name", ["loop_garbled.txt", "no_such_file.txt", "linearity_short.txt"])
def test_bad_tables_fail(tmp_path, name, capsys):
    good = write(tmp_path / "loop_code255.txt", *integrator())
    output = tmp_path / "loop.png"
    assert plot_loop.main([str(CASES / name), str(good), str(output)]) == 1
    assert not output.exists()
    assert capsys.readouterr().out == ""
