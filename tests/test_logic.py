import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "tb/logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

GOOD = """tables: tt, ss_cold, ff_hot; target 976 counts
case presc_held_low pass: error 1, code 16, 280 cycles
case search_tt fail: code 3 at 2615.3 MHz for 2440.0 MHz, best 4.7 MHz off, 1337 cycles
unknown_outputs = 2
failures = 1
tb/logic/search_tb.sv:285: $finish called at 320250000 (1ps)
"""


def test_good_log():
    assert logic.parse(GOOD) == {"failures": 1, "unknown_outputs": 2}


def test_log_without_summary():
    cut = GOOD.split("unknown_outputs")[0]
    with pytest.raises(logic.BenchError):
        logic.parse(cut)


def test_garbled_count():
    with pytest.raises(logic.BenchError):
        logic.parse(GOOD.replace("failures = 1", "failures = 1x"))
    with pytest.raises(logic.BenchError):
        logic.parse(GOOD.replace("unknown_outputs = 2", "unknown_outputs = "))


def test_summary_disagreeing_with_cases():
    with pytest.raises(logic.BenchError):
        logic.parse(GOOD.replace("failures = 1", "failures = 0"))


def test_bench_passes_on_the_rtl(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "tb/logic.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
