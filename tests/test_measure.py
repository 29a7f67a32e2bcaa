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


def test_cycle_means_of_a_sine_on_a_level():
    time, signal = sine()
    crossings = measure.rising_crossings(time, signal, 1e-9, 140e-9)
    means = measure.cycle_means(time, 1.2 + signal, crossings)
    assert np.allclose(means, 1.2, atol=1e-4)


def test_cycle_means_follow_a_step():
    time, signal = sine()
    crossings = measure.rising_crossings(time, signal, 1e-9, 140e-9)
    means = measure.cycle_means(time, np.where(time < 70e-9, 1.0, 3.0), crossings)
    assert means[0] == pytest.approx(1.0) and means[-1] == pytest.approx(3.0)


def settling_cycles(amplitude_time, level_time):
    begins = np.arange(400) / CARRIER
    amplitudes = 1.0 - 0.5 * np.exp(-begins / amplitude_time)
    levels = 1.2 + 0.02 * np.exp(-begins / level_time)
    return begins, amplitudes, levels


def test_settled_start_waits_for_the_amplitude():
    # 1% of a 0.5 decay takes ln(50) time constants
    begins, amplitudes, levels = settling_cycles(10e-9, 1e-9)
    start = measure.settled_start(begins, amplitudes, levels)
    assert start == pytest.approx(10e-9 * math.log(50), abs=1 / CARRIER)


def test_settled_start_waits_for_the_supply():
    # 1 mV of a 20 mV decay takes ln(20) time constants
    begins, amplitudes, levels = settling_cycles(1e-9, 20e-9)
    start = measure.settled_start(begins, amplitudes, levels)
    assert start == pytest.approx(20e-9 * math.log(20), abs=1 / CARRIER)


def test_settled_start_fails_while_still_moving():
    begins, amplitudes, levels = settling_cycles(1e-9, 1e-9)
    levels = levels + 0.05 * begins / begins[-1]
    with pytest.raises(measure.MeasurementError):
        measure.settled_start(begins, amplitudes, levels)


