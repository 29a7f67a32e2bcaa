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

## Results

Every figure below is from the transistors of all five blocks on the
schematic, with junction areas and the estimated wire loads of
cir/wires.spice. None is from an extracted layout or from the model. Each is
the worst over the corners (tt, ss_cold, ff_hot) and the row's codes or
samples, as the full `signoff run` of signoff/guitank.toml made it in a clean
clone by `.ci/run` on 2026-12-21 (verdict SIGNOFF OPEN). The trim column
says whether the figure was taken after the reference trim.

| Row | Limit | Result | Where | Trim | Bench |
|---|---|---|---|---|---|
| Pushing, 1.62 to 1.98 V | at most 2 MHz | 1.39 MHz | ss_cold, code 0 | after | pushing |
| Pushing, 8 mismatch samples | at most 2 MHz | 0.62 MHz | tt, code 16 | after | pushing |
| Coverage, code nearest 2441.75 MHz | 2400 to 2483.5 MHz | 2436.1 to 2441.9 MHz | ss_cold to tt | after | coverage |
| Swing at the divider input | at least 400 mVpp | 559 mVpp | ss_cold, code 31 | after | function |
| Enable to 400 mVpp | at most 100 ns | 72.4 ns | ss_cold, code 31 | after | function |
| Power, all blocks | at most 15 mW | 8.59 mW | tt, code 0 | after | function |
| Reference current at 27 C | 95 to 105 uA | 99.21 to 100.67 uA | tt, 1.62 V | after | bias_trim |
| Reference current, 16 mismatch samples | 95 to 105 uA | 98.12 to 101.76 uA | tt | after | bias_trim |
| Smallest bank step | at least 0 fF | 21.7 fF | ff_hot | none | bank |
| Smallest bank step, 30 mismatch samples | at least 0 fF | 25.4 fF | tt | none | bank |
| Largest voltage on a core device | at most 1.98 V | 1.912 V | ff_hot, code 0 | after | function |
| Middle code at typical | 2400 to 2483.5 MHz | 2429.4 MHz | tt, code 16 | after | function |
| Swing at the middle code | at least 400 mVpp | 1427 mVpp | ss_cold, code 16 | after | function |
| Regulator phase margin, core off and on | at least 45 deg | 54.2 deg | ss_cold, core on | none | regulator_loop |
| Regulator gain margin, core off and on | at least 10 dB | 12.2 dB | ss_cold, core on | none | regulator_loop |
| Reference start-up after 1.62 V | at most 10 us | 0.74 us | ss_cold, 1 us ramp | before | bias_startup |
| Phase noise at 1 MHz, estimate from .noise (stretch) | at most -110 dBc/Hz | -124.4 dBc/Hz | ff_hot | none | noise |
| Regulator rejection at DC (plan budget) | at least 50 dB | 35.1 dB, unmet | ss_cold | none | regulator_psrr |
| Regulator rejection at 1 MHz (plan budget) | at least 20 dB | 23.0 dB | ss_cold | none | regulator_psrr |
| vtank peak at power-up (plan budget) | at most 1.3 V | 1.275 V | ss_cold | none | regulator_startup |

The search trim, the ripple sidebands and the model's agreement need the Verilog-A model and the search logic, which are not built yet. They stay in signoff/pending with the other open items, and so does the DC rejection of the regulator.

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
cycles. Transients use a 10 ps step while the core runs. In tank-only
transients at tt, run while the core was sized and not part of CI, a 10 ps
step read the frequency 0.18% below a 2 ps step and a 5 ps step 0.04% below.
Both supply ends of the pushing bench use the same step, so this offset
cancels in its difference.

A whole-circuit run costs about 2.5 ms of CPU a time point, so each run has
two parts. The power-up part ramps the supply in 200 ns and runs for 3 us at
a 1 ns step with the core disabled, until the bias and the regulator have
settled. The enable sequence then runs at a 10 ps step, starting from the
power-up's last node voltages as nodesets, and checks that it starts from the
same vtank. The stress figure covers both parts.

In the last two runs of `.ci/run` in a clean clone on the 8 cores of this
machine, the whole of it took 12.4 and 12.5 minutes of wall time (95 and 96
minutes of CPU), nearly all of it in `signoff run`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cir | one cell a file, the transformer model, the top level, estimated wire loads |
| tb | ngspice decks, the whole-circuit fixture and the command benches |
| guitank | Python: tank equations, trim procedure, measurements, search |
| signoff | the sign-off configuration, the copied limits and the pending list |
| doc | design review table, design failures, sweeps |
| tests | pytest, with test inputs in tests/cases |
