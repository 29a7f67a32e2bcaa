import math
from pathlib import Path

import numpy as np
import pytest

from guitank import measure

CASES = Path(__file__).parent / "cases"
CARRIER = 2.44e9
STEP = 2e-12


def sine(amplitude=0.5, frequency=CARRIER, phase=0.0, stop=150e-9):
    time = np.arange(0, stop, STEP)
    return time, amplitude * np.sin(2 * math.pi * frequency * time - phase)


def test_frequency_of_a_sine():
    time, signal = sine()
    assert measure.frequency(time, signal, 10e-9, 140e-9) == pytest.approx(CARRIER, rel=1e-6)


def test_frequency_tells_harmonic_from_carrier():
    time, signal = sine(frequency=3 * CARRIER)
    assert measure.frequency(time, signal, 10e-9, 140e-9) == pytest.approx(3 * CARRIER, rel=1e-6)


def test_rising_crossings_ignore_falling_edges():
    time = np.arange(0, 10e-9, 1e-12)
    period = 1e-9
    # ramp up over 0.2 of a period, down over 0.8, so the two edges are far apart
    phase = (time % period) / period
    signal = np.where(phase < 0.2, phase / 0.2, (1 - phase) / 0.8) - 0.5
    crossings = measure.rising_crossings(time, signal, 0.5e-9, 9.5e-9)
    assert crossings[0] == pytest.approx(1.1e-9, abs=2e-12)
    assert np.allclose(np.diff(crossings), period, atol=2e-12)


def test_too_few_cycles_fail():
    time, signal = sine(stop=40e-9)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, signal, 0, 39e-9)


def test_flat_signal_fails():
    time = np.arange(0, 100e-9, STEP)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, np.zeros_like(time), 0, 99e-9)


def test_swing_is_peak_to_peak():
    time, signal = sine(amplitude=0.25)
    assert measure.swing(time, signal, 10e-9, 140e-9) == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("growing", [True, False])
def test_swing_takes_the_smallest_cycle(growing):
    time = np.arange(0, 100e-9, STEP)
    envelope = 0.2 + 0.6 * time / time[-1]
    if not growing:
        envelope = envelope[::-1]
    signal = envelope * np.sin(2 * math.pi * CARRIER * time)
    smallest = measure.swing(time, signal, 10e-9, 90e-9)
    assert smallest == pytest.approx(2 * (0.2 + 0.6 * 0.1), abs=0.02)


def test_settling_time_of_a_linear_envelope():
    time = np.arange(0, 150e-9, STEP)
    envelope = np.clip((time - 20e-9) / 100e-9, 0, 1)
    signal = envelope * np.sin(2 * math.pi * CARRIER * time)
    # 400 mVpp means 0.2 V amplitude, reached 20 ns after the envelope starts
    settle = measure.settling_time(time, signal, 20e-9, 149e-9, 0.4)
    assert settle == pytest.approx(20e-9, abs=1e-9)


def test_settling_time_counts_a_late_dip():
    time = np.arange(0, 150e-9, STEP)
    envelope = np.where((time > 60e-9) & (time < 70e-9), 0.1, 0.5)
    signal = envelope * np.sin(2 * math.pi * CARRIER * time)
    settle = measure.settling_time(time, signal, 10e-9, 149e-9, 0.4)
    assert settle == pytest.approx(60e-9, abs=1e-9)


def test_settling_never_reached_fails():
    time, signal = sine(amplitude=0.1)
    with pytest.raises(measure.MeasurementError):
        measure.settling_time(time, signal, 10e-9, 140e-9, 0.4)


def test_mean_of_a_step():
    time = np.linspace(0, 1, 1001)
    signal = np.where(time < 0.25, 4.0, 0.0)
    assert measure.mean(time, signal, 0, 1) == pytest.approx(1.0, abs=5e-3)


def test_window_outside_waveform_fails():
    time, signal = sine()
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, signal, 10e-9, 200e-9)


def test_time_must_increase():
    time, signal = sine()
    time[100] = time[99]
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, signal, 10e-9, 140e-9)


def test_nan_in_waveform_fails():
    time, signal = sine()
    signal[500] = float("nan")
    with pytest.raises(measure.MeasurementError):
        measure.swing(time, signal, 10e-9, 140e-9)


def stress_waves():
    time = np.linspace(0, 1e-9, 201)
    return {
        "drain": 1.2 + 0.7 * np.sin(2 * math.pi * 2e9 * time),
        "gate": 1.1 - 0.6 * np.sin(2 * math.pi * 2e9 * time),
        "source": np.full_like(time, 0.3),
        "bit": np.full_like(time, 1.2),
    }


def test_stress_finds_the_largest_pair():
    devices = {"pair": ("drain", "gate", "source", "0"), "switch": ("bit", "gate", "bit", "0")}
    value, device, terminals = measure.stress(stress_waves(), devices)
    assert value == pytest.approx(1.9, abs=1e-3)
    assert device == "pair"
    assert set(terminals) == {"drain", "0"}


def test_stress_does_not_depend_on_order():
    waves = stress_waves()
    first = {"pair": ("drain", "gate", "source", "0"), "switch": ("bit", "gate", "bit", "0")}
    second = dict(reversed(list(first.items())))
    assert measure.stress(waves, first)[:2] == measure.stress(waves, second)[:2]


def test_stress_between_two_signals():
    # drain against gate in antiphase is 1.3 V at its peak, beyond either against ground
    waves = stress_waves()
    waves["drain"] = 0.3 + 0.65 * np.sin(np.linspace(0, 2 * math.pi, 201))
    waves["gate"] = 0.3 - 0.65 * np.sin(np.linspace(0, 2 * math.pi, 201))
    value, _, terminals = measure.stress(waves, {"pair": ("drain", "gate", "0")})
    assert value == pytest.approx(1.3, abs=1e-3)
    assert set(terminals) == {"drain", "gate"}


def test_stress_missing_node_fails():
    with pytest.raises(measure.MeasurementError):
        measure.stress(stress_waves(), {"pair": ("drain", "nowhere")})


def test_read_columns():
    columns = measure.read_columns(CASES / "wrdata_two.txt", ["a", "b"])
    assert columns["scale"][1] == pytest.approx(1e-9)
    assert columns["a"][2] == pytest.approx(1.25)
    assert columns["b"][2] == pytest.approx(-3.0)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_nan.txt", "absent.txt"])
def test_read_columns_rejects_bad_files(name):
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(CASES / name, ["a", "b"])
