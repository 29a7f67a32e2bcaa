import math

import numpy as np
import pytest

from guitank import tank

LP, LS, K, CP, Q = 2.0e-9, 1.6e-9, 0.75, 0.69e-12, 15
GRID = np.linspace(1e9, 10e9, 90001)


def secondary_for(frequency):
    low, high = 0.5e-12, 5e-12
    for _ in range(60):
        middle = (low + high) / 2
        if tank.resonances(LP, CP, LS, middle, K)[0] / (2 * math.pi) > frequency:
            low = middle
        else:
            high = middle
    return middle


# worked example of section 4.2.4

def test_plain_tank_worked_example():
    inductance, capacitance = tank.plain_tank(100, 20, 10e9)
    assert inductance == pytest.approx(79.6e-12, rel=2e-3)
    assert capacitance == pytest.approx(3.18e-12, rel=2e-3)


def test_coupled_tank_worked_example():
    inductance, capacitance = tank.coupled_tank(100, 20, 10e9, 0.75)
    assert inductance == pytest.approx(141e-12, rel=3e-3)
    assert capacitance == pytest.approx(1.79e-12, rel=3e-3)


def test_parallel_resistance_inverts_coupled_tank():
    inductance, _ = tank.coupled_tank(100, 20, 10e9, 0.75)
    assert tank.parallel_resistance(20, 2 * math.pi * 10e9, inductance, 0.75) == pytest.approx(100)


def test_parallel_resistance_scales_with_k_squared():
    full = tank.parallel_resistance(15, 1e10, 2e-9, 0.8)
    half = tank.parallel_resistance(15, 1e10, 2e-9, 0.4)
    assert full / half == pytest.approx(4.0)


# tank of the plan at tt

def test_effective_q_near_22():
    assert tank.effective_q(0.41, K, Q, Q) == pytest.approx(22.9, abs=0.1)


def test_effective_q_is_secondary_q_without_primary():
    assert tank.effective_q(1e-9, K, Q, 20) == pytest.approx(20, rel=1e-6)


def test_resonances_of_plan():
    low, high = tank.resonances(LP, CP, LS, 2.10e-12, K)
    assert low / (2 * math.pi) == pytest.approx(2.44e9, rel=2e-3)
    assert high / low == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("frequency, ratio, resistance", [
    (2.44e9, 3.0, 504),
    (2.71e9, 2.81, 711),
    (2.25e9, 3.18, 391),
])
def test_tank_table(frequency, ratio, resistance):
    secondary = secondary_for(frequency)
    low, high = tank.resonances(LP, CP, LS, secondary, K)
    assert high / low == pytest.approx(ratio, abs=0.015)
    z, _ = tank.impedance(GRID, LP, CP, LS, secondary, K, Q, 2.44e9)
    peak_frequency, magnitude, _ = tank.peaks(GRID, z)
    assert peak_frequency[0] == pytest.approx(frequency, rel=2e-3)
    assert magnitude[0] == pytest.approx(resistance, rel=0.01)


def test_secondary_in_phase_at_carrier_and_inverted_at_second_peak():
    z, ratio = tank.impedance(GRID, LP, CP, LS, 2.10e-12, K, Q, 2.44e9)
    _, _, index = tank.peaks(GRID, z)
    carrier, third = ratio[index[0]], ratio[index[1]]
    assert abs(carrier) == pytest.approx(1.02, abs=0.01)
    assert abs(np.angle(carrier)) < math.radians(10)
    assert abs(third) == pytest.approx(0.32, abs=0.01)
    assert abs(np.angle(third)) > math.radians(170)


@pytest.mark.parametrize("arguments", [
    (0, CP, LS, 2.1e-12, K),
    (LP, -CP, LS, 2.1e-12, K),
    (LP, CP, LS, float("nan"), K),
    (LP, CP, LS, 2.1e-12, 1.0),
    (LP, CP, LS, 2.1e-12, "0.75"),
])
def test_resonances_reject_bad_input(arguments):
    with pytest.raises(ValueError):
        tank.resonances(*arguments)
