import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = (ROOT / "rtl" / "zh_sinc3.sv").read_text()


def run_bench(tmp_path, top, rtl_text, with_model=True):
    rtl = tmp_path / "zh_sinc3.sv"
    rtl.write_text(rtl_text)
    sources = [str(ROOT / "tb" / f"{top}.sv"), str(rtl)]
    if with_model:
        sources.insert(1, str(ROOT / "model" / "zh_modulator_model.sv"))
    result = subprocess.run(
        ["bash", str(ROOT / "benches" / "rtl_bench.sh"), top, *sources],
        cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")},
        capture_output=True, text=True)
    return result.returncode, dict(
        (name, int(value)) for name, value in re.findall(r"^(\w+) = (-?\d+)$", result.stdout, re.M))


def broken(old, new):
    assert old in RTL
    return RTL.replace(old, new)


def test_clean_decimator(tmp_path):
    status, figures = run_bench(tmp_path, "zh_sinc3_tb", RTL)
    assert status == 0
    assert figures["failures"] == 0
    assert figures["compared"] >= 64


@pytest.mark.parametrize("old, new", [
    ("bs ? 23'sd1 : -23'sd1", "bs ? -23'sd1 : 23'sd1"),
    ("data <= comb3[21:0];", "data <= comb3[22:1];"),
    ("{1'b0, {21{1'b1}}}", "comb3[21:0]"),
])
def test_wrong_decimator_fails(tmp_path, old, new):
    status, figures = run_bench(tmp_path, "zh_sinc3_tb", broken(old, new))
    assert status == 0
    assert figures["failures"] > 0


def test_missing_words_fail(tmp_path):
    status, figures = run_bench(tmp_path, "zh_sinc3_tb", broken("valid <= 1'b1;", ""))
    assert status == 0
    assert figures["failures"] > 0


def test_clean_reset(tmp_path):
    status, figures = run_bench(tmp_path, "zh_sinc3_reset_tb", RTL, with_model=False)
    assert status == 0
    assert figures == {"unknown_outputs": 0, "checked_cycles": 640}


def test_missing_reset_is_seen(tmp_path):
    status, figures = run_bench(tmp_path, "zh_sinc3_reset_tb", broken("data <= '0;", ""),
                                with_model=False)
    assert status == 0
    assert figures["unknown_outputs"] > 0


def test_broken_source_exits_nonzero(tmp_path):
    status, figures = run_bench(tmp_path, "zh_sinc3_reset_tb", RTL.replace("endmodule", ""),
                                with_model=False)
    assert status != 0
    assert figures == {}
