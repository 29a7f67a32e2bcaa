"""Behavioural Verilog-A model of the oscillator: parameter files and ngspice runs."""

import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from guitank import measure, simulate
from guitank.trim import TrimError, read_value

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path("build/model/guitank.osdi")
RTL = Path("rtl/search.sv")

NAMES = (
    "l_primary", "l_secondary", "coupling", "c_primary", "c_core", "c_fixed",
    "c_bit0", "c_bit1", "c_bit2", "c_bit3", "c_bit4",
    "vdd_nominal", "rejection_dc", "rejection_zero_hz", "vtank_hz_per_v", "buffer_hz_per_v",
    "tail_hz_per_a", "tail_a_per_v", "tail_corner_hz", "tail_share", "delay_s_per_v",
)
# c_core may come out negative, because the fit carries what the lossless tank equation misses
POSITIVE = {
    "l_primary", "l_secondary", "coupling", "c_primary", "c_fixed",
    "c_bit0", "c_bit1", "c_bit2", "c_bit3", "c_bit4",
    "vdd_nominal", "rejection_zero_hz", "tail_corner_hz",
}

BITS = 5
PRESCALER = 16
CLOCK_HZ = 40e6
GATE_CYCLES = 256

# carrier record for the sidebands
SAMPLE_STEP = 25e-12
RECORD_PERIODS = 10
KAISER_BETA = 20.0

# six gates of 8 + 256 tester cycles and their acknowledges take about 42 us
SEARCH_STOP = 60e-6
SEARCH_STEP = 200e-12

PORTS = "vdd code0 code1 code2 code3 code4 frequency presc carrier"
MODEL_ISSUE = re.compile(r"unrecognized parameter|model issue|no such (device|model)|unknown model",
                         re.IGNORECASE)


class ModelError(RuntimeError):
    pass


def check(parameters):
    """The parameter set as floats in file order, or ModelError."""
    if not isinstance(parameters, dict):
        raise ModelError("parameters must be one object of names and values")
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ModelError("missing parameters: " + ", ".join(missing))
    unknown = sorted(set(parameters) - set(NAMES))
    if unknown:
        raise ModelError("unknown parameters: " + ", ".join(unknown))
    values = {}
    for name in NAMES:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} is not a finite number: {value!r}")
        if name in POSITIVE and not value > 0:
            raise ModelError(f"{name} must be positive, got {value!r}")
        values[name] = float(value)
    if not values["coupling"] < 1:
        raise ModelError(f"coupling must be below 1, got {values['coupling']!r}")
    if values["tail_share"] < 0:
        raise ModelError(f"tail_share must not be negative, got {values['tail_share']!r}")
    if not values["c_core"] + values["c_fixed"] > 0:
        raise ModelError("the secondary capacitance at code 0 must be positive")
    return values


