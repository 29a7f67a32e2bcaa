"""Whole circuit on bench supplies: each block that hangs from vtank, the bias and itail on a source of its own."""

import shutil

from guitank import measure, simulate
from guitank.trim import read_value

VDD = 1.8
VTANK = 1.2

STEP = 10e-12
ENABLE = 1e-9
KICK_TIME = 3e-9
KICK = 50e-6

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
.option reltol=1e-4 klu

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

xcore vdd 0 vtank_core vref itail en steer precharge ready drainp drainn vgate core
xmirror vdd 0 itail tail precharge ready mirror
xpair 0 vtank_pair vgate tail steer drainp drainn gatep gaten pair
xbank 0 vtank_bank vref gatep gaten code0 code1 code2 code3 code4 bank
xbuffer vtank_buffer 0 gatep gaten outp outn buffer
xtransformer drainp drainn vtank_tap gatep gaten vgate transformer
xwires 0 drainp drainn gatep gaten vtank_tap wires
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
xbias bias_supply 0 trim0 trim1 trim2 trim3 itest ireg itail_source 0 bias
vtester tester 0 0.9
rtester tester itest 10
xregulator_input ireg ireg 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58"""

# the tail flows from the primary tap while steered into the pair and from the dummy's drains otherwise
TAIL = "-(i(vtap) + i(vpair))"

TRANSIENT = """save v(outp) v(outn) v(drainp) v(drainn) v(gatep) v(gaten) i(vitail) {supplies}
tran {step} {stop} 0 {step}
let out = v(outp) - v(outn)
let drain = v(drainp) - v(drainn)
let gate = v(gatep) - v(gaten)
let itail = i(vitail)
let tail = {tail}
wrdata {data} out drain itail gate tail {supplies}"""

# current drawn from each bench supply, negative while it sources current
SUPPLIES = ("vdd", "vbias", "vcore", "vpair", "vbank", "vbuffer", "vtap")

COLUMNS = ["out", "drain", "itail", "gate", "tail", *SUPPLIES]

OPERATING_POINT = """op
print i(vitail)"""


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def deck(env, name, code, trim, settings, analysis):
    """Whole circuit on bench supplies, with the bias or a bench itail when settings name one."""
    levels = {"vdd": VDD, "bias": VDD, "vref": env["vref"], "vtank": VTANK}
    levels.update({block: VTANK for block in BLOCKS})
    levels.update({key: value for key, value in settings.items() if key != "itail"})
    supply = levels["vdd"]
    code_sources = "\n".join(f"vcode{bit} code{bit} 0 {supply * level}" for bit, level in enumerate(bits(code, 5)))
    if "itail" in settings:
        tail_source = f"iitail 0 itail_source dc {settings['itail']:.7e}"
    else:
        trim_sources = "\n".join(f"vtrim{bit} trim{bit} 0 {supply * level}" for bit, level in enumerate(bits(trim, 4)))
        tail_source = BIAS.format(trim_sources=trim_sources)
    return DECK.format(
        header=env["header"], netlist=env["netlist"],
        code_sources=code_sources, tail_source=tail_source, analysis=analysis,
        enable=f"{ENABLE:g}", enable_edge=f"{ENABLE + 100e-12:g}",
        kick_time=f"{KICK_TIME:g}", kick_peak=f"{KICK_TIME + 20e-12:g}", kick=f"{KICK:g}",
        kick_end=f"{KICK_TIME + 40e-12:g}",
        **{key: f"{value:.6g}" for key, value in levels.items()})


def reference_current(env, directory, trim, supply):
    """Reference current into the core from the bias at one supply, core disabled."""
    name = f"reference_{supply:.2f}".replace(".", "p")
    output = simulate.run(directory, name, deck(env, name, 0, trim, {"bias": supply}, OPERATING_POINT))
    return read_value(output, "i(vitail)")


def transient(env, directory, name, code, trim, settings, stop):
    """One run from the operating point with the core enabled at ENABLE; returns the waveforms."""
    analysis = TRANSIENT.format(step=f"{STEP:g}", stop=f"{stop:g}", data=f"{name}.txt", tail=TAIL,
                                supplies=" ".join(f"i({source})" for source in SUPPLIES))
    simulate.run(directory, name, deck(env, name, code, trim, settings, analysis))
    waves = measure.read_columns(directory / f"{name}.txt", COLUMNS)
    waves["time"] = waves.pop("scale")
    return waves


def copy_top_level(directory):
    """The top-level parts are copied once, because the tree can change while the runs go on."""
    for path in TOP_LEVEL:
        shutil.copy(simulate.ROOT / path, directory)