def test_settled_start_rejects_a_short_record():
    begins, amplitudes, levels = settling_cycles(1e-9, 1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.settled_start(begins[:60], amplitudes[:60], levels[:60])


@pytest.mark.parametrize("ratio, phase", [(0.1, 180.0), (0.25, 110.0), (0.05, -60.0)])
def test_third_harmonic_ratio_and_phase(ratio, phase):
    time = np.arange(0, 30e-9, 1e-12)
    omega = 2 * math.pi * CARRIER
    # a fundamental at 40 degrees moves the reference of the third by 120
    signal = np.cos(omega * time + math.radians(40)) \
        + ratio * np.cos(3 * omega * time + math.radians(phase + 120))
    found_ratio, found_phase = measure.third_harmonic(time, signal, 2e-9, CARRIER, 40)
    assert found_ratio == pytest.approx(ratio, rel=1e-3)
    assert (found_phase - phase + 180) % 360 - 180 == pytest.approx(0, abs=0.2)


def test_flattened_top_reads_180_degrees():
    time = np.arange(0, 30e-9, 1e-12)
    wave = np.clip(1.3 * np.sin(2 * math.pi * CARRIER * time), -1, 1)
    _, phase = measure.third_harmonic(time, wave, 2e-9, CARRIER, 40)
    assert abs(phase) == pytest.approx(180.0, abs=0.5)


def test_third_harmonic_needs_points():
    time = np.arange(0, 30e-9, 50e-12)
    with pytest.raises(measure.MeasurementError):
        measure.third_harmonic(time, np.sin(2 * math.pi * CARRIER * time), 2e-9, CARRIER, 40)


def damped(zeta):
    time = np.linspace(0, 10, 4001)
    root = math.sqrt(1 - zeta**2)
    return -np.exp(-zeta * time) * np.cos(root * time - math.atan(zeta / root)) / root * root


@pytest.mark.parametrize("zeta", [0.2, 0.42, 0.7])
def test_ringing_of_a_second_order_response(zeta):
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert measure.ringing(damped(zeta)) == pytest.approx(expected, rel=0.02)


def test_ringing_takes_either_sign():
    response = damped(0.42)
    assert measure.ringing(-response) == pytest.approx(measure.ringing(response))


def test_ringing_of_a_monotonic_recovery_is_zero():
    assert measure.ringing(-np.exp(-np.linspace(0, 5, 100))) == 0.0


@pytest.mark.parametrize("bad", [[0.0, 0.0, 0.0], [1.0, float("nan"), 0.0], [1.0]])
def test_ringing_rejects_bad_responses(bad):
    with pytest.raises(measure.MeasurementError):
        measure.ringing(bad)


@pytest.mark.parametrize("lag", [20e-12, 310e-12])
def test_delay_of_a_shifted_sine(lag):
    time = np.linspace(0, 20e-9, 40001)
    reference = np.sin(2 * np.pi * 1e9 * time)
    signal = np.sin(2 * np.pi * 1e9 * (time - lag))
    assert measure.delay(time, reference, signal, 1e-9, 19e-9) == pytest.approx(lag, abs=1e-13)


def test_delay_is_not_symmetric():
    time = np.linspace(0, 20e-9, 40001)
    reference = np.sin(2 * np.pi * 1e9 * time)
    signal = np.sin(2 * np.pi * 1e9 * (time - 100e-12))
    assert measure.delay(time, signal, reference, 1e-9, 19e-9) == pytest.approx(900e-12, abs=1e-13)


def test_delay_needs_crossings():
    time = np.linspace(0, 20e-9, 401)
    with pytest.raises(measure.MeasurementError):
        measure.delay(time, np.ones_like(time), np.sin(2 * np.pi * 1e9 * time), 1e-9, 19e-9)


def rawfile(path, names, data, points=None):
    points = len(data) if points is None else points
    variables = "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
    header = (f"Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {len(names)}\n"
              f"No. Points: {points}\nVariables:\n{variables}Binary:\n")
    path.write_bytes(header.encode("ascii") + np.asarray(data, dtype="<f8").tobytes())
    return path


def test_read_vectors_by_position(tmp_path):
    data = [[0.0, 1.0, -2.0], [1e-9, 3.0, -4.0], [2e-9, 5.0, -6.0]]
    path = rawfile(tmp_path / "run.raw", ["time", "out", "i(isupply)"], data)
    columns = measure.read_vectors(path, ["out", "isupply"])
    assert list(columns["scale"]) == [0.0, 1e-9, 2e-9]
    assert list(columns["out"]) == [1.0, 3.0, 5.0]
    assert list(columns["isupply"]) == [-2.0, -4.0, -6.0]


def test_read_vectors_count_must_match(tmp_path):
    path = rawfile(tmp_path / "run.raw", ["time", "out"], [[0.0, 1.0], [1e-9, 2.0]])
    with pytest.raises(measure.MeasurementError):
        measure.read_vectors(path, ["out", "isupply"])


def test_read_vectors_short_file_fails(tmp_path):
    path = rawfile(tmp_path / "run.raw", ["time", "out"], [[0.0, 1.0], [1e-9, 2.0]], points=3)
    with pytest.raises(measure.MeasurementError):
        measure.read_vectors(path, ["out"])


def test_read_vectors_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_vectors(tmp_path / "absent.raw", ["out"])



def test_cycle_swings_read_the_peaks_between_samples():
    # 18 samples a cycle put the samples up to 1.5% below the peaks
    time = np.arange(0, 20e-9, 20e-12)
    signal = np.sin(2 * math.pi * 2.8e9 * time + 0.3)
    _, swings = measure.cycle_swings(time, signal, 1e-9, 19e-9)
    assert swings.min() > 1.999 and swings.max() < 2.001


def test_tone_from_a_tenth_of_its_period():
    time = np.arange(0, 120e-9, 10e-12)
    signal = 5e-5 * np.cos(2 * math.pi * 1e6 * time + 0.7)
    found = measure.tone(time, signal, 30e-9, 119e-9, 1e6)
    assert abs(found) == pytest.approx(5e-5, rel=1e-6)
    assert np.angle(found) == pytest.approx(0.7, abs=1e-6)


def test_tone_needs_part_of_a_period():
    time = np.arange(0, 120e-9, 10e-12)
    with pytest.raises(measure.MeasurementError):
        measure.tone(time, np.cos(2 * math.pi * 1e6 * time), 100e-9, 119e-9, 1e6)
