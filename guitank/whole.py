"""Whole-circuit transients and the measurements on them."""

import sys

import numpy as np

from guitank import measure, simulate, trim

STEP = 10e-12
RAMP = 200e-9
COARSE_STEP = 1e-9
# the slowest corner settled 1.9 us into the power-up, and its last 0.5 us must find vtank still
COARSE_STOP = 3.5e-6
EDGE = 100e-12
THRESHOLD = 0.4
SETTLED_VOLTS = 1e-3

# the coarse power-up's settling point is taken a little tighter, so that the fine run is within 1 mV at the enable
ENABLE_VOLTS = 0.8e-3
SETTLED_FRACTION = 0.01
HARMONIC_CYCLES = 40

# a 40 ps triangle of 40 uA is 0.8 fC, about 0.5 mV on a drain
KICK_DELAY = 3e-9
KICK_WIDTH = 40e-12
KICK = 40e-6

# a fine run takes over from a coarse one this long before an enable
HANDOVER_LEAD = 30e-9

# settled runs enable shortly after the operating point; their window opened at most 67 ns after the enable
# when read to 200 ns, and 120 ns leaves it more than the 100 cycles that the frequency needs
# (doc/failures.rst gives the convergence runs of these lengths)
ENABLE = 2e-9
SETTLED_STOP = 120e-9

# function run, counted from the enable that follows the power-up: the first window opened at most 83 ns
# after the enable when read to 250 ns, the swing held 400 mVpp at most 33 ns after an enable, and the
# vtank step after the second enable peaked at most 45 ns after it
FIRST_ON = 140e-9
OFF = 30e-9
SECOND_ON = 70e-9

BIAS_STARTED_UA = 50.0
FILTER_MATCH_MV = 1.0

STRESS_NODES = sorted({node for nodes in simulate.CORE_DEVICES.values() for node in nodes if node != "0"})
# the tail reaches the pair through the two primary halves, while the dummy's share never leaves vtank
PRIMARY = ("l.xguitank.xtransformer.lprimaryp", "l.xguitank.xtransformer.lprimaryn")
PAIR_CURRENT = f"i({PRIMARY[1]}) - i({PRIMARY[0]})"
PASS = "@m.xguitank.xregulator.xpass.msky130_fd_pr__pfet_01v8"
PROBES = {
    "headroom": (f"{PASS}[vds] {PASS}[vdsat]", f"abs({PASS}[vds]) - abs({PASS}[vdsat])"),
    "supply": ("v(vdd)", "v(vdd)"),
}

OPERATING_CHECKS = {
    "op_itest_ua": "i(vtester) * 1e6",
    "op_filter_mv": "(v(xguitank.xmirror.filtered) - v(xguitank.itail)) * 1e3",
}

# nodes of the fixture that only the supply's voltage sources and its inductor touch
HELD_NODES = {"v(rail_source)", "v(rail)"}

# ports of the top level keep the fixture's names, inner nets carry the instance name
TOP_PORTS = {"vdd", "vref", "en", "itest", "outp", "outn"}


def vector(node):
    return f"v({node})" if node in TOP_PORTS else f"v(xguitank.{node})"


def pwl(name, nodes, points, origin=0.0):
    """A piecewise-linear source; with an origin, shifted for a run that continues another from there."""
    if origin:
        start = float(np.interp(origin, [time for time, _ in points], [value for _, value in points]))
        points = [(0.0, start)] + [(time - origin, value) for time, value in points if time > origin]
    return f"{name} {nodes} pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def logic_source(name, node, vsupply, edges, high_at_start=False, origin=0.0):
    """A vdd-level input toggled at each edge; high_at_start holds it high through the supply ramp."""
    points = [(0.0, 0.0), (RAMP, vsupply)] if high_at_start else [(0.0, 0.0)]
    level = vsupply if high_at_start else 0.0
    for edge in edges:
        points += [(edge, level), (edge + EDGE, vsupply - level)]
        level = vsupply - level
    return pwl(name, f"{node} 0", points, origin)


def enable_source(vsupply, edges, early=False, origin=0.0):
    return logic_source("venable", "enable", vsupply, edges, early, origin)


