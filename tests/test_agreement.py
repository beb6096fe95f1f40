import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("agreement", ROOT / "benches" / "agreement.py")
agreement = importlib.util.module_from_spec(spec)
spec.loader.exec_module(agreement)

HEADER = "cycle y2_v y1_v bs\n"


def test_reads_counted_decisions(tmp_path):
    path = tmp_path / "cycles.txt"
    path.write_text(HEADER + "0 0.1 -0.2 1\n1 -0.05 0.1 0\n2 0.02 0.3 1\n")
    rows = agreement.read_cycles(path, cycles=3)
    assert rows == [(0.1, -0.2, 1), (-0.05, 0.1, 0), (0.02, 0.3, 1)]
    assert sum(2 * bit - 1 for _, _, bit in rows) / 3 == pytest.approx(1 / 3)


@pytest.mark.parametrize("text", ["", HEADER, HEADER + "0 0.1 -0.2 1\n",
                                  HEADER + "0 0.1 -0.2 1\n1 0.1 -0.2 2\n",
                                  HEADER + "0 0.1 -0.2 1\n1 0.1 x 0\n",
                                  "cycle y1_v y2_v bs\n0 0.1 -0.2 1\n1 0.1 -0.2 0\n"])
def test_garbled_or_short_cycles_fail(tmp_path, text):
    path = tmp_path / "cycles.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        agreement.read_cycles(path, cycles=2)


def test_missing_cycles_fail(tmp_path):
    with pytest.raises(OSError):
        agreement.read_cycles(tmp_path / "cycles.txt")
