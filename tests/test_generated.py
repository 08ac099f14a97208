import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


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
    assert text.count("\nop\n") == 8
    assert 'echo "point_255 = $&point"' in text
