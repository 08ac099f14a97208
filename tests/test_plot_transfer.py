from pathlib import Path

import numpy as np
import pytest
from matplotlib.image import imread

from sentrode import plot_transfer

CASES = Path(__file__).parent / "cases"
LSB = 10e-6


def write(path, codes, step=0.5):
    currents = 3e-6 + LSB * codes
    currents[codes >= 128] += step * LSB
    np.savetxt(path, np.column_stack([codes, currents]))
    return path


def test_half_lsb_step_at_midscale(tmp_path, capsys):
    # the same step as the linearity measure's own case: INL 0.248 LSB, DNL 0.496 LSB
    output = tmp_path / "transfer.png"
    assert plot_transfer.main([str(write(tmp_path / "linearity.txt", np.arange(256))), str(output)]) == 0
    assert "largest |INL| 0.2478 LSB, largest |DNL| 0.4956 LSB" in capsys.readouterr().out
    assert imread(output).shape[:2] == (600, 900)
    assert output.stat().st_size < 150e3


def test_falling_step_shows_as_negative_dnl(tmp_path):
    currents = 3e-6 + LSB * np.arange(256.0)
    currents[128:] -= 0.7 * LSB
    output = tmp_path / "transfer.png"
    inl, dnl = plot_transfer.plot(currents, "falling step", output)
    assert dnl[127] == pytest.approx(-0.7, abs=0.01)
    assert np.argmax(np.abs(dnl)) == 127


def test_half_range_fails(tmp_path, capsys):
    output = tmp_path / "transfer.png"
    assert plot_transfer.main([str(write(tmp_path / "linearity.txt", np.arange(128))), str(output)]) == 1
    assert not output.exists()


@pytest.mark.parametrize("name", ["linearity_garbled.txt", "linearity_short.txt", "no_such_file.txt"])
def test_bad_tables_fail(tmp_path, name, capsys):
    output = tmp_path / "transfer.png"
    assert plot_transfer.main([str(CASES / name), str(output)]) == 1
    assert not output.exists()
    assert capsys.readouterr().out == ""
