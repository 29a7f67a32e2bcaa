"""Whole-circuit transients: power-up, enable and the measurements on them."""

import sys

import numpy as np

from guitank import measure, simulate

POWER_UP = 3e-6
POWER_UP_STEP = 1e-9
STEP = 10e-12
KICK = 2e-3
KICK_DELAY = 15e-9
THRESHOLD = 0.4
SETTLED_VOLTS = 2e-3

SEQUENCES = {
    # enable, disable and enable again
    "function": {"ten1": 5e-9, "tdis": 125e-9, "ten2": 155e-9, "tstop": 310e-9},
    # one enable
    "settled": {"ten1": 5e-9, "tdis": 1e-6, "ten2": 1.1e-6, "tstop": 160e-9},
}

STRESS_NODES = sorted({node for nodes in simulate.CORE_DEVICES.values() for node in nodes if node != "0"})

# ports of the top level keep the fixture's names, inner nets carry the instance name
TOP_PORTS = {"vdd", "vref", "en", "itest", "outp", "outn"}


def vector(node):
    return f"v({node})" if node in TOP_PORTS else f"v(xguitank.{node})"


def raw_name(node):
    return node if node in TOP_PORTS else f"xguitank.{node}"


def parameters(held, vsupply, code, trim, timing):
    values = {
        "held": held, "vsupply": vsupply, "code": code, "trim": trim,
        "tramp": 200e-9, "ten1": timing["ten1"], "tdis": timing["tdis"], "ten2": timing["ten2"],
        "tkick1": timing["ten1"] + KICK_DELAY, "tkick2": timing["ten2"] + KICK_DELAY, "kick": KICK,
    }
    return {key: f"{value:.6g}" for key, value in values.items()}


def power_up(env, directory, name, vsupply, code, trim):
    """Supply ramp with the core disabled; returns the end state and the stress waves.

    This part runs at a coarse step because nothing oscillates.  The whole
    circuit costs about 2.5 ms a time point, so the enable sequence continues
    from its last node voltages instead of carrying the fine step through the
    microseconds that the bias and the regulator need to settle.
    """
    timing = {"ten1": 2 * POWER_UP, "tdis": 3 * POWER_UP, "ten2": 4 * POWER_UP}
    raw = f"{name}_power_up.raw"
    control = ["set filetype=binary", f"tran {POWER_UP_STEP:g} {POWER_UP:g} 0 {POWER_UP_STEP:g}", f"write {raw}"]
    deck = simulate.whole_circuit(env["header"], env["netlist"],
                                  parameters(0, vsupply, code, trim, timing), control)
    simulate.run(directory, f"{name}_power_up", deck)
    names, kinds, data = measure.read_raw(directory / raw)
    index = {variable: column for column, variable in enumerate(names)}
    # device-internal nodes (names with #) are left to the operating point
    state = {variable[2:-1]: data[-1, column] for variable, column in index.items()
             if kinds[column] == "voltage" and variable.startswith("v(") and "#" not in variable}
    time = data[:, index["time"]]
    waves = {"time": time}
    for node in STRESS_NODES:
        key = f"v({raw_name(node)})"
        if key not in index:
            raise measure.MeasurementError(f"power-up run has no node {key}")
        waves[node] = data[:, index[key]]
    vtank = data[:, index["v(xguitank.vtank)"]]
    late = time >= time[-1] - 200e-9
    drift = float(vtank[late].max() - vtank[late].min())
    return state, waves, drift


def nodesets(state):
    return [f".nodeset v({node})={value:.9g}" for node, value in sorted(state.items())]


PASS = "@m.xguitank.xregulator.xpass.msky130_fd_pr__pfet_01v8"
PROBES = {"headroom": (f"{PASS}[vds] {PASS}[vdsat]", f"abs({PASS}[vds]) - abs({PASS}[vdsat])")}


def oscillate(env, directory, name, sequence, vsupply, code, trim, state, probes=()):
    """Enable sequence from the settled state; returns the waveforms by name."""
    timing = SEQUENCES[sequence]
    data = f"{name}.txt"
    nodes = " ".join(vector(node) for node in STRESS_NODES)
    saved = " ".join(PROBES[probe][0] for probe in probes)
    control = [
        "set numdgt=7",
        f"save v(outp) v(outn) i(vsupply) i(vreference) v(xguitank.vtank) {nodes} {saved}",
        f"tran {STEP:g} {timing['tstop']:g} 0 {STEP:g}",
        "let out = v(outp)-v(outn)",
        "let isupply = -i(vsupply)",
        "let ireference = -i(vreference)",
        *[f"let {probe} = {PROBES[probe][1]}" for probe in probes],
        f"wrdata {data} out isupply ireference v(xguitank.vtank) {nodes} {' '.join(probes)}",
    ]
    deck = simulate.whole_circuit(env["header"], env["netlist"],
                                  parameters(1, vsupply, code, trim, timing), control,
                                  extra=nodesets(state))
    simulate.run(directory, name, deck)
    names = ["out", "isupply", "ireference", "vtank"] + STRESS_NODES + list(probes)
    columns = measure.read_columns(directory / data, names)
    columns["time"] = columns.pop("scale")
    start = columns["vtank"][0]
    if abs(start - state["xguitank.vtank"]) > SETTLED_VOLTS:
        raise measure.MeasurementError(
            f"{name} starts at vtank {start:.4f} V, not the {state['xguitank.vtank']:.4f} V of its power-up")
    return columns


def run(env, directory, name, sequence, vsupply, code, trim, probes=()):
    """Power-up, then the enable sequence; returns both parts' waveforms."""
    state, first, drift = power_up(env, directory, name, vsupply, code, trim)
    if drift > SETTLED_VOLTS:
        raise measure.MeasurementError(f"vtank still moves {drift * 1e3:.1f} mV at the end of power-up")
    print(f"{name}: power-up ends at vtank {state['xguitank.vtank']:.4f} V, "
          f"drift {drift * 1e3:.2f} mV in its last 200 ns", file=sys.stderr)
    second = oscillate(env, directory, name, sequence, vsupply, code, trim, state, probes)
    return first, second


def core_stress(*parts):
    """Worst terminal pair over every part of a run."""
    worst = (-np.inf, None, None)
    for waves in parts:
        result = measure.stress({node: waves[node] for node in STRESS_NODES}, simulate.CORE_DEVICES)
        if result[0] > worst[0]:
            worst = result
    return worst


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


def swing_time(waves, enable, stop):
    return measure.settling_time(waves["time"], waves["out"], enable, stop, THRESHOLD)
