import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("linearity_gen", ROOT / "benches/linearity_gen.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)


def test_linearity_deck_matches_its_generator(tmp_path):
    fresh = tmp_path / "linearity.sp"
    subprocess.run([sys.executable, str(ROOT / "benches/linearity_gen.py"), str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "benches/linearity.sp").read_text()


def test_points_deck_sets_each_code(tmp_path):
    deck = tmp_path / "points.sp"
    subprocess.run([sys.executable, str(ROOT / "benches/linearity_gen.py"), "--points", str(deck)], check=True)
    text = deck.read_text()
    block = text[text.index("* code 100\n"):text.index("* code 127\n")]
    high = [bit for bit in range(8) if f"alter vc{bit} dc = $&vhigh" in block]
    assert high == [2, 5, 6]
    assert text.count("\nop\n") == len(generator.POINTS)
    assert 'echo "point_255 = $&point"' in text


def code_at(sources, time):
    return sum(int(round(np.interp(time, *zip(*points)))) << bit for bit, points in enumerate(sources))


def test_bits_spell_each_code_through_its_hold():
    times = generator.schedule()
    sources = [generator.pwl(bit, times) for bit in range(8)]
    for code in range(1, 256):
        start, end = times[code]
        assert code_at(sources, start + generator.EDGE + 1e-6) == code
        assert code_at(sources, end) == code
        if code > 1:
            assert code_at(sources, start - 1e-6) == code - 1


def test_code_one_holds_through_the_lead_in():
    times = generator.schedule()
    first_edge = min(t for bit in range(8) for t, _ in generator.pwl(bit, times) if t > 0)
    assert times[1] == (0.0, first_edge)
    assert first_edge > generator.LEAD + generator.HOLD


def test_deck_samples_each_code_at_the_end_of_its_hold():
    # the deck's own sample loop, evaluated here, must land on the ends of the holds and inside the transient
    text = (ROOT / "benches/linearity.sp").read_text()
    stop = float(re.search(r"^let stop = ([\d.]+)u$", text, re.M).group(1))
    hold, slow = map(float, re.search(r"let stop = stop \+ ([\d.]+)u \+ ([\d.]+)u/sqrt\(k\)", text).groups())
    tstop = float(re.search(r"^tran \S+ ([\d.]+)u ", text, re.M).group(1))
    lead = float(re.search(r"meas tran settled find isink at=([\d.]+)u", text).group(1))
    times = generator.schedule()
    assert lead == generator.LEAD
    assert lead < times[1][1]
    for code in range(1, 256):
        stop += hold + slow / math.sqrt(code)
        assert abs(stop - times[code][1]) < 1e-6
    assert tstop > stop
