import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from guitank import trim  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_nominal_current_keeps_the_known_code():
    assert trim.trim_code(100.0) == 8


def test_high_current_steps_down():
    assert trim.trim_code(104.0) == 7
    assert trim.trim_code(96.0) == 9


def test_step_is_one_in_twenty_four():
    assert trim.step_fraction() == pytest.approx(1 / 24)
    assert trim.current_at(9, 100.0) - trim.current_at(8, 100.0) == pytest.approx(100 / 24)


def test_law_is_linear_in_the_code():
    currents = [trim.current_at(code, 90.0) for code in range(16)]
    assert np.allclose(np.diff(currents), 90.0 / 24)
    assert currents[8] == pytest.approx(90.0)


def test_computed_code_lands_within_half_a_step():
    for measured in np.linspace(82.0, 135.0, 60):
        code = trim.trim_code(measured)
        trimmed = trim.current_at(code, measured)
        assert abs(trimmed - 100.0) <= measured / 24 / 2 + 1e-9


def test_known_answers():
    assert trim.trim_code(120.0) == 4
    assert trim.trim_code(88.0) == 11
    assert trim.ideal_code(100.0 * 24 / 20) == pytest.approx(4.0)


def test_clamped_at_both_ends():
    assert trim.trim_code(200.0) == 0
    assert trim.trim_code(50.0) == 15
    assert trim.trim_code(24 / 31 * 100.0 * 0.9) == 15


@pytest.mark.parametrize("bad", [None, "100", float("nan"), float("inf"), 0.0, -100.0, True, [100.0]])
def test_bad_current_raises(bad):
    with pytest.raises(trim.TrimError):
        trim.trim_code(bad)


def test_trim_bits():
    assert trim.trim_bits(8) == [0, 0, 0, 1]
    assert trim.trim_bits(5) == [1, 0, 1, 0]
    with pytest.raises(trim.TrimError):
        trim.trim_bits(16)
    with pytest.raises(trim.TrimError):
        trim.trim_bits(7.0)


def test_reads_simulator_output():
    text = (CASES / "measure_ok.log").read_text()
    assert trim.read_value(text, "itest_ua") == pytest.approx(99.35743)
    assert trim.read_value(text, "temp_c") == 27.0


@pytest.mark.parametrize("case", ["measure_missing.log", "measure_garbled.log", "measure_nan.log"])
def test_bad_simulator_output_raises(case):
    text = (CASES / case).read_text()
    with pytest.raises(trim.TrimError):
        trim.read_value(text, "itest_ua")


def test_repeated_value_raises():
    with pytest.raises(trim.TrimError):
        trim.read_value("itest_ua = 1\nitest_ua = 2\n", "itest_ua")


def test_numpy_values_are_accepted():
    assert trim.trim_code(np.float64(100.0)) == 8
    assert not math.isnan(trim.ideal_code(np.float32(96.0)))
