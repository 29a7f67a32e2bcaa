"""Whole-circuit transients: power-up, enable and the measurements on them."""

from guitank import measure, simulate

STEP = 5e-12
KICK = 2e-3
THRESHOLD = 0.4
STRESS_NODES = sorted({node for nodes in simulate.CORE_DEVICES.values() for node in nodes if node != "0"})

# ports of the top level keep the fixture's names, inner nets carry the instance name
TOP_PORTS = {"vdd", "vref", "en", "itest", "outp", "outn"}


def vector(node):
    return f"v({node})" if node in TOP_PORTS else f"v(xguitank.{node})"

SEQUENCES = {
    # power-up, enable, disable and enable again
    "function": {"tramp": 200e-9, "ten1": 500e-9, "tdis": 650e-9, "ten2": 750e-9, "tstop": 950e-9},
    # power-up and one enable
    "settled": {"tramp": 200e-9, "ten1": 500e-9, "tdis": 1.5e-6, "ten2": 1.6e-6, "tstop": 660e-9},
}


def parameters(sequence, vsupply, code, trim, ripple=0.0, fripple=1e6):
    timing = SEQUENCES[sequence]
    values = {
        "vsupply": vsupply, "code": code, "trim": trim, "ripple": ripple, "fripple": fripple,
        "tramp": timing["tramp"], "ten1": timing["ten1"], "tdis": timing["tdis"], "ten2": timing["ten2"],
        "tkick1": timing["ten1"] + 200e-12, "tkick2": timing["ten2"] + 200e-12, "kick": KICK,
    }
    return {key: f"{value:.6g}" for key, value in values.items()}


def control(sequence, data):
    stop = SEQUENCES[sequence]["tstop"]
    nodes = " ".join(vector(node) for node in STRESS_NODES)
    return [
        "set numdgt=7",
        f"save v(outp) v(outn) i(vsupply) i(vreference) v(vdd) v(xguitank.vtank) {nodes}",
        f"tran {STEP:g} {stop:g}",
        "let out = v(outp)-v(outn)",
        "let isupply = -i(vsupply)",
        "let ireference = -i(vreference)",
        f"wrdata {data} out isupply ireference v(vdd) v(xguitank.vtank) {nodes}",
    ]


def run(env, directory, name, sequence, vsupply, code, trim, ripple=0.0, fripple=1e6):
    """Simulate one sequence and return its waveforms by name."""
    data = f"{name}.txt"
    deck = simulate.whole_circuit(env["header"], env["netlist"],
                                  parameters(sequence, vsupply, code, trim, ripple, fripple),
                                  control(sequence, data))
    simulate.run(directory, name, deck)
    names = ["out", "isupply", "ireference", "vdd", "vtank"] + STRESS_NODES
    columns = measure.read_columns(directory / data, names)
    columns["time"] = columns.pop("scale")
    return columns


def core_stress(waves):
    voltages = {node: waves[node] for node in STRESS_NODES}
    return measure.stress(voltages, simulate.CORE_DEVICES)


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
