import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_linearity_deck_matches_its_generator(tmp_path):
    fresh = tmp_path / "linearity.sp"
    subprocess.run([sys.executable, str(ROOT / "benches/linearity_gen.py"), str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "benches/linearity.sp").read_text()
