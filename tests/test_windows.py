import numpy as np
import pytest

from sentrode import windows
from sentrode.table import MeasureError


def test_windows_in_seconds():
    found = windows.parse([["powerup", "0", "112"], ["pulse", "145", "245.5"]])
    assert found == [("powerup", 0.0, pytest.approx(112e-6)), ("pulse", pytest.approx(145e-6), pytest.approx(245.5e-6))]


def test_windows_may_touch_in_either_order():
    assert len(windows.parse([["late", "10", "20"], ["early", "0", "10"]])) == 2


@pytest.mark.parametrize("specs", [
    [["early", "0", "12"], ["late", "10", "20"]],
    [["late", "10", "20"], ["early", "0", "12"]],
    [["outer", "0", "30"], ["inner", "10", "20"]],
])
def test_overlapping_windows_fail(specs):
    with pytest.raises(MeasureError, match="overlap"):
        windows.parse(specs)


@pytest.mark.parametrize("spec", [
    ["backward", "20", "10"],
    ["empty", "10", "10"],
    ["garbled", "1O", "20"],
    ["endless", "0", "inf"],
    ["Bad-Name", "0", "10"],
    ["short", "10"],
])
def test_garbled_window_fails(spec):
    with pytest.raises(MeasureError):
        windows.parse([spec])


def test_repeated_name_fails():
    with pytest.raises(MeasureError, match="name"):
        windows.parse([["pulse", "0", "10"], ["pulse", "20", "30"]])


def test_cut_keeps_both_ends():
    time = np.arange(0, 11) * 1e-6
    vectors = windows.cut({"time": time, "v(a)": 2 * time}, 3e-6, 5e-6)
    assert list(vectors["time"]) == pytest.approx([3e-6, 4e-6, 5e-6])
    assert list(vectors["v(a)"]) == pytest.approx([6e-6, 8e-6, 10e-6])


@pytest.mark.parametrize("start, stop", [(-1e-6, 5e-6), (5e-6, 10.5e-6), (3.2e-6, 3.8e-6)])
def test_cut_outside_the_run_fails(start, stop):
    time = np.arange(0, 11) * 1e-6
    with pytest.raises(MeasureError):
        windows.cut({"time": time, "v(a)": time}, start, stop)


def test_cut_without_time_fails():
    with pytest.raises(MeasureError, match="time"):
        windows.cut({"v(a)": np.zeros(5)}, 0.0, 1e-6)
