"""Behavioural model from block runs at the corner, checked against the transistors, then trimmed and rippled."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from guitank import characterise, measure, model, paths, reference, simulate, whole  # noqa: E402

FITTED_CODES = (0, 31)
CHECK_CODE = 16
TARGET_HZ = 2.44e9
RIPPLE = 10e-3
TONE = 1e6
# two runs at a time, so that three corners at once keep to the cores that signoff is given
JOBS = 2

# the supply offset of the rejection run points into the range, so every corner stays inside 1.62 to 1.98 V
OFFSET = 0.1


def oscillating(env, directory, name, code, trim, vsupply=None, ripple=0.0, stop=whole.SETTLED_STOP):
    """Whole circuit from its operating point, measured over its settled window."""
    vsupply = env["vdd"] if vsupply is None else vsupply
    waves = whole.settled(env, directory, name, vsupply, code, trim, stop=stop, probes=("supply",), ripple=ripple)
    steady = whole.settled_oscillation(waves, whole.ENABLE, stop, vsupply, env["vref"], name)
    start = steady["start"]
    time = waves["time"]
    gate = waves["gatep"] - waves["gaten"]
    result = {
        "frequency": measure.frequency(time, waves["out"], start, stop),
        "power": steady["power"],
        "gate": measure.mean(time, waves["gatep"], start, stop),
        "gate_swing": measure.swing(time, gate, start, stop),
        "vtank": measure.mean(time, waves["vtank"], start, stop),
        "supply": measure.mean(time, waves["supply"], start, stop),
        "tail": measure.mean(time, waves["paircurrent"], start, stop),
        "delay": measure.delay(time, gate, waves["out"], start, stop),
    }
    result["start"] = steady["start"]
    result["waves"] = {key: waves[key] for key in ("time", "vtank", "supply")}
    return result


def offset_rejection(base, moved):
    """vtank against the supply at DC, over the window that both runs share.

    vtank still creeps by tens of microvolts after the window opens, so both
    runs are read over the same time from the enable.
    """
    start = max(base["start"], moved["start"])
    vtank, supply, vtank_moved, supply_moved = (
        measure.mean(result["waves"]["time"], result["waves"][key], start, whole.SETTLED_STOP)
        for result in (base, moved) for key in ("vtank", "supply"))
    return (vtank_moved - vtank) / (supply_moved - supply)


def tone_rejection(base, rippled):
    """vtank's tone against the supply's, from the rippled run less the same run without the tone.

    The enable's settling of vtank is the same in both runs and drops out of
    the difference, so the tone is fitted over the settled window alone,
    under a tenth of its period, with no level or slope of its own.
    """
    start = max(base["start"], rippled["start"])
    time = rippled["waves"]["time"]
    stop = float(min(time[-1], base["waves"]["time"][-1]))
    tones = {}
    for key in ("vtank", "supply"):
        difference = rippled["waves"][key] - np.interp(time, base["waves"]["time"], base["waves"][key])
        tones[key] = measure.tone(time, difference, start, stop, TONE)
    return abs(tones["vtank"]) / abs(tones["supply"])


def path_run(env, directory, name, trim, settings):
    """Oscillating core on bench supplies at the check code, measured over its settled window."""
    waves = paths.transient(env, directory, name, CHECK_CODE, trim, settings, whole.SETTLED_STOP)
    time = waves["time"]
    begins, swings = measure.cycle_swings(time, waves["drain"], paths.ENABLE, time[-1])
    start = measure.settled_start(begins, swings, np.zeros_like(swings), whole.SETTLED_VOLTS, whole.SETTLED_FRACTION)
    stop = float(time[-1])
    return {
        "frequency": measure.frequency(time, waves["out"], start, stop),
        "tail": measure.mean(time, waves["tail"], start, stop),
        "delay": measure.delay(time, waves["gate"], waves["out"], start, stop),
        **{source: -measure.mean(time, waves[source], start, stop) for source in paths.SUPPLIES},
    }


def report(name, result):
    print(f"{name}: {result['frequency'] / 1e6:.4f} MHz, tail {result['tail'] * 1e3:.4f} mA, "
          f"buffer delay {result['delay'] * 1e12:.2f} ps", file=sys.stderr)


def main():
    env = simulate.environment()
    directory = env["directory"]
    vsupply = env["vdd"]
    paths.copy_top_level(directory)
    trim, _ = reference.trim_reference(env, directory)

    # bank and bias, small-signal and operating point
    bank = characterise.bank_capacitance(env, directory)
    fixed, bits, residual = characterise.fit_bank(bank)
    print(f"bank: {fixed * 1e15:.2f} fF at code 0, bits " + ", ".join(f"{c * 1e15:.2f}" for c in bits)
          + f" fF, largest misfit {residual * 1e15:.3f} fF", file=sys.stderr)
    itail = paths.reference_current(env, directory, trim, vsupply)
    tail_a_per_v, tail_corner_hz, share = characterise.tail_from_bias(env, directory, trim, itail)
    print(f"tail: {tail_a_per_v * 1e6:.3f} uA/V of bias supply, filter corner {tail_corner_hz / 1e3:.1f} kHz, "
          f"{share:.3f} of the bias passes it", file=sys.stderr)

    # transistor runs: the two fitted codes, the check code, the moved and the rippled supply, then the paths;
    # the rippled run is the check code's run with the tone added, and a tone_ns parameter lengthens both for a
    # convergence run outside CI
    offset = OFFSET if vsupply < 1.8 + 1e-9 else -OFFSET
    tone_stop = simulate.integer_parameter("tone_ns", default=round(whole.SETTLED_STOP * 1e9)) / 1e9
    if tone_stop < whole.SETTLED_STOP:
        raise measure.MeasurementError(f"tone_ns must be at least {whole.SETTLED_STOP * 1e9:.0f}")
    with ThreadPoolExecutor(JOBS) as pool:
        check = pool.submit(oscillating, env, directory, "model_code16", CHECK_CODE, trim, stop=tone_stop)
        rippled = pool.submit(oscillating, env, directory, "model_ripple", CHECK_CODE, trim, ripple=RIPPLE,
                              stop=tone_stop)
        moved_supply = pool.submit(oscillating, env, directory, "model_offset", CHECK_CODE, trim, vsupply + offset)
        fitted = {code: pool.submit(oscillating, env, directory, f"model_code{code}", code, trim)
                  for code in FITTED_CODES}
        base = check.result()
        report("check code", base)
        level = base["vtank"]
        common = {"vdd": vsupply, "bias": vsupply, "vref": env["vref"], "vtank": level,
                  **{block: level for block in paths.BLOCKS}}
        cases = {
            "nominal": common,
            "vtank": {**common, **{block: level + characterise.VTANK_STEP
                                   for block in paths.BLOCKS if block != "buffer"}},
            "tail": {**common, "itail": itail * (1 + characterise.TAIL_STEP)},
        }
        moved = {case: pool.submit(path_run, env, directory, f"model_{case}", trim, settings)
                 for case, settings in cases.items()}
        moved = {case: future.result() for case, future in moved.items()}
        fitted = {code: future.result() for code, future in fitted.items()}
        rippled = rippled.result()
        moved_supply = moved_supply.result()
    for case, result in moved.items():
        report(f"bench supplies, {case}", result)
    buffer_capacitance, buffer_delay = characterise.buffer_sensitivity(
        env, directory, base["vtank"], base["gate"], base["gate_swing"] / 4)
    print(f"buffer: {buffer_capacitance * 1e15:.3f} fF/V of differential input capacitance, "
          f"{buffer_delay * 1e12:.2f} ps/V of delay", file=sys.stderr)
    for code, result in fitted.items():
        report(f"code {code}", result)

    # rejection with the core oscillating
    rejection_dc = offset_rejection(base, moved_supply)
    rejection_tone = tone_rejection(base, rippled)
    print(f"rejection with the core oscillating: {-20 * math.log10(abs(rejection_dc)):.1f} dB at DC, "
          f"{-20 * math.log10(rejection_tone):.1f} dB at 1 MHz, from {offset:+.2f} V and 10 mV at 1 MHz on the "
          f"supply", file=sys.stderr)

    def switched(code):
        return fixed + sum(value for bit, value in enumerate(bits) if code >> bit & 1)

    tank = characterise.fit_tank({code: fitted[code]["frequency"] for code in FITTED_CODES},
                                 {code: switched(code) for code in FITTED_CODES})
    print(f"tank: primary {tank['c_primary'] * 1e15:.1f} fF, core {tank['c_core'] * 1e15:.1f} fF on the secondary",
          file=sys.stderr)
    nominal = moved["nominal"]
    secondary = tank["c_core"] + switched(CHECK_CODE)
    step = characterise.VTANK_STEP
    sensitivities = {
        "vtank_hz_per_v": (moved["vtank"]["frequency"] - nominal["frequency"]) / step,
        "buffer_hz_per_v": (characterise.tank_frequency(tank["c_primary"], secondary + buffer_capacitance * step)
                            - characterise.tank_frequency(tank["c_primary"], secondary)) / step,
        "tail_hz_per_a": (moved["tail"]["frequency"] - nominal["frequency"])
        / (moved["tail"]["tail"] - nominal["tail"]),
        "delay_s_per_v": buffer_delay,
    }
    parameters = {
        **tank, "c_fixed": fixed, **{f"c_bit{bit}": value for bit, value in enumerate(bits)},
        "vdd_nominal": vsupply,
        "rejection_dc": rejection_dc,
        "rejection_zero_hz": characterise.rejection_zero(rejection_dc, rejection_tone, TONE),
        "tail_a_per_v": tail_a_per_v, "tail_corner_hz": tail_corner_hz, "tail_share": share,
        **sensitivities,
    }
    model.save(parameters, directory / "model.json")
    pushing = (sensitivities["vtank_hz_per_v"] + sensitivities["buffer_hz_per_v"]) * rejection_dc \
        + sensitivities["tail_hz_per_a"] * tail_a_per_v

    # the model's own runs
    modelled = model.frequency(parameters, CHECK_CODE, directory)
    table = [model.frequency(parameters, code, directory) for code in range(32)]
    print("model frequency by code (MHz): " + " ".join(f"{value / 1e6:.2f}" for value in table), file=sys.stderr)
    target = round(TARGET_HZ / 16 * 256 / 40e6)
    searched = model.search(parameters, directory, target=target)
    if not searched["done"] or searched["error"]:
        raise measure.MeasurementError(f"the search around the model ended with done {searched['done']}, "
                                       f"error {searched['error']}")
    sideband = model.sideband(parameters, CHECK_CODE, directory, RIPPLE, TONE)
    print(f"search: code {searched['code']} at {searched['frequency'] / 1e6:.3f} MHz for a target of {target} "
          f"counts", file=sys.stderr)

    # power by block from the bench supplies, the regulator's own share from the whole circuit
    power = {
        "bias": vsupply * nominal["vbias"],
        "core": vsupply * nominal["vdd"] + level * (nominal["vcore"] + nominal["vpair"] + nominal["vtap"]),
        "bank": level * nominal["vbank"],
        "buffer": level * nominal["vbuffer"],
    }
    power["regulator"] = base["power"] - sum(power.values())

    name, seconds = simulate.longest_run()
    print(f"longest run {name}", file=sys.stderr)
    print(f"agreement_pct = {100 * abs(modelled - base['frequency']) / base['frequency']:.4f}")
    print(f"trim_error_mhz = {abs(searched['frequency'] - TARGET_HZ) / 1e6:.3f}")
    print(f"sideband_dbc = {sideband:.2f}")
    print(f"code_searched = {searched['code']}")
    print(f"f_check_mhz = {base['frequency'] / 1e6:.4f}")
    print(f"f_model_mhz = {modelled / 1e6:.4f}")
    print(f"rejection_dc_db = {-20 * math.log10(abs(rejection_dc)):.2f}")
    print(f"rejection_1mhz_db = {-20 * math.log10(rejection_tone):.2f}")
    print(f"vtank_mhz_per_v = {sensitivities['vtank_hz_per_v'] / 1e6:.4f}")
    print(f"buffer_supply_mhz_per_v = {sensitivities['buffer_hz_per_v'] / 1e6:.4f}")
    print(f"tail_mhz_per_ma = {sensitivities['tail_hz_per_a'] / 1e9:.4f}")
    print(f"bias_supply_mhz_per_v = {sensitivities['tail_hz_per_a'] * tail_a_per_v / 1e6:.4f}")
    print(f"buffer_delay_ps_per_v = {sensitivities['delay_s_per_v'] * 1e12:.3f}")
    print(f"pushing_mhz_per_v = {pushing / 1e6:.4f}")
    for block, value in power.items():
        print(f"power_{block}_mw = {value * 1e3:.3f}")
    print(f"power_mw = {base['power'] * 1e3:.3f}")
    print(f"cpu_s = {seconds:.1f}")
    print(f"cpu_total_s = {simulate.total_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, model.ModelError, characterise.CharacterisationError) as error:
        raise SystemExit(f"model: {error}")
