"""Power-down current and wake time: supply ramp with pd and en high, pd toggled twice, after reference trim."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from guitank import measure, reference, simulate, whole  # noqa: E402

# first wake, counted from time zero, and the length of the second power-down
FIRST_WAKE = 2.5e-6
DOWN = 2.5e-6

# the current is read over the last part of each power-down, once every node has discharged
READ = 0.5e-6
KEEP = READ + 50e-9

# coarse run of the same wake with en low, long enough for the slowest corner to become ready
COARSE_WAKE = 6e-6

# oscillation kept after the macro is ready, and the kicks that start the core; the swing reached 400 mVpp
# at most 34 ns after ready
ON = 70e-9
KICKS = (3e-9, 20e-9)

# the fine run of the first wake goes on past pd rising, to see the core stop
AFTER = 50e-9


def drawn(vectors, start, stop):
    """Mean currents from the supply and from vref over a window."""
    return tuple(measure.mean(vectors["time"], -vectors[f"i({source})"], start, stop)
                 for source in ("vsupply", "vreference"))


def max_between(vectors, name, start, stop):
    time, values = vectors["time"], vectors[name]
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise measure.MeasurementError(f"no samples of {name} from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    return float(values[inside].max())


def main():
    env = simulate.environment()
    code = simulate.integer_parameter("code")
    directory = env["directory"]
    vsupply = env["vdd"]

    trim, untrimmed = reference.trim_reference(env, directory)
    print(f"corner {env['corner']}, {vsupply} V, {env['temperature']} C, code {code}, "
          f"trim {trim} from {untrimmed:.2f} uA", file=sys.stderr)

    # when the macro is ready after a wake, from a coarse run with the core held off
    sources = [whole.enable_source(vsupply, []), whole.kick_source([]),
               whole.powerdown_source(vsupply, [FIRST_WAKE], high_at_start=True)]
    coarse, _ = whole.transient(env, directory, "wake_coarse", vsupply, code, trim, sources,
                                FIRST_WAKE + COARSE_WAKE, whole.COARSE_STEP, held=0)
    ready = measure.rising_crossings(coarse["time"], coarse["ready"], FIRST_WAKE, coarse["time"][-1],
                                     0.5 * vsupply)
    if ready.size == 0 or coarse["ready"][-1] < 0.9 * vsupply:
        raise measure.MeasurementError(f"the macro is not ready {COARSE_WAKE * 1e6:.1f} us after pd falls")
    to_ready = float(ready[-1]) - FIRST_WAKE
    print(f"coarse run: ready {to_ready * 1e6:.3f} us after pd falls", file=sys.stderr)

    # en high throughout, so only the macro's own ready holds the core off through each wake
    down = FIRST_WAKE + to_ready + ON
    second = down + DOWN
    stop = second + to_ready + ON
    kicks = [wake + to_ready + delay for wake in (FIRST_WAKE, second) for delay in KICKS]

    def sources(origin):
        return [whole.enable_source(vsupply, [], True, origin), whole.kick_source(kicks, origin),
                whole.powerdown_source(vsupply, [FIRST_WAKE, down, second], True, origin)]

    # each wake runs at the fine step from just before the macro is ready, continuing a coarse run of the rest
    first_state = whole.state(env, directory, "wake_first_state", vsupply, code, trim, sources(0.0),
                              FIRST_WAKE + to_ready - whole.HANDOVER_LEAD, keep=FIRST_WAKE - KEEP)
    first, _ = whole.transient(env, directory, "wake_first", vsupply, code, trim, sources(first_state["time"]),
                               down + AFTER, initial=first_state)
    second_state = whole.state(env, directory, "wake_second_state", vsupply, code, trim, sources(0.0),
                               second + to_ready - whole.HANDOVER_LEAD, keep=second - KEEP)
    last, _ = whole.transient(env, directory, "wake_second", vsupply, code, trim, sources(second_state["time"]),
                              stop, initial=second_state)

    currents = [drawn(run["vectors"], wake - READ, wake)
                for run, wake in ((first_state, FIRST_WAKE), (second_state, second))]
    # the coarse runs hold the whole wake up to the fine run, where steer must stay at vss with en high
    held = [max_between(run["vectors"], "v(xguitank.steer)", wake, run["time"])
            for run, wake in ((first_state, FIRST_WAKE), (second_state, second))]
    wakes = []
    for waves, wake, end in ((first, FIRST_WAKE, down), (last, second, float(last["time"][-1]))):
        time = waves["time"]
        if measure.rising_crossings(time, waves["steer"], time[0], end, 0.6).size == 0:
            raise measure.MeasurementError(f"the core is never steered on after the wake at {wake * 1e6:.3f} us")
        # the core is off before the fine run starts, so the swing time counts on from there
        wakes.append(float(time[0]) - wake + whole.swing_time(waves, float(time[0]), end))
    stress, device, terminals = max(whole.core_stress(first), whole.core_stress(last), whole.core_stress(coarse))
    name, seconds = simulate.longest_run()
    print(f"power-down supply current {currents[0][0] * 1e6:.4f} and {currents[1][0] * 1e6:.4f} uA, vref "
          f"{currents[0][1] * 1e6:.4f} and {currents[1][1] * 1e6:.4f} uA; wake {wakes[0] * 1e6:.3f} and "
          f"{wakes[1] * 1e6:.3f} us; steer at most {held[0] * 1e3:.2f} and {held[1] * 1e3:.2f} mV before ready; "
          f"stress on {device} {terminals[0]}-{terminals[1]}; longest run {name}", file=sys.stderr)

    print(f"pd_current_ua = {max(current for current, _ in currents) * 1e6:.4f}")
    print(f"pd_vref_ua = {max(vref_current for _, vref_current in currents) * 1e6:.4f}")
    print(f"wake_us = {max(wakes) * 1e6:.3f}")
    print(f"steer_held_mv = {max(held) * 1e3:.3f}")
    print(f"stress_v = {stress:.4f}")
    print(f"cpu_s = {seconds:.1f}")
    print(f"cpu_total_s = {simulate.total_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        raise SystemExit(f"wake: {error}")
