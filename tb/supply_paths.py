"""Frequency against each path from the supply into the oscillating core, settled runs at fixed codes."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from guitank import measure, paths, reference, simulate  # noqa: E402
from guitank.paths import BLOCKS, ENABLE, VDD, VTANK, reference_current  # noqa: E402

CODES = (0, 16, 31)
VTANK_STEP = 0.01
SUPPLIES = (1.62, 1.98)
TAIL_STEP = 0.05

STOP = 300e-9
CYCLES = 200
SETTLED = 0.01
JOBS = 2


def settled(waves, name):
    """Frequency and swing over the cycles after the drain swing stays within 1% of its final value."""
    time = waves["time"]
    begins, swings = measure.cycle_swings(time, waves["drain"], ENABLE, time[-1])
    final = swings[-20:].mean()
    outside = np.nonzero(np.abs(swings / final - 1) > SETTLED)[0]
    if outside.size == 0 or outside[-1] + 1 >= len(begins):
        raise measure.MeasurementError(f"{name}: the drain swing never settles within {SETTLED:.0%}")
    start = begins[outside[-1] + 1]
    middle = (start + time[-1]) / 2
    return {
        "frequency": measure.frequency(time, waves["out"], start, time[-1], CYCLES),
        "drift": measure.frequency(time, waves["out"], middle, time[-1], CYCLES // 2)
        - measure.frequency(time, waves["out"], start, middle, CYCLES // 2),
        "swing": final,
        "start": start,
        "itail": measure.mean(time, waves["itail"], start, time[-1]),
    }


def oscillate(env, directory, name, code, trim, settings):
    result = settled(paths.transient(env, directory, name, code, trim, settings, STOP), name)
    print(f"{name}: {result['frequency'] / 1e6:.4f} MHz, {result['swing'] * 1e3:.1f} mVpp at the drains, "
          f"settled at {result['start'] * 1e9:.1f} ns, second half {result['drift'] / 1e3:+.1f} kHz, "
          f"itail {result['itail'] * 1e6:.3f} uA", file=sys.stderr)
    return result


def cases(currents):
    """Settings of every run at one code, by name."""
    nominal = currents[VDD]
    bench = {"itail": nominal}
    table = {
        "nominal": bench,
        "vtank_low": {**bench, "vtank": VTANK - VTANK_STEP, **{block: VTANK - VTANK_STEP for block in BLOCKS}},
        "vtank_high": {**bench, "vtank": VTANK + VTANK_STEP, **{block: VTANK + VTANK_STEP for block in BLOCKS}},
        "bias_low": {"bias": SUPPLIES[0]},
        "bias_high": {"bias": SUPPLIES[1]},
        "tail_supply_low": {"itail": currents[SUPPLIES[0]]},
        "tail_supply_high": {"itail": currents[SUPPLIES[1]]},
        "tail_low": {"itail": nominal * (1 - TAIL_STEP)},
        "tail_high": {"itail": nominal * (1 + TAIL_STEP)},
    }
    for block in BLOCKS:
        table[f"{block}_high"] = {**bench, block: VTANK + VTANK_STEP}
    return table


def main():
    env = simulate.environment()
    directory = env["directory"]
    paths.copy_top_level(directory)
    codes = [simulate.integer_parameter("code")] if os.environ.get("SIGNOFF_CODE") else CODES

    trim, _ = reference.trim_reference(env, directory)
    currents = {supply: reference_current(env, directory, trim, supply) for supply in (SUPPLIES[0], VDD, SUPPLIES[1])}
    print(f"trim {trim}: " + ", ".join(f"{current * 1e6:.3f} uA at {supply} V" for supply, current in currents.items()),
          file=sys.stderr)

    table = cases(currents)
    jobs = [(f"code{code}_{case}", code, settings) for code in codes for case, settings in table.items()]
    with ThreadPoolExecutor(JOBS) as pool:
        futures = {name: pool.submit(oscillate, env, directory, name, code, trim, settings)
                   for name, code, settings in jobs}
        results = {name: future.result() for name, future in futures.items()}

    tail_percent = 100 * (currents[SUPPLIES[1]] - currents[SUPPLIES[0]]) / currents[VDD]
    span = SUPPLIES[1] - SUPPLIES[0]
    print(f"itail moves {tail_percent:+.3f}% from {SUPPLIES[0]} to {SUPPLIES[1]} V of bias supply")
    columns = ["code", "f (MHz)", "swing (mVpp)", "vtank (MHz/V)", "bias supply (MHz/V)",
               "itail from supply (MHz/V)", "itail (MHz/%)", "swing (mV/%)",
               *(f"{block} (MHz/V)" for block in BLOCKS)]
    print("| " + " | ".join(columns) + " |")
    print("|" + "---|" * len(columns))
    for code in codes:
        frequency = {case: results[f"code{code}_{case}"]["frequency"] / 1e6 for case in table}
        swing = {case: results[f"code{code}_{case}"]["swing"] * 1e3 for case in table}
        figures = {
            "vtank_mhz_per_v": (frequency["vtank_high"] - frequency["vtank_low"]) / (2 * VTANK_STEP),
            "bias_supply_mhz_per_v": (frequency["bias_high"] - frequency["bias_low"]) / span,
            "tail_supply_mhz_per_v": (frequency["tail_supply_high"] - frequency["tail_supply_low"]) / span,
            "tail_mhz_per_pct": (frequency["tail_high"] - frequency["tail_low"]) / (200 * TAIL_STEP),
            "swing_mv_per_pct": (swing["tail_high"] - swing["tail_low"]) / (200 * TAIL_STEP),
        }
        for block in BLOCKS:
            figures[f"{block}_mhz_per_v"] = (frequency[f"{block}_high"] - frequency["nominal"]) / VTANK_STEP
        cells = [f"{code}", f"{frequency['nominal']:.3f}", f"{swing['nominal']:.1f}",
                 *(f"{value:.2f}" for value in figures.values())]
        print("| " + " | ".join(cells) + " |")
        suffix = f"_code{code}" if len(codes) > 1 else ""
        for key, value in figures.items():
            print(f"{key}{suffix} = {value:.4f}")


if __name__ == "__main__":
    main()