def powerdown_source(vsupply, edges=(), high_at_start=False, origin=0.0):
    return logic_source("vpowerdown", "powerdown", vsupply, edges, high_at_start, origin)


def kick_source(times, origin=0.0):
    points = [(0.0, 0.0)]
    for time in sorted(times):
        points += [(time, 0.0), (time + KICK_WIDTH / 2, KICK), (time + KICK_WIDTH, 0.0)]
    return pwl("ikick", "0 xguitank.drainp", points, origin)


def state(env, directory, name, vsupply, code, trim_code, sources, stop, step=COARSE_STEP, held=0, keep=None):
    """Run to stop and keep its last point, for a finer run that continues from there.

    Every vector is stored, so the state holds the inductor currents too, but
    only from keep (the last few points by default); the stored vectors come
    back under "vectors".
    """
    data = f"{name}.raw"
    keep = max(stop - 3 * step, 0) if keep is None else keep
    if not any(source.startswith("vpowerdown ") for source in sources):
        sources = [*sources, powerdown_source(vsupply)]
    control = ["set filetype=binary", f"tran {step:.9g} {stop:.9g} {keep:.9g} {step:.9g}", f"write {data} all"]
    values = {"held": held, "vsupply": vsupply, "code": code, "trim": trim_code, "tramp": RAMP,
              "ripple": 0.0, "tone": 1e6}
    deck = simulate.whole_circuit(env["header"], env["netlist"],
                                  {key: f"{value:.6g}" for key, value in values.items()}, control,
                                  extra=sources)
    simulate.run(directory, name, deck)
    return continuation(directory / data)


def continuation(path):
    """Initial conditions that continue a run from the last point of its rawfile.

    Every circuit node voltage becomes an .ic line and every inductor
    current an altered ic, for a run with uic, which would otherwise start
    every inductor at zero current.  ngspice takes no .ic on the body nodes
    inside the transistor models (their names hold a #), so those start at
    zero.  The fixture's supply nodes are held by their sources, and the KLU
    solver takes no .ic there, because no device puts an entry on their
    matrix diagonal.
    """
    names, _, data = measure.read_raw(path)
    lines, alters = [], []
    for name, value in zip(names, data[-1]):
        if "#" in name or name in HELD_NODES:
            continue
        if name.startswith("v(") and name.endswith(")"):
            lines.append(f".ic {name}={value:.12g}")
        elif name.startswith("i(l") and name.endswith(")"):
            alters.append(f"alter @{name[2:-1]}[ic] = {value:.12g}")
    if not lines:
        raise measure.MeasurementError(f"{path} holds no node voltage")
    return {"time": float(data[-1, 0]), "lines": lines, "alters": alters,
            "vectors": {name: data[:, index] for index, name in enumerate(names)}}


