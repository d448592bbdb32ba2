import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_table_is_current(tmp_path):
    fresh = tmp_path / "g711_table.svh"
    subprocess.run([sys.executable, str(ROOT / "tb" / "g711_table.py"), str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "tb" / "g711_table.svh").read_text()


def test_table_edges():
    text = (ROOT / "tb" / "g711_table.svh").read_text()
    # 0xFE is positive magnitude 1, from level 1 to level 3, 0.8 mV either side
    assert "lower_edge[254] = 1; lower_allowance[254] = 10.8786666667; upper_edge[254] = 3;" in text
    # 0x00 is the largest negative magnitude, open below
    assert "lower_edge[0] = -1.0e+30; lower_allowance[0] = 1.0e+30; upper_edge[0] = -7903; upper_allowance[0] = 128;" in text