def load(path):
    """Read a parameter file (one JSON object)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not valid JSON: {error}") from error
    try:
        return check(data)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def save(parameters, path):
    values = check(parameters)
    Path(path).write_text(json.dumps(values, indent=2) + "\n")


def frequency(parameters, code, directory, root=ROOT):
    """Oscillation frequency (Hz) at a code, from the operating point at the nominal supply."""
    values = check(parameters)
    circuit = [f"vdd vdd 0 {values['vdd_nominal']!r}", *_code_sources(values, code)]
    log = _run(directory, "model_frequency", _deck("guitank model frequency", values, circuit,
                                                   ["op", "print v(frequency)"], root))
    return _printed(log, ["v(frequency)"])["v(frequency)"] * 1e9


def rail_step(parameters, code, directory, step=0.1, at=1e-6, stop=20e-6, root=ROOT):
    """Time and frequency (Hz) of a run in which vdd rises by step volts at time at, in 10 ns."""
    values = check(parameters)
    if not 0 < at < stop:
        raise ModelError("the step must lie inside the run")
    nominal = values["vdd_nominal"]
    circuit = [f"vdd vdd 0 pwl(0 {nominal!r} {at!r} {nominal!r} {at + 10e-9!r} {nominal + step!r})",
               *_code_sources(values, code)]
    control = ["set filetype=binary", f"tran 10n {stop!r} 0 10n", "write model_step.raw v(frequency)"]
    _run(directory, "model_step", _deck("guitank model rail step", values, circuit, control, root))
    time, columns = _raw(Path(directory) / "model_step.raw", ["v(frequency)"])
    return time, columns["v(frequency)"] * 1e9


def prescaler_count(parameters, code, directory, gate=GATE_CYCLES / CLOCK_HZ, settle=0.5e-6, root=ROOT):
    """Rising prescaler edges in one gate, against the count that the frequency gives."""
    values = check(parameters)
    circuit = [f"vdd vdd 0 {values['vdd_nominal']!r}", *_code_sources(values, code)]
    stop = settle + gate
    control = ["set filetype=binary", f"tran 100p {stop!r} 0 100p",
               "write model_count.raw v(presc) v(frequency)"]
    _run(directory, "model_count", _deck("guitank model prescaler count", values, circuit, control, root))
    time, columns = _raw(Path(directory) / "model_count.raw", ["v(presc)", "v(frequency)"])
    try:
        edges = measure.rising_crossings(time, columns["v(presc)"], settle, stop,
                                         level=values["vdd_nominal"] / 2)
    except measure.MeasurementError as error:
        raise ModelError(f"prescaler output: {error}") from error
    hertz = float(columns["v(frequency)"][-1]) * 1e9
    return {"count": len(edges), "expected": hertz / PRESCALER * gate, "frequency": hertz}


def sideband(parameters, code, directory, ripple=10e-3, tone=1e6, root=ROOT):
    """Larger of the two first sidebands (dBc) of a sine of ripple volts at tone Hz on the supply.

    The carrier is sampled every SAMPLE_STEP for RECORD_PERIODS periods of the
    tone (10 us at 1 MHz) and goes through a Kaiser window (beta 20) before the
    FFT.  The record starts after at least two periods of the tone and one time
    constant of the tail filter.  It holds whole periods of the tone, so each
    sideband sits a whole number of bins from the carrier and shares its
    scalloping loss.
    """
    values = check(parameters)
    if not tone > 0 or not ripple >= 0:
        raise ModelError("the tone must be positive and the ripple not negative")
    hertz = frequency(values, code, directory, root)
    if hertz * SAMPLE_STEP > 0.25:
        raise ModelError(f"a {hertz:.4g} Hz carrier needs a shorter sample step than {SAMPLE_STEP:g} s")
    periods = max(2, math.ceil(tone / (2 * math.pi * values["tail_corner_hz"])))
    settle = periods / tone
    record = RECORD_PERIODS / tone
    stop = settle + record

    nominal = values["vdd_nominal"]
    circuit = [f"vdd vdd 0 sin({nominal!r} {ripple!r} {tone!r})", *_code_sources(values, code)]
    control = ["set filetype=binary", f"tran {SAMPLE_STEP!r} {stop!r} {settle!r} {SAMPLE_STEP!r}",
               "write model_sideband.raw v(carrier)"]
    _run(directory, "model_sideband", _deck("guitank model sidebands", values, circuit, control, root))
    time, columns = _raw(Path(directory) / "model_sideband.raw", ["v(carrier)"])

    # ngspice ends on tstop with one short step
    time, carrier = time[:-1], columns["v(carrier)"][:-1]
    steps = np.diff(time)
    if np.any(np.abs(steps - SAMPLE_STEP) > 1e-3 * SAMPLE_STEP):
        raise ModelError("the carrier samples are not evenly spaced")
    if len(carrier) < round(record / SAMPLE_STEP) - 1:
        raise ModelError(f"the carrier record holds {len(carrier)} samples, too few")

    spectrum = np.abs(np.fft.rfft(carrier * np.kaiser(len(carrier), KAISER_BETA)))
    span = len(carrier) * SAMPLE_STEP
    centre = int(np.argmax(spectrum))
    offset = round(tone * span)
    if abs(centre / span - hertz) > 2 / span:
        raise ModelError(f"spectrum peak at {centre / span:.6g} Hz, expected {hertz:.6g} Hz")
    if centre - offset - 2 < 1 or centre + offset + 2 >= len(spectrum):
        raise ModelError("a sideband falls outside the spectrum")
    lower = spectrum[centre - offset - 2:centre - offset + 3].max()
    upper = spectrum[centre + offset - 2:centre + offset + 3].max()
    return float(20 * math.log10(max(lower, upper) / spectrum[centre]))


def search(parameters, directory, target=976, root=ROOT):
    """Run the search logic on the model: the chosen code, done, error and the frequency (Hz) there.

    One transient holds the model and rtl/search.sv under Icarus through
    d_cosim.  It stops when done or error rises, or at SEARCH_STOP, and the
    result also gives that time (s).
    """
    values = check(parameters)
    root = Path(root)
    directory = Path(directory)
    if not (isinstance(target, int) and 0 < target < 2**11):
        raise ModelError(f"target must be a count from 1 to 2047, got {target!r}")
    rtl = root / RTL
    if not rtl.is_file():
        raise ModelError(f"search logic {rtl} is missing")
    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on PATH")
    library = Path(shutil.which("ngspice")).resolve().parent.parent / "lib" / "ngspice"
    for name in ("ivlng.so", "ivlng.vpi"):
        if not (library / name).is_file():
            raise ModelError(f"{library / name} is missing, ngspice has no Icarus co-simulation")

    # the RTL carries no timescale of its own
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "model_timescale.v").write_text("`timescale 1ns / 1ps\n")
    compiled = directory / "model_search.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", compiled.name, "model_timescale.v", str(rtl.resolve())],
                            cwd=directory, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0 or not compiled.is_file():
        raise ModelError(f"iverilog failed on {rtl}:\n{result.stdout}{result.stderr}")

    nominal = values["vdd_nominal"]
    half = nominal / 2
    period = 1 / CLOCK_HZ
    target_bits = [("high" if target >> bit & 1 else "0") for bit in reversed(range(11))]
    target_nodes = [f"target{bit}" for bit in reversed(range(11))]
    code_nodes = [f"logic_code{bit}" for bit in reversed(range(BITS))]
    circuit = [
        f"vdd vdd 0 {nominal!r}",
        f"vhigh high 0 {nominal!r}",
        "",
        "* tester",
        f"vclock clock 0 pulse(0 {nominal!r} {period / 2!r} 50p 50p {period / 2 - 50e-12!r} {period!r})",
        f"vreset reset 0 pwl(0 0 100n 0 100.05n {nominal!r})",
        f"vstart start 0 pwl(0 0 205n 0 205.05n {nominal!r} 305n {nominal!r} 305.05n 0)",
        "",
        "* logic",
        f"ainputs [clock reset start presc {' '.join(target_bits)}] "
        f"[clock_d reset_d start_d presc_d {' '.join(target_nodes)}] bridge_in",
        f"asearch [clock_d reset_d start_d presc_d {' '.join(target_nodes)}] "
        f"[{' '.join(code_nodes)} done_d failed_d] search_logic",
        f"aoutputs [{' '.join(code_nodes)} done_d failed_d] "
        f"[code4 code3 code2 code1 code0 done failed] bridge_out",
        "",
        "* bridge and logic delays of 10 ps and dac edges of 20 ps, small against the 6 ns prescaler period",
        f".model bridge_in adc_bridge in_low={half!r} in_high={half!r} rise_delay=10p fall_delay=10p",
        f'.model search_logic d_cosim simulation="ivlng" sim_args=["{compiled.resolve()}"] delay=10p',
        f".model bridge_out dac_bridge out_low=0 out_high={nominal!r} t_rise=20p t_fall=20p",
        "",
        "* code changes on the edge that raises done or error, so the stop waits 1 ns for it to settle",
        "rdone done done_late 1k",
        "cdone done_late 0 1p",
        "rfailed failed failed_late 1k",
        "cfailed failed_late 0 1p",
    ]
    names = ["finish", "code0", "code1", "code2", "code3", "code4", "done", "failed", "hertz"]
    control = [
        f"stop when v(done_late) > {half!r}",
        f"stop when v(failed_late) > {half!r}",
        f"tran {SEARCH_STEP!r} {SEARCH_STOP!r} 0 {SEARCH_STEP!r}",
        "let last = length(time) - 1",
        "let finish = time[last]",
        *[f"let code{bit} = v(code{bit})[last]" for bit in range(BITS)],
        "let done = v(done)[last]",
        "let failed = v(failed)[last]",
        "let hertz = v(frequency)[last] * 1e9",
        "print " + " ".join(names),
    ]
    log = _run(directory, "model_search", _deck("guitank model search", values, circuit, control, root))
    final = _printed(log, names)

    levels = {}
    for name in names[1:8]:
        level = final[name] / nominal
        if min(abs(level), abs(level - 1)) > 0.05:
            raise ModelError(f"{name} ends at {final[name]:.4g} V, not a logic level")
        levels[name] = level > 0.5
    if not (levels["done"] or levels["failed"]):
        raise ModelError(f"the search did not end within {SEARCH_STOP:g} s")
    code = sum(1 << bit for bit in range(BITS) if levels[f"code{bit}"])
    return {"code": code, "done": levels["done"], "error": levels["failed"], "frequency": final["hertz"],
            "time": final["finish"]}


def _code_sources(values, code):
    if not (isinstance(code, int) and 0 <= code < 2**BITS):
        raise ModelError(f"code must be a whole number from 0 to {2**BITS - 1}, got {code!r}")
    return [f"vcode{bit} code{bit} 0 {values['vdd_nominal'] if code >> bit & 1 else 0.0!r}"
            for bit in range(BITS)]


def _deck(title, values, circuit, control, root):
    osdi = Path(root) / OSDI
    if not osdi.is_file():
        raise ModelError(f"{osdi} is missing, run make build")
    lines = [title, *circuit, "", f"nguitank {PORTS} oscillator", ".model oscillator guitank"]
    lines += [f"+ {name}={values[name]!r}" for name in NAMES]
    lines += [".control", f"pre_osdi {osdi.resolve()}", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def _run(directory, name, deck):
    if shutil.which("ngspice") is None:
        raise ModelError("ngspice is not on PATH")
    try:
        log = simulate.run(directory, name, deck)
    except simulate.SimulationError as error:
        raise ModelError(str(error)) from error
    issue = MODEL_ISSUE.search(log)
    if issue:
        raise ModelError(f"ngspice did not take the model card of {name}: {issue.group(0)}")
    return log


def _printed(log, names):
    found = {}
    for name in names:
        try:
            found[name] = read_value(log, name)
        except TrimError as error:
            raise ModelError(f"ngspice output: {error}") from None
    return found


def _raw(path, names):
    try:
        found, _, data = measure.read_raw(path)
    except measure.MeasurementError as error:
        raise ModelError(str(error)) from error
    if found != ["time", *names]:
        raise ModelError(f"{path} holds {found}, expected time and {names}")
    if len(data) < 2:
        raise ModelError(f"{path} holds no waveform")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names, 1)}
