"""A 100 uA load step on vtank with the core oscillating, after reference trim."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from guitank import measure, reference, simulate, whole  # noqa: E402

LOAD = 100e-6
# the window before the step opened at most 68 ns after the enable; 300 ns after the step hold the ringing,
# and the final level, read over their last fifth, moved the ratio by less than 0.9% against 400 ns
START = 150e-9
STOP = 450e-9


def main():
    env = simulate.environment()
    code = simulate.integer_parameter("code")
    directory = env["directory"]
    trim, _ = reference.trim_reference(env, directory)

    # the loop only sees the carrier as a load, so a 40 ps step serves (doc/failures.rst gives the convergence run)
    step = simulate.integer_parameter("step_ps", default=40) * 1e-12
    load = whole.pwl("iload", "xguitank.vtank 0", [(0, 0), (START, 0), (START + 1e-9, LOAD)])
    waves = whole.settled(env, directory, "load_step", env["vdd"], code, trim, stop=STOP, step=step,
                          sources=[load])
    time = waves["time"]
    opened, _ = whole.window(waves, whole.ENABLE, START)
    crossings = measure.rising_crossings(time, waves["drainp"] - waves["drainn"], opened, STOP)
    means = measure.cycle_means(time, waves["vtank"], crossings)
    begins = crossings[:-1]
    before = means[begins < START].mean()
    after = begins >= START
    final = means[begins >= STOP - 0.2 * (STOP - START)].mean()
    deviation = means[after] - final
    ratio = measure.ringing(deviation)
    name, seconds = simulate.longest_run()
    print(f"corner {env['corner']}, code {code}: vtank {before:.5f} V before the step, {final:.5f} V after, "
          f"first excursion {np.abs(deviation).max() * 1e3:.3f} mV; longest run {name}", file=sys.stderr)

    print(f"overshoot_pct = {ratio * 100:.2f}")
    print(f"dip_mv = {np.abs(deviation).max() * 1e3:.3f}")
    print(f"shift_mv = {(final - before) * 1e3:.4f}")
    print(f"cpu_s = {seconds:.1f}")
    print(f"cpu_total_s = {simulate.total_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        raise SystemExit(f"load_step: {error}")
