# Guitank

Guitank is a 2.4 GHz LC oscillator hard macro in SKY130 for the synthesizer of a
low-power 2.4 GHz transceiver. It runs from the digital 1.8 V rail (1.62 to
1.98 V, -40 to 85 C) beside the baseband logic, and its main figure is supply
pushing. The tank is transformer-coupled and tuned class-F3: its second
impedance peak sits near three times the carrier, which squares the drain
waveform so that slow supply disturbances convert less into frequency. A
regulator makes a clean 1.2 V tank supply from the bench reference, and the
reference current is trimmed in production from one measurement at 27 C.

```
 vdd ──► bias ──── ireg ───► regulator ◄── vref (1.2 V, bench)
          │ ▲                    │
 itest ◄──┤ trim[3:0]            │ vtank (1.2 V)
          │              ┌───────┴──────────────────────────┐
          │              │ primary centre tap               │ supply
          │      ┌───────┴────────┐   secondary       ┌─────┴──┐
          │      │  transformer   ├─────────┬────────►│ buffer ├──► outp, outn
          │      └──────┬──▲──────┘         │         └────────┘   (divider input)
          │       drains│  │gates           │
          │          ┌──┴──┴───┐       ┌────┴─────┐
          └─ itail ─►│  core   │       │   bank   │◄── code[4:0]
             en ────►└─────────┘       └──────────┘◄── vref
```

RESULTS_TABLE

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | digital rail, shared with the baseband |
| vref | input | 1.2 V | regulator reference, gate bias and bank off-state bias |
| en | input | vdd logic | core enable |
| code[4:0] | input | vdd logic | bank code, 0 is the highest frequency |
| trim[3:0] | input | vdd logic | reference trim |
| itest | output | 100 uA | copy of the reference current, measured at 0.9 V |
| outp, outn | output | 0 to 1.2 V | to the next divider stage |

## Blocks

| Cell | File | Contents |
|---|---|---|
| bias | cir/bias.spice | beta multiplier with res_high_po, start-up, CTAT branch, trim mirror of 16 + code units, cascoded outputs |
| regulator | cir/regulator.spice | PMOS-pair error amplifier on vtank/3 against vref/3, diode-mirror driver, 1000 um PMOS pass device, 294 pF rail capacitor as the dominant pole, 200 uA bleeder (the feedback divider), pass gate held at vdd until the bias runs |
| core | cir/core.spice | NMOS cross-coupled pair with its gates on the secondary, 1:31 tail mirror with a 100 kHz gate filter, slowed enable, primary capacitors, vgate divider from vref |
| bank | cir/bank.spice | fixed secondary capacitance and a 5-bit binary MIM bank, one instance a unit, NMOS switches with drivers on vtank and off-state bias from vref |
| buffer | cir/buffer.spice | MIM coupling into self-biased LVT inverters, two stages a side, on vtank |

cir/transformer.spice is the lumped centre-tapped transformer (2.0 nH and
1.6 nH differential, k = 0.75, Q 15 a winding at 2.44 GHz), which stays
outside the drawn core. cir/wires.spice holds the estimated wire loads of the
blocks that are not drawn yet, and cir/guitank.spice is the top level.

## Use

Two commands do all of the set-up on a fresh machine. `make` simulates the
whole circuit at typical (code 16) and prints its frequency, swing and power.
`make check` compiles the Python, runs the tests (pytest) and runs
`signoff run` on every configuration in signoff/. `.ci/run` installs what
these need and calls `make check`. `make sweeps` runs the longer sweeps that
stay outside CI and writes doc/sweeps.rst.

The project needs these tools on the PATH: `signoff` (the sign-off command of
this machine), ngspice, Python 3 with numpy and pytest, and make. Only a last
line of SIGNOFF PASS from `signoff run` is signed off. A last line of SIGNOFF
OPEN means that every failing item is listed in signoff/pending, which CI
prints.

## Verification

Every figure comes from the configuration signoff/guitank.toml (kind models),
which includes signoff/guitank.limits.toml, the locked limits, unchanged. All
blocks are simulated as transistors on the schematic with junction areas and
the estimated wire loads. The benches are in tb/. The whole-circuit benches
(function, pushing, coverage) first trim the reference from one itest
measurement at 27 C and 1.8 V, then power up the circuit with the core
disabled until the bias and the regulator have settled, and then enable the
core and kick one drain with a 40 ps current pulse. The frequency is taken
from the rising crossings of the divider input over at least 200 carrier
cycles. Transients use a 10 ps step while the core runs, which reads the
frequency about 0.2% low against a 2 ps step on the same tank.

RUNTIME

## Layout of the repository

| Folder | Contents |
|---|---|
| cir | one cell a file, the transformer model, the top level, estimated wire loads |
| tb | ngspice decks, the whole-circuit fixture and the command benches |
| guitank | Python: tank equations, trim procedure, measurements, search |
| signoff | the sign-off configuration, the copied limits and the pending list |
| doc | design review table, design failures, sweeps |
| tests | pytest, with test inputs in tests/cases |