def transient(env, directory, name, vsupply, code, trim_code, sources, stop, step=STEP,
              held=1, probes=(), checks=None, ripple=0.0, tone=1e6, initial=None):
    """One whole-circuit transient; returns the waveforms and, with checks, the operating point values.

    held = 1 starts every source at its final level from a solved operating
    point; held = 0 ramps the supply from zero, so the only operating point is
    the unpowered one at time zero.  initial, a state from state(), starts
    the run there instead, with every source at its final level and the
    time counted from the state's; the sources must be shifted to match.
    """
    checks = checks or {}
    if initial and (checks or ripple):
        raise measure.MeasurementError("a continued run solves no operating point and takes no ripple")
    data = f"{name}.raw"
    nodes = " ".join(vector(node) for node in STRESS_NODES)
    saved = " ".join(PROBES[probe][0] for probe in probes)
    control = ["set numdgt=7", "set filetype=binary"]
    if checks:
        control += ["op", *[f"let {key} = {expression}" for key, expression in checks.items()],
                    *[f'echo "{key} = $&{key}"' for key in checks]]
    control += [
        "save v(outp) v(outn) i(vsupply) i(vreference) v(xguitank.vtank) v(xguitank.ready) "
        f"{nodes} i({PRIMARY[0]}) i({PRIMARY[1]}) {saved}",
        *(initial["alters"] if initial else []),
        f"tran {step:.9g} {stop - (initial['time'] if initial else 0.0):.9g} 0 {step:.9g}{' uic' if initial else ''}",
        "let out = v(outp)-v(outn)",
        "let isupply = -i(vsupply)",
        "let ireference = -i(vreference)",
        f"let paircurrent = {PAIR_CURRENT}",
        *[f"let {probe} = {PROBES[probe][1]}" for probe in probes],
        f"write {data} out isupply ireference v(xguitank.vtank) v(xguitank.ready) paircurrent {nodes} "
        f"{' '.join(probes)}",
    ]
    values = {"held": held, "vsupply": vsupply, "code": code, "trim": trim_code, "tramp": RAMP,
              "ripple": ripple, "tone": tone}
    if not any(source.startswith("vpowerdown ") for source in sources):
        sources = [*sources, powerdown_source(vsupply, origin=initial["time"] if initial else 0.0)]
    if initial:
        values["held"] = 1
        sources = [*sources, *initial["lines"]]
    deck = simulate.whole_circuit(env["header"], env["netlist"],
                                  {key: f"{value:.6g}" for key, value in values.items()}, control,
                                  extra=sources)
    output = simulate.run(directory, name, deck)
    names = ["out", "isupply", "ireference", "vtank", "ready", "paircurrent"] + STRESS_NODES + list(probes)
    columns = measure.read_vectors(directory / data, names)
    columns["time"] = columns.pop("scale") + (initial["time"] if initial else 0.0)
    return columns, {key: trim.read_value(output, key) for key in checks}


def settled(env, directory, name, vsupply, code, trim_code, stop=SETTLED_STOP, step=STEP,
            probes=(), sources=(), ripple=0.0):
    """Enable from a solved operating point with en low, after checking that state.

    The operating point must show the bias running and the filtered tail gate
    at its mirror reference, the state that the precharged power-up reaches.
    """
    sources = [enable_source(vsupply, [ENABLE]), kick_source([ENABLE + KICK_DELAY]), *sources]
    waves, values = transient(env, directory, name, vsupply, code, trim_code, sources, stop, step,
                              probes=probes, checks=OPERATING_CHECKS, ripple=ripple)
    if values["op_itest_ua"] < BIAS_STARTED_UA:
        raise measure.MeasurementError(
            f"{name}: the bias sits in its zero-current state (itest {values['op_itest_ua']:.2f} uA)")
    if abs(values["op_filter_mv"]) > FILTER_MATCH_MV:
        raise measure.MeasurementError(
            f"{name}: the filtered tail gate is {values['op_filter_mv']:.3f} mV off its mirror reference")
    print(f"{name}: operating point itest {values['op_itest_ua']:.2f} uA, filtered tail gate "
          f"{values['op_filter_mv']:.4f} mV from the mirror", file=sys.stderr)
    return waves


def power_up(env, directory, name, vsupply, code, trim_code):
    """Coarse supply ramp with the core disabled.

    Returns when vtank settles within 0.8 mV, its settled level, and when
    the macro's ready signal rises.
    """
    waves, _ = transient(env, directory, f"{name}_power_up", vsupply, code, trim_code,
                         [enable_source(vsupply, []), kick_source([])], COARSE_STOP, COARSE_STEP, held=0)
    time, vtank = waves["time"], waves["vtank"]
    late = time >= time[-1] - 500e-9
    final = float(vtank[late].mean())
    if vtank[late].max() - vtank[late].min() > 0.2 * SETTLED_VOLTS:
        raise measure.MeasurementError(f"{name}: vtank still moves at the end of the power-up")
    outside = np.nonzero(np.abs(vtank - final) > ENABLE_VOLTS)[0]
    if outside.size == 0:
        raise measure.MeasurementError(f"{name}: vtank never left zero")
    # the logic may glitch while the supply is still below a threshold, so the last edge counts
    ready = measure.rising_crossings(time, waves["ready"], 0, time[-1], 0.5 * vsupply)
    if ready.size == 0 or waves["ready"][-1] < 0.9 * vsupply:
        raise measure.MeasurementError(f"{name}: ready is not high at the end of the power-up")
    return float(time[outside[-1] + 1]), final, float(ready[-1]), waves


