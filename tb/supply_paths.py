"""Frequency against each path from the supply into the oscillating core, settled runs at fixed codes."""

import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from guitank import measure, reference, simulate  # noqa: E402

CODES = (0, 16, 31)
VDD = 1.8
VTANK = 1.2
VTANK_STEP = 0.01
SUPPLIES = (1.62, 1.98)
TAIL_STEP = 0.05

STEP = 10e-12
STOP = 300e-9
ENABLE = 1e-9
KICK_TIME = 3e-9
KICK = 50e-6
CYCLES = 200
SETTLED = 0.01
JOBS = 2

# every block that hangs from vtank gets its own bench source
BLOCKS = ("core", "pair", "bank", "buffer", "tap")

# the top-level parts are copied once, because the tree can change while the runs go on
TOP_LEVEL = ("cir/transformer.spice", "cir/wires.spice", "tb/divider.spice")

DECK = """guitank supply paths
.include {header}
.include {netlist}
.include transformer.spice
.include wires.spice
.include divider.spice
.option reltol=1e-4

* bench supplies
vdd vdd 0 {vdd}
vbias bias_supply 0 {bias}
vreference reference 0 {vref}
rreference reference vref 100
vcore vtank_core 0 {core}
vpair vtank_pair 0 {pair}
vbank vtank_bank 0 {bank}
vbuffer vtank_buffer 0 {buffer}
vtap vtank_tap 0 {tap}
vdivider divider_supply 0 {vtank}

* logic inputs at vdd level through 1 kohm
venable enable 0 pwl(0 0 {enable} 0 {enable_edge} {vdd})
renable enable en 1k
{code_sources}

* reference current
{tail_source}
vitail itail_source itail 0

xcore vdd 0 vtank_core vref itail en tail steer drainp drainn vgate core
xpair 0 vtank_pair vgate tail steer drainp drainn gatep gaten pair
xbank 0 vtank_bank vref gatep gaten code0 code1 code2 code3 code4 bank
xbuffer vtank_buffer 0 gatep gaten outp outn buffer
xtransformer drainp drainn vtank_tap gatep gaten vgate transformer
xwires 0 drainp drainn gatep gaten vtank_tap outp outn wires
xdivider divider_supply 0 outp outn divider_input

* kick of about 0.7 mV on one drain
ikick 0 drainp pwl(0 0 {kick_time} 0 {kick_peak} {kick} {kick_end} 0)

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
{analysis}
.endc
.end
"""

# the regulator's input diode stays on ireg so that the bias outputs sit where they do in the macro
BIAS = """{trim_sources}
xbias bias_supply 0 trim0 trim1 trim2 trim3 itest ireg itail_source bias
vtester tester 0 0.9
rtester tester itest 10
xregulator_input ireg ireg 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58"""

TRANSIENT = """save v(outp) v(outn) v(drainp) v(drainn) i(vitail)
tran {step} {stop} 0 {step}
let out = v(outp) - v(outn)
let drain = v(drainp) - v(drainn)
let itail = i(vitail)
wrdata {data} out drain itail"""

OPERATING_POINT = """op
print i(vitail)"""


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def deck(env, name, code, trim, settings, analysis):
    """Whole circuit on bench supplies, with the bias or a bench itail when settings name one."""
    levels = {"vdd": VDD, "bias": VDD, "vref": env["vref"], "vtank": VTANK}
    levels.update({block: VTANK for block in BLOCKS})
    levels.update({key: value for key, value in settings.items() if key != "itail"})
    code_sources = "\n".join(f"vcode{bit} code{bit} 0 {VDD * level}" for bit, level in enumerate(bits(code, 5)))
    if "itail" in settings:
        tail_source = f"iitail 0 itail_source dc {settings['itail']:.7e}"
    else:
        trim_sources = "\n".join(f"vtrim{bit} trim{bit} 0 {VDD * level}" for bit, level in enumerate(bits(trim, 4)))
        tail_source = BIAS.format(trim_sources=trim_sources)
    return DECK.format(
        header=env["header"], netlist=env["netlist"],
        code_sources=code_sources, tail_source=tail_source, analysis=analysis,
        enable=f"{ENABLE:g}", enable_edge=f"{ENABLE + 100e-12:g}",
        kick_time=f"{KICK_TIME:g}", kick_peak=f"{KICK_TIME + 20e-12:g}", kick=f"{KICK:g}",
        kick_end=f"{KICK_TIME + 40e-12:g}",
        **{key: f"{value:.6g}" for key, value in levels.items()})


def settled(directory, name):
    """Frequency and swing over the cycles after the drain swing stays within 1% of its final value."""
    waves = measure.read_columns(directory / f"{name}.txt", ["out", "drain", "itail"])
    time = waves["scale"]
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
    analysis = TRANSIENT.format(step=f"{STEP:g}", stop=f"{STOP:g}", data=f"{name}.txt")
    simulate.run(directory, name, deck(env, name, code, trim, settings, analysis))
    result = settled(directory, name)
    print(f"{name}: {result['frequency'] / 1e6:.4f} MHz, {result['swing'] * 1e3:.1f} mVpp at the drains, "
          f"settled at {result['start'] * 1e9:.1f} ns, second half {result['drift'] / 1e3:+.1f} kHz, "
          f"itail {result['itail'] * 1e6:.3f} uA", file=sys.stderr)
    return result


def reference_current(env, directory, trim, supply):
    """Reference current into the core from the bias at one supply, core disabled."""
    name = f"reference_{supply:.2f}".replace(".", "p")
    output = simulate.run(directory, name, deck(env, name, 0, trim, {"bias": supply}, OPERATING_POINT))
    for line in output.splitlines():
        if line.strip().startswith("i(vitail)"):
            return float(line.split("=")[1])
    raise measure.MeasurementError(f"{name} printed no i(vitail)")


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
    for path in TOP_LEVEL:
        shutil.copy(simulate.ROOT / path, directory)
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
