"""Waveform measurements of the Guitank benches."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def read_columns(path, names):
    """Read an ngspice wrdata file written with wr_singlescale.

    The first column is the scale (time or frequency), then one column for
    every real vector, in the order of names.  A missing file, a short or
    non-numeric row, or a NaN raises MeasurementError.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]
    if len(lines) < 2:
        raise MeasurementError(f"{path} holds no data")
    width = len(names) + 1
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != width:
            raise MeasurementError(f"{path} row {number} has {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path} row {number} is not numeric") from error
    data = np.asarray(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    columns = {"scale": data[:, 0]}
    for index, name in enumerate(names, 1):
        columns[name] = data[:, index]
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _window(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasurementError("time and signal must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    if not start < stop:
        raise MeasurementError("window start must lie before its stop")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("window lies outside the waveform")
    keep = (time >= start) & (time <= stop)
    return time[keep], signal[keep]


def rising_crossings(time, signal, start, stop, level=0.0):
    """Interpolated times at which signal rises through level inside the window."""
    time, signal = _window(time, signal, start, stop)
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, start, stop, minimum_cycles=100):
    """Mean frequency over the whole cycles between the first and last rising crossing.

    The crossings are interpolated, so 100 cycles of a 10 ps run read the
    frequency to a few parts in a million.
    """
    crossings = rising_crossings(time, signal, start, stop)
    cycles = len(crossings) - 1
    if cycles < minimum_cycles:
        raise MeasurementError(f"only {max(cycles, 0)} cycles in the window, {minimum_cycles} needed")
    return cycles / (crossings[-1] - crossings[0])


def _vertex(time, signal, index):
    """Extreme value of the parabola through a sample and its two neighbours, or the sample at an end."""
    if index == 0 or index == len(signal) - 1:
        return float(signal[index])
    h0, h2 = time[index - 1] - time[index], time[index + 1] - time[index]
    d0, d2 = signal[index - 1] - signal[index], signal[index + 1] - signal[index]
    curvature = (d0 / h0 - d2 / h2) / (h0 - h2)
    if curvature == 0:
        return float(signal[index])
    slope = d0 / h0 - curvature * h0
    return float(signal[index] - slope**2 / (4 * curvature))


def cycle_swings(time, signal, start, stop):
    """Peak-to-peak of every whole cycle in the window, with the cycle start times.

    Each peak is the vertex of a parabola through the highest (lowest) sample
    and its neighbours, so that the swing does not depend on where the
    samples fall: at 18 samples a cycle the samples alone read up to 1.5%
    low, the vertex a few parts in a million.
    """
    crossings = rising_crossings(time, signal, start, stop)
    if len(crossings) < 2:
        raise MeasurementError("no whole cycle in the window")
    time, signal = _window(time, signal, start, stop)
    swings = []
    for begin, end in zip(crossings[:-1], crossings[1:]):
        first, last = np.searchsorted(time, begin, side="left"), np.searchsorted(time, end, side="right")
        if last <= first:
            swings.append(0.0)
            continue
        inside = signal[first:last]
        high = _vertex(time, signal, first + int(np.argmax(inside)))
        low = _vertex(time, signal, first + int(np.argmin(inside)))
        swings.append(high - low)
    return crossings[:-1], np.asarray(swings)


def swing(time, signal, start, stop):
    """Smallest peak-to-peak of the whole cycles in the window."""
    _, swings = cycle_swings(time, signal, start, stop)
    return float(swings.min())


def settling_time(time, signal, start, stop, threshold):
    """Time from start until every following cycle reaches threshold peak to peak."""
    begins, swings = cycle_swings(time, signal, start, stop)
    short = np.nonzero(swings < threshold)[0]
    if short.size == 0:
        return float(begins[0] - start)
    last = short[-1]
    if last + 1 >= len(begins):
        raise MeasurementError("the swing never holds above the threshold in the window")
    return float(begins[last + 1] - start)


def mean(time, signal, start, stop):
    """Time average by the trapezoid rule inside the window."""
    time, signal = _window(time, signal, start, stop)
    if time.size < 2:
        raise MeasurementError("window holds fewer than two points")
    return float(np.trapezoid(signal, time) / (time[-1] - time[0]))


def stress(voltages, devices):
    """Largest voltage between any two terminals of any device, over the whole run.

    voltages maps a node name to its waveform ("0" and "vss" are ground);
    devices maps a device name to its terminal nodes.  Returns the value,
    the device and the terminal pair.
    """
    if not devices:
        raise MeasurementError("no device to check")
    worst = (-math.inf, None, None)
    for device, nodes in devices.items():
        waves = []
        for node in nodes:
            if node in ("0", "vss"):
                waves.append(None)
            elif node in voltages:
                waves.append(np.asarray(voltages[node], dtype=float))
            else:
                raise MeasurementError(f"no waveform for node {node} of {device}")
        for first in range(len(nodes)):
            for second in range(first + 1, len(nodes)):
                a, b = waves[first], waves[second]
                if a is None and b is None:
                    continue
                difference = np.abs((a if a is not None else 0.0) - (b if b is not None else 0.0))
                value = float(np.max(difference))
                if not math.isfinite(value):
                    raise MeasurementError(f"waveform of {device} is not finite")
                if value > worst[0]:
                    worst = (value, device, (nodes[first], nodes[second]))
    return worst


def read_raw(path):
    """Read a binary ngspice rawfile of real vectors: names, kinds and a 2-D array (point, vector)."""
    try:
        blob = open(path, "rb").read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path} is not a binary rawfile")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names, kinds = [], []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1])
                kinds.append(parts[2])
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise MeasurementError(f"{path} holds complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path} has no variable or point count") from error
    if count != len(names):
        raise MeasurementError(f"{path} lists {len(names)} of {count} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len("Binary:\n"))
    if data.size != count * points:
        raise MeasurementError(f"{path} holds {data.size} values, expected {count * points}")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return names, kinds, data


def read_vectors(path, names):
    """Read a binary rawfile written by `write FILE VECTOR ...`: the scale, then one vector for each name.

    ngspice decorates the written names (i(...) for a current), so they are
    taken by position, and a count that differs from names raises
    MeasurementError.
    """
    found, _, data = read_raw(path)
    if len(found) != len(names) + 1:
        raise MeasurementError(f"{path} holds {len(found)} vectors, expected the scale and {len(names)}")
    if len(data) < 2:
        raise MeasurementError(f"{path} holds no waveform")
    columns = {"scale": data[:, 0]}
    for index, name in enumerate(names, 1):
        columns[name] = data[:, index]
    return columns


def cycle_means(time, signal, crossings):
    """Average of signal over each cycle between successive crossing times."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 2:
        raise MeasurementError("no whole cycle to average over")
    time, signal = _window(time, signal, crossings[0], crossings[-1])
    means = []
    for begin, end in zip(crossings[:-1], crossings[1:]):
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError("a cycle holds fewer than two points")
        means.append(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return np.asarray(means)


def settled_start(begins, amplitudes, levels, volts=1e-3, fraction=0.01, tail=50):
    """Start of the first cycle from which amplitude and supply stay settled.

    amplitudes and levels are one value a cycle (peak to peak and the cycle
    mean of the supply).  Final values are the means of the last tail cycles;
    from the returned cycle on, every amplitude is within fraction of its
    final value and every level within volts of its own.
    """
    begins, amplitudes, levels = (np.asarray(values, dtype=float) for values in (begins, amplitudes, levels))
    if not begins.shape == amplitudes.shape == levels.shape or begins.ndim != 1:
        raise MeasurementError("one begin, amplitude and level are needed a cycle")
    if begins.size < 2 * tail:
        raise MeasurementError(f"only {begins.size} cycles, {2 * tail} needed to judge settling")
    final_amplitude = amplitudes[-tail:].mean()
    final_level = levels[-tail:].mean()
    if not final_amplitude > 0:
        raise MeasurementError("the amplitude has not grown")
    outside = (np.abs(amplitudes - final_amplitude) > fraction * final_amplitude) | \
              (np.abs(levels - final_level) > volts)
    late = np.nonzero(outside)[0]
    first = 0 if late.size == 0 else late[-1] + 1
    if first >= begins.size - tail:
        raise MeasurementError("the oscillation is still settling in its last cycles")
    return float(begins[first])


def harmonic(time, signal, start, frequency, cycles, order):
    """Complex Fourier coefficient of one harmonic over whole cycles from start.

    A signal cos(order w t + theta) gives magnitude 1 and angle theta.
    """
    if not (frequency > 0 and cycles >= 1 and order >= 1):
        raise MeasurementError("frequency, cycles and order must be positive")
    stop = start + cycles / frequency
    time, signal = _window(time, signal, start, stop)
    if time.size < 8 * order * cycles:
        raise MeasurementError("too few points a cycle for this harmonic")
    phasor = np.exp(-2j * math.pi * order * frequency * time)
    return 2 * np.trapezoid(signal * phasor, time) / (time[-1] - time[0])


def tone(time, signal, start, stop, frequency):
    """Complex amplitude of a tone of known frequency, fitted by least squares over a window.

    The signal is taken as Re(c exp(j w t)) alone, with no level of its
    own, so a window of a twentieth of the period or more serves; c comes
    back, and a signal cos(w t + theta) gives magnitude 1 and angle theta.
    """
    if not frequency > 0:
        raise MeasurementError("frequency must be positive")
    if (stop - start) * frequency < 0.05:
        raise MeasurementError("the window holds less than a twentieth of the tone's period")
    time, signal = _window(time, signal, start, stop)
    if time.size < 16:
        raise MeasurementError("too few points to fit a tone")
    # trapezoid weights, so that the fit weighs time evenly whatever the step
    weights = np.zeros_like(time)
    weights[1:] += np.diff(time) / 2
    weights[:-1] += np.diff(time) / 2
    phase = 2 * math.pi * frequency * time
    design = np.column_stack([np.cos(phase), -np.sin(phase)])
    root = np.sqrt(weights)
    solution, *_ = np.linalg.lstsq(design * root[:, None], signal * root, rcond=None)
    return complex(solution[0], solution[1])


def third_harmonic(time, signal, start, frequency, cycles):
    """Third harmonic against the fundamental: magnitude ratio and phase in degrees.

    The phase is that of the third harmonic less three times the
    fundamental's, wrapped to (-180, 180]; 180 flattens the top of the wave.
    """
    first = harmonic(time, signal, start, frequency, cycles, 1)
    third = harmonic(time, signal, start, frequency, cycles, 3)
    if abs(first) == 0:
        raise MeasurementError("no fundamental")
    phase = math.degrees(np.angle(third) - 3 * np.angle(first))
    phase = (phase + 180) % 360 - 180
    return float(abs(third) / abs(first)), (180.0 if phase == -180 else phase)


def ringing(deviation):
    """Ratio of the largest excursion opposite to the first peak, to that peak.

    deviation is a response less its final value, sampled from the step on;
    the first peak is the largest excursion.  A second-order loop of 45
    degrees of phase margin gives about 0.23.
    """
    deviation = np.asarray(deviation, dtype=float)
    if deviation.ndim != 1 or deviation.size < 3 or not np.all(np.isfinite(deviation)):
        raise MeasurementError("the response needs at least three finite samples")
    peak = int(np.argmax(np.abs(deviation)))
    first = deviation[peak]
    if first == 0:
        raise MeasurementError("the response never moves")
    opposite = -np.sign(first) * deviation[peak:]
    return float(max(opposite.max(), 0.0) / abs(first))


def delay(time, reference, signal, start, stop):
    """Mean time from each rising zero crossing of reference to the next one of signal.

    Each delay lies in [0, period), so a signal that lags by more than a
    period reads modulo the period.
    """
    before = rising_crossings(time, reference, start, stop)
    after = rising_crossings(time, signal, start, stop)
    if before.size < 2 or after.size < 2:
        raise MeasurementError("too few crossings for a delay")
    following = np.searchsorted(after, before, side="left")
    inside = following < after.size
    if inside.sum() < 2:
        raise MeasurementError("the signal has no crossing after the reference's")
    return float(np.mean(after[following[inside]] - before[inside]))