def window(waves, enable, stop):
    """Settled window after an enable: from where vtank and the amplitude have settled to stop."""
    time = waves["time"]
    drain = waves["drainp"] - waves["drainn"]
    begins, swings = measure.cycle_swings(time, drain, enable, stop)
    crossings = measure.rising_crossings(time, drain, enable, stop)
    levels = measure.cycle_means(time, waves["vtank"], crossings)
    start = measure.settled_start(begins, swings, levels, SETTLED_VOLTS, SETTLED_FRACTION)
    inside = begins >= start
    return start, {
        "vtank_drift_mv": float(np.ptp(levels[inside]) * 1e3),
        "amplitude_drift_pct": float(np.ptp(swings[inside]) / swings[inside].mean() * 100),
    }


def oscillation(waves, start, stop, vsupply, vref):
    """Frequency, smallest swing and power over a window of steady oscillation."""
    time, out = waves["time"], waves["out"]
    power = vsupply * measure.mean(time, waves["isupply"], start, stop) \
        + vref * measure.mean(time, waves["ireference"], start, stop)
    return {
        "frequency": measure.frequency(time, out, start, stop),
        "swing": measure.swing(time, out, start, stop),
        "power": power,
        "vtank": measure.mean(time, waves["vtank"], start, stop),
    }


def settled_oscillation(waves, enable, stop, vsupply, vref, name):
    start, drifts = window(waves, enable, stop)
    result = oscillation(waves, start, stop, vsupply, vref)
    result.update(drifts, start=start)
    print(f"{name}: window opens {(start - enable) * 1e9:.1f} ns after the enable, vtank drift "
          f"{drifts['vtank_drift_mv']:.3f} mV, amplitude drift {drifts['amplitude_drift_pct']:.3f}% over it",
          file=sys.stderr)
    return result


def kick_size(waves, kick):
    """Differential drain excursion in the 200 ps after a kick."""
    time = waves["time"]
    drain = waves["drainp"] - waves["drainn"]
    before = drain[(time >= kick - 1e-9) & (time <= kick)]
    after = drain[(time >= kick) & (time <= kick + 200e-12)]
    if before.size == 0 or after.size == 0:
        raise measure.MeasurementError("no samples around the kick")
    return float(np.abs(after - before.mean()).max())


def tail_step(waves, enable, start, stop):
    """Move of the filtered tail gate and of the tail node at an enable, and when the pair's current settles.

    The gate and node moves are the settled level less the level before the
    enable; the pair's current settles once its cycle means stay within 1% of
    their final value.
    """
    time = waves["time"]
    moves = [measure.mean(time, waves[node], start, stop) - measure.mean(time, waves[node], enable - 20e-9, enable)
             for node in ("xmirror.filtered", "tail")]
    after = measure.mean(time, waves["paircurrent"], start, stop)
    crossings = measure.rising_crossings(time, waves["drainp"] - waves["drainn"], enable, stop)
    means = measure.cycle_means(time, waves["paircurrent"], crossings)
    outside = np.nonzero(np.abs(means - after) > 0.01 * abs(after))[0]
    settle = 0.0 if outside.size == 0 else float(crossings[outside[-1] + 1] - enable)
    return moves[0], moves[1], after, settle


def supply_step(waves, enable, stop):
    """Largest move of the cycle-averaged vtank after an enable, from its level before."""
    time = waves["time"]
    before = measure.mean(time, waves["vtank"], enable - 20e-9, enable)
    crossings = measure.rising_crossings(time, waves["out"], enable + 1e-9, stop)
    if crossings.size < 2:
        crossings = np.linspace(enable, stop, 200)
    means = measure.cycle_means(time, waves["vtank"], crossings)
    return float(np.abs(means - before).max())


def core_stress(waves):
    return measure.stress({node: waves[node] for node in STRESS_NODES}, simulate.CORE_DEVICES)


def swing_time(waves, enable, stop):
    return measure.settling_time(waves["time"], waves["out"], enable, stop, THRESHOLD)
