from pathlib import Path

import numpy as np
import pytest
from matplotlib.image import imread

from sentrode import plot_output
from sentrode.table import MeasureError

CASES = Path(__file__).parent / "cases"
DECK = """sink output characteristic at code 255
vsink sink 0 1.5
.control
set num_threads=1
save v(sink) i(vsink)
dc vsink 0.3 2.6 0.01
let isink = -i(vsink)
meas dc i_nominal find isink at=1.5
.endc
.end
"""


def sweep(path, start=0.0, stop=3.0, full_scale=2.55e-3, slope=1e-6):
    voltage = np.linspace(start, stop, round((stop - start) / 0.01) + 1)
    current = full_scale + slope * (voltage - 1.5)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([voltage, current]), header="v-sweep isink", comments="")
    return path


def test_wide_deck_sweeps_0_to_3_volts_and_writes_the_sweep():
    wide = plot_output.widen(DECK).splitlines()
    assert "dc vsink 0 3 0.01" in wide
    assert "dc vsink 0.3 2.6 0.01" not in wide
    written = wide.index("wrdata output.txt isink")
    assert wide[written - 3] == "let isink = -i(vsink)"
    assert wide[written + 1] == "meas dc i_nominal find isink at=1.5"
    assert len(wide) == len(DECK.splitlines()) + 3


@pytest.mark.parametrize("deck", [DECK.replace("0.3 2.6", "0.3 2.5"), DECK.replace("let isink", "let current"),
                                  DECK + "dc vsink 0.3 2.6 0.01\n"])
def test_deck_without_one_known_sweep_fails(deck):
    with pytest.raises(MeasureError):
        plot_output.widen(deck)


def test_deck_command(tmp_path):
    run = tmp_path / "run.sp"
    run.write_text(DECK)
    assert plot_output.main(["deck", str(run), str(tmp_path / "wide.sp")]) == 0
    assert "wrdata output.txt isink" in (tmp_path / "wide.sp").read_text()
    assert plot_output.main(["deck", str(tmp_path / "none.sp"), str(tmp_path / "other.sp")]) == 1


def test_plot_of_three_corners(tmp_path, capsys):
    for corner, full_scale in zip(plot_output.CORNERS, (2.55e-3, 2.50e-3, 2.60e-3)):
        sweep(tmp_path / corner / "output.txt", full_scale=full_scale, slope=10e-6)
    output = tmp_path / "output.png"
    assert plot_output.main(["plot", str(tmp_path), str(output)]) == 0
    printed = capsys.readouterr().out
    assert "ss_m20C_3v0: 2.5000 mA at 1.5 V, 2.4885 mA at 0.35 V" in printed
    assert "ff_85C_3v6: 2.6000 mA at 1.5 V, 2.5885 mA at 0.35 V" in printed
    assert imread(output).shape[:2] == (600, 900)
    assert output.stat().st_size < 150e3


def test_missing_corner_fails(tmp_path, capsys):
    for corner in list(plot_output.CORNERS)[:2]:
        sweep(tmp_path / corner / "output.txt")
    output = tmp_path / "output.png"
    assert plot_output.main(["plot", str(tmp_path), str(output)]) == 1
    assert not output.exists()


def test_narrow_or_falling_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        plot_output.load(sweep(tmp_path / "narrow.txt", start=0.4))
    falling = sweep(tmp_path / "falling.txt")
    rows = falling.read_text().splitlines()
    falling.write_text("\n".join(rows[:1] + rows[:0:-1]) + "\n")
    with pytest.raises(MeasureError):
        plot_output.load(falling)


def test_garbled_sweep_fails():
    with pytest.raises(MeasureError):
        plot_output.load(CASES / "output_garbled.txt")
