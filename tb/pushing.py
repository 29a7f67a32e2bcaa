"""Settled runs at both supply ends, fixed code, after reference trim."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from guitank import measure, reference, simulate, whole  # noqa: E402

LOW, HIGH = 1.62, 1.98


def main():
    env = simulate.environment()
    code = simulate.integer_parameter("code")
    # the rows read both ends only, while the recorded curve sweeps more points between them
    points = simulate.integer_parameter("points", default=2)
    # both ends share the step, so its offset of the frequency cancels in their difference (doc/failures.rst)
    step = simulate.integer_parameter("step_ps", default=20) * 1e-12
    if points < 2:
        raise simulate.SimulationError(f"pushing needs at least two supplies, not {points}")
    supplies = [round(LOW + (HIGH - LOW) * index / (points - 1), 4) for index in range(points)]
    directory = env["directory"]

    trim, _ = reference.trim_reference(env, directory)

    results = {}
    for vsupply in supplies:
        name = f"pushing_{vsupply:.3f}".replace(".", "p")
        probes = ("headroom",) if vsupply == LOW else ()
        waves = whole.settled(env, directory, name, vsupply, code, trim, step=step, probes=probes)
        steady = whole.settled_oscillation(waves, whole.ENABLE, whole.SETTLED_STOP, vsupply, env["vref"], name)
        results[vsupply] = steady
        if probes:
            inside = (waves["time"] >= steady["start"]) & (waves["time"] <= whole.SETTLED_STOP)
            headroom = float(waves["headroom"][inside].min())
        print(f"corner {env['corner']}, {env['temperature']} C, {vsupply} V, code {code}, trim {trim}: "
              f"{steady['frequency'] / 1e6:.4f} MHz, vtank {steady['vtank']:.5f} V", file=sys.stderr)

    low, high = results[LOW], results[HIGH]
    delta = abs(high["frequency"] - low["frequency"])
    name, seconds = simulate.longest_run()
    print(f"pass device vsd - vdsat at {LOW} V, least while oscillating: {headroom * 1e3:.1f} mV; "
          f"longest run {name}", file=sys.stderr)
    if points > 2:
        for vsupply in supplies:
            print(f"shift_{vsupply * 1e3:.0f}mv_khz = {(results[vsupply]['frequency'] - low['frequency']) / 1e3:.3f}")

    print(f"delta_f_mhz = {delta / 1e6:.4f}")
    print(f"delta_vtank_mv = {(high['vtank'] - low['vtank']) * 1e3:.3f}")
    print(f"pass_headroom_mv = {headroom * 1e3:.1f}")
    print(f"vtank_drift_mv = {max(low['vtank_drift_mv'], high['vtank_drift_mv']):.3f}")
    print(f"amplitude_drift_pct = {max(low['amplitude_drift_pct'], high['amplitude_drift_pct']):.3f}")
    print(f"cpu_s = {seconds:.1f}")
    print(f"cpu_total_s = {simulate.total_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        raise SystemExit(f"pushing: {error}")
