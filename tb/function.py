"""Whole circuit from power-up: trim, ramp, enable, disable, enable."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from guitank import measure, reference, simulate, whole  # noqa: E402


def main():
    env = simulate.environment()
    code = simulate.integer_parameter("code")
    early = simulate.integer_parameter("early", default=0)
    # vtank still creeps after the first window opens, and the step at the second enable grows with the time on,
    # so a row with a thin margin may hold the core on for longer (doc/failures.rst)
    first_on = simulate.integer_parameter("first_on_ns", default=round(whole.FIRST_ON * 1e9)) / 1e9
    if first_on < whole.FIRST_ON:
        raise simulate.SimulationError(f"first_on_ns must be at least {whole.FIRST_ON * 1e9:.0f}")
    directory = env["directory"]
    vsupply = env["vdd"]

    trim, untrimmed = reference.trim_reference(env, directory)
    print(f"corner {env['corner']}, {vsupply} V, {env['temperature']} C, code {code}, "
          f"trim {trim} from {untrimmed:.2f} uA, en {'high through the ramp' if early else 'low until settled'}",
          file=sys.stderr)

    # enable as soon as vtank has settled and the macro is ready, as a coarse run of the same ramp finds it
    settle, vtank_final, ready, ramp = whole.power_up(env, directory, "function", vsupply, code, trim)
    print(f"power-up: ready at {ready * 1e6:.3f} us, vtank within 0.8 mV at {settle * 1e6:.3f} us", file=sys.stderr)
    first = max(settle, ready) + 10e-9
    kicked = (ready if early else first) + whole.KICK_DELAY
    disable = first + first_on
    second = disable + whole.OFF
    stop = second + whole.SECOND_ON
    edges = [disable, second] if early else [first, disable, second]

    # the ramp runs at the coarse step, and the fine step takes over just before the core can start
    handover = (ready if early else first) - whole.HANDOVER_LEAD

    def sources(origin):
        return [whole.enable_source(vsupply, edges, early, origin),
                whole.kick_source([kicked, second + whole.KICK_DELAY], origin)]

    initial = whole.state(env, directory, "function_state", vsupply, code, trim, sources(0.0), handover)
    waves, _ = whole.transient(env, directory, "function", vsupply, code, trim, sources(handover), stop,
                               initial=initial)

    time = waves["time"]
    stop = float(time[-1])
    if early:
        # the core starts when the macro's own ready steers the tail, so its swing time counts from there
        first = float(measure.rising_crossings(time, waves["steer"], time[0], disable, 0.6)[0])
        print(f"en high through the ramp: the tail is steered into the pair at {first * 1e6:.3f} us, "
              f"vtank {float(np.interp(first, time, waves['vtank'])):.4f} V", file=sys.stderr)
    else:
        at_enable = float(np.interp(first, time, waves["vtank"]))
        if abs(at_enable - vtank_final) > whole.SETTLED_VOLTS:
            raise measure.MeasurementError(
                f"vtank is {at_enable:.4f} V at the enable, not within 1 mV of its settled {vtank_final:.4f} V")
        print(f"vtank settles at {vtank_final:.4f} V, {at_enable:.4f} V at the enable", file=sys.stderr)

    steady = whole.settled_oscillation(waves, first, disable, vsupply, env["vref"], "first enable")
    swing_first = whole.swing_time(waves, first, disable)
    swing_second = whole.swing_time(waves, second, stop)
    stress, device, terminals = max(whole.core_stress(waves), whole.core_stress(ramp))
    ratio, phase = measure.third_harmonic(time, waves["drainp"] - waves["drainn"],
                                          disable - whole.HARMONIC_CYCLES / steady["frequency"] - 1e-9,
                                          steady["frequency"], whole.HARMONIC_CYCLES)
    gate_step, lift, pair_current, pair_settle = whole.tail_step(waves, first, steady["start"], disable)
    # with en high through the ramp, the first start comes while vtank still settles, so only en's own edge counts
    vtank_step = whole.supply_step(waves, second, stop)
    if not early:
        vtank_step = max(vtank_step, whole.supply_step(waves, first, disable))
    kick = whole.kick_size(waves, kicked)
    name, seconds = simulate.longest_run()
    print(f"swing time {swing_first * 1e9:.2f} and {swing_second * 1e9:.2f} ns, stress on {device} "
          f"{terminals[0]}-{terminals[1]}, kick {kick * 1e3:.3f} mV, longest run {name}", file=sys.stderr)

    print(f"f_mhz = {steady['frequency'] / 1e6:.3f}")
    print(f"swing_mvpp = {steady['swing'] * 1e3:.1f}")
    print(f"t_swing_ns = {max(swing_first, swing_second) * 1e9:.2f}")
    print(f"power_mw = {steady['power'] * 1e3:.3f}")
    print(f"stress_v = {stress:.4f}")
    print(f"h3_ratio = {ratio:.4f}")
    print(f"h3_phase_deg = {phase:.1f}")
    print(f"tail_gate_step_mv = {gate_step * 1e3:.4f}")
    print(f"tail_lift_mv = {lift * 1e3:.2f}")
    print(f"pair_current_ma = {pair_current * 1e3:.4f}")
    print(f"pair_settle_ns = {pair_settle * 1e9:.1f}")
    print(f"vtank_step_mv = {vtank_step * 1e3:.3f}")
    print(f"vtank_drift_mv = {steady['vtank_drift_mv']:.3f}")
    print(f"amplitude_drift_pct = {steady['amplitude_drift_pct']:.3f}")
    print(f"kick_mv = {kick * 1e3:.3f}")
    print(f"cpu_s = {seconds:.1f}")
    print(f"cpu_total_s = {simulate.total_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        raise SystemExit(f"function: {error}")
