# Guitank

Guitank is a 2.4 GHz LC oscillator hard macro in SKY130 for the synthesizer of a
low-power 2.4 GHz transceiver. It runs from the digital 1.8 V rail (1.62 to
1.98 V, -40 to 85 C) beside the baseband logic, and its main figure is supply
pushing. The tank is transformer-coupled and tuned class-F3: its second
impedance peak sits near three times the carrier, which squares the drain
waveform so that slow supply disturbances convert less into frequency. A
regulator makes a clean 1.2 V tank supply from the bench reference, and the
reference current is trimmed in production from one measurement at 27 C. The
enable steers the tail current between the cross-coupled pair and a dummy
copy of it, so the regulator's load barely moves when the core starts, and
the macro holds the core off with its own ready signal until the bias runs
and vtank is in its window. A power-down input stops the bias, the
regulator and the tail, and the macro wakes by itself when it falls.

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
          │          │  pair   │       │   bank   │◄── code[4:0]
          │          └────▲────┘       └──────────┘◄── vref
          │           tail│steer
          │          ┌────┴────┐
          └─ itail ─►│  core   │◄── en, vref
                     └─────────┘
```

## Results

Every figure below is the worst over the corners (tt, ss_cold, ff_hot) and
the row's codes or samples, as the full `signoff run` of signoff/guitank.toml
made it in a clean clone of commit cb9b520 by `.ci/run` on 2026-12-23. Every
row was met. The source column says what was simulated. "Extracted" is all
seven cells as transistors, with the mirror, the pair, the bank and the
buffer extracted from their layouts (capacitance only) and the other three
as schematics with junction areas and the estimated route loads of
cir/wires.spice. "Schematic" is the block on its own, and "model" is the
Verilog-A model, characterised at the same corner by the model bench. The
logic rows come from the RTL and its routed layout. The trim column says
whether the figure was taken after the reference trim. doc/datasheet.rst
gives the same figures with the model's parameters, the power by block, the
operating modes and the start-up sequence.

| Row | Limit | Result | Where | Source | Trim | Bench |
|---|---|---|---|---|---|---|
| Pushing, 1.62 to 1.98 V | at most 2 MHz | 0.076 MHz | ff_hot, code 0 | extracted | after | pushing |
| Pushing, 8 mismatch samples | at most 2 MHz | 0.018 MHz | tt, code 16 | extracted | after | pushing |
| Coverage, code nearest 2441.75 MHz | 2400 to 2483.5 MHz | 2434.8 to 2443.7 MHz | tt to ff_hot | extracted | after | coverage |
| Swing at the divider input | at least 400 mVpp | 553 mVpp | ss_cold, code 31 | extracted | after | function |
| Enable to 400 mVpp | at most 100 ns | 32.6 ns | ss_cold, code 31 | extracted | after | function |
| Power, all blocks | at most 15 mW | 7.09 mW | tt, code 0 | extracted | after | function |
| Reference current at 27 C | 95 to 105 uA | 99.21 to 100.67 uA | tt, 1.62 V | schematic | after | bias_trim |
| Reference current, 16 mismatch samples | 95 to 105 uA | 97.88 to 101.81 uA | tt | schematic | after | bias_trim |
| Smallest bank step | at least 0 fF | 19.6 fF | ff_hot | extracted | before | bank |
| Smallest bank step, 30 mismatch samples | at least 0 fF | 23.4 fF | tt | extracted | before | bank |
| Largest voltage on a core device | at most 1.98 V | 1.885 V | ff_hot, code 0 | extracted | after | function |
| Searched code against 2.44 GHz | at most 10 MHz | 2.67 MHz | ff_hot, code 29 | model | after | model |
| Sidebands from 10 mV at 1 MHz | at most -30 dBc | -69.8 dBc | ss_cold, code 16 | model | after | model |
| Sidebands, stretch | at most -40 dBc | -69.8 dBc | ss_cold, code 16 | model | after | model |
| Model against the transistors at code 16 | at most 1% | 0.210% | ss_cold, code 16 | model, extracted | after | model |
| Phase noise at 1 MHz, estimate from .noise (stretch) | at most -110 dBc/Hz | -123.3 dBc/Hz | ff_hot | schematic | before | noise |
| Middle code at typical | 2400 to 2483.5 MHz | 2434.8 MHz | tt, code 16 | extracted | after | function |
| Swing at the middle code | at least 400 mVpp | 1469 mVpp | ss_cold, code 16 | extracted | after | function |
| Regulator phase margin, core off and on | at least 45 deg | 57.2 deg | ss_cold | schematic | before | regulator_loop |
| Regulator gain margin, core off and on | at least 10 dB | 10.97 dB | ss_cold | schematic | before | regulator_loop |
| Reference start-up after 1.62 V | at most 10 us | 0.75 us | ss_cold, 1 us ramp | schematic | before | bias_startup |
| Search logic bench | 0 failures | 0 | | RTL | none | logic |
| Search logic reset test | 0 unknown outputs | 0 | | RTL | none | logic |
| Search logic routed | 0 violations | 0 | | layout | none | flow |
| Search logic setup slack, 5% derate | at least 0 ns | 0.485 ns | slow | layout | none | flow |
| Search logic hold slack, 5% derate | at least 0 ns | 0.209 ns | fast | layout | none | flow |
| Regulator rejection at DC (plan) | at least 50 dB | 68.2 dB | ss_cold | schematic | before | regulator_psrr |
| Regulator rejection at 1 MHz (plan) | at least 20 dB | 43.9 dB | ff_hot | schematic | before | regulator_psrr |
| vtank peak at power-up (plan) | at most 1.3 V | 1.203 V | ff_hot | schematic | before | regulator_startup |
| vtank settled after the bias starts (plan) | at most 2 us | 1.865 us | ss_cold | schematic | before | regulator_startup |
| Ringing after a 100 uA load step on vtank, core running (plan) | at most 23% | 1.62% | ss_cold, code 31 | extracted | after | load_step |
| Core device voltage with en high through the ramp | at most 1.98 V | 1.886 V | ff_hot, code 0 | extracted | after | function |
| vtank step at an enable or a disable (plan) | at most 5 mV | 2.75 mV | tt, code 0 | extracted | after | function |
| Supply current with pd high, at typical | at most 1 uA | 0.003 uA | tt, code 31 | extracted | after | wake |
| Supply current with pd high, every corner | at most 5 uA | 0.29 uA | ff_hot, code 31 | extracted | after | wake |
| pd falling to 400 mVpp, two wakes a run | at most 5 us | 1.97 us | ss_cold, code 31 | extracted | after | wake |
| Pair's steering gate from pd falling until ready, en high | at most 100 mV | 0.46 mV | ff_hot, code 31 | extracted | after | wake |

The trim column reads "before" for rows that no trim touches: the bank, the
regulator alone and the noise estimate run at the untrimmed reference or
from a bench current. The last four rows are the project's own, for the
power-down input. signoff/crossings.toml holds the regulator loop and the
vtank step at the crossings of the ranges (fast and hot at 1.62 V, and the
passives against the transistors), and reads at least 56.9 degrees,
12.2 dB and at most 4.42 mV (ss and -40 C with low passives, code 0) in the
same run. Each drawn cell's own configuration ends in SIGNOFF PASS, and
every planted fault is caught. signoff/pending is empty.

The function bench also prints figures that hold no row. Over every corner
and code, the filtered tail gate moves by 0.10 to 0.81 mV at the enable
and the tail node by 43 to 100 mV, the pair then carries 2.71 to 2.92 mA,
the kick moves a drain by 0.41 to 0.50 mV, and the drain's third harmonic
is 0.034 to 0.078 of the fundamental at 85 to 160 degrees from three times
the fundamental's phase (180 degrees flattens the top). The pair's current
settles within 1% of its window mean in 14 to 30 ns in seven of the ten
runs, while in three its cycle means still move by more than 1% until 249
to 381 ns after the enable, which was not looked into further.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | digital rail, shared with the baseband |
| vref | input | 1.2 V | regulator reference, gate bias and bank off-state bias |
| en | input | vdd logic | core enable |
| pd | input | vdd logic | power-down |
| code[4:0] | input | vdd logic | bank code, 0 is the highest frequency |
| trim[3:0] | input | vdd logic | reference trim |
| itest | output | 100 uA | copy of the reference current, measured at 0.9 V |
| outp, outn | output | 0 to 1.2 V | to the next divider stage |

## Blocks

| Cell | File | Contents |
|---|---|---|
| bias | cir/bias.spice | beta multiplier with res_high_po, start-up, CTAT branch, trim mirror of 16 + code units, cascoded outputs, power-down clamps |
| regulator | cir/regulator.spice | two-stage Miller OTA with an NMOS pair and a nulling resistor, 800 um PMOS pass device, 1.69 nF rail (40 tiles of stacked MIM over an lvt gate capacitor) on whose slope the loop crosses over, 100 uA bleeder, linear soft start, pass gate held at vdd until the bias runs, vtank emptied in power-down |
| core | cir/core.spice | ready logic (bias started, vtank window, 200 ns delay), steer = en and ready on vtank, gate bias divided from vtank, primary capacitors |
| mirror | cir/mirror.spice | 1:31 tail mirror in a common-centroid row, 70 kohm and 29 pF gate filter precharged through a transmission gate until ready (drawn) |
| pair | cir/pair.spice | NMOS cross-coupled pair with its gates on the secondary, dummy copy of the pair on vtank, steering switches and their inverter (drawn) |
| bank | cir/bank.spice | fixed secondary capacitance and a 5-bit binary MIM bank, one instance a unit, NMOS switches with drivers on vtank and off-state bias from vref (drawn) |
| buffer | cir/buffer.spice | MIM coupling into self-biased LVT inverters, two stages a side, on vtank (drawn) |

cir/transformer.spice is the lumped centre-tapped transformer (2.0 nH and
1.6 nH differential, k = 0.75, Q 15 a winding at 2.44 GHz), which stays
outside the drawn core. cir/wires.spice holds the estimated loads of the
routes between cells, and cir/guitank.spice is the top level. The
regulator's rail is still the largest part of the macro: 40 tiles of
64.8 x 62.6 um, each a cap_mim_m3_2 over a cap_mim_m3_1 over an lvt gate
capacitor, 42.2 pF a tile at tt and 0.162 mm2 in all (the tile pitch is
Magic's smallest DRC-clean one for the stacked plates, with no wiring drawn).
The 120 plain MIM units of 80 um that it replaces took 0.77 mm2.

## Layout

The pair, the bank, the tail mirror and the buffer are drawn by
layout/pair.tcl, layout/bank.tcl, layout/mirror.tcl and layout/buffer.tcl in
Magic from the kit's device generators. The pair's two devices are
interdigitated in a common-centroid row with dummy fingers and a guard ring,
and their drains and gates leave on one edge as mirror images. The bank's
units (5.5 um MIM) sit in two mirrored arrays, each in a ring of dummy
units, with bits 1 to 4 point-symmetric about each array's centre and each
switch below its units. The mirror's diode fingers sit at the centre of the
tail's 93 in three diffusions with shared guard-ring sides and a dummy finger
at each end, with the three 70 um hold capacitors below the row. The
buffer's two halves are mirror images about a central vss rail, each stage's
NMOS and PMOS face each other across their drains, and the outputs leave the
edge opposite the inputs. `make layout` writes build/layout/CELL.gds for each
script, and `make -C layout png` draws doc/CELL.png.

The figures below are from the same `.ci/run` as the results.

| Cell | Area | Wiring capacitance | Configuration |
|---|---|---|---|
| mirror | 18583 um2 | 1496 fF | signoff/mirror.toml |
| pair | 1159 um2 | 191 fF | signoff/pair.toml |
| bank | 35826 um2 | 1218 fF | signoff/bank.toml |
| buffer | 864 um2 | 75 fF | signoff/buffer.toml |

Each drawn cell has a configuration of kind analog that requires zero DRC
errors in Magic and in the kit's KLayout deck, an LVS match by netgen and one
row on the extracted cell alone, and carries one planted layout fault. The
extractions hold capacitance only, and signoff/guitank.toml simulates them in
place of the schematics.

## Use

Two commands do all of the set-up on a fresh machine. `make` installs the
Python packages of requirements.txt, builds the layout, simulates the whole
circuit at typical (code 16) from power-up and prints its figures, which
takes several minutes. `make check` installs the packages, compiles the
Python, builds the layout, runs the tests (pytest) and runs `signoff run` on
every configuration in signoff/, one after another. `.ci/run` installs what these
need and calls `make check`. `make sweeps` runs the longer sweeps that stay
outside CI and writes doc/sweeps.rst, and `make sweeps SWEEP=pushing_curve`
runs one section again and keeps the others as recorded. `make plots` draws
the datasheet's curves from the last `make check` and the recorded sweeps.
The datasheet, doc/datasheet.rst, is the reference for integrators.

Every section of doc/sweeps.rst but the pushing curve was recorded before
the power-down switches, the stacked rail and the drawn mirror and buffer,
and the regulator sections (its loop, step, rejection and start-up, the
pushing runs of the primary capacitance sweep and the function bench at the
crossings) before the 25% larger nulling resistor as well (doc/failures.rst).
signoff/crossings.toml holds the present regulator at the crossings.

The project needs these tools on the PATH: `signoff` (the sign-off command of
this machine), ngspice (with XSPICE and its Icarus bridge for d_cosim),
OpenVAF, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in
$FLOW_HOME, Magic, Netgen, KLayout, Python 3 and make. Only a
last line of SIGNOFF PASS from `signoff run` is signed off. A last line of
SIGNOFF OPEN means that every failing item is listed in signoff/pending,
which CI prints.

## Verification

Every figure of the specification comes from the configuration
signoff/guitank.toml (kind models), which includes
signoff/guitank.limits.toml, the locked limits, unchanged. It lists the seven
leaf cells, simulates the mirror, the pair, the bank and the buffer from their
extracted layouts (capacitance only) and the other three as schematics with
junction areas, and adds rows of the project's own for the regulator, for
the enable held high through the ramp and for power-down and wake.
signoff/crossings.toml holds the regulator loop and the enable step at the
crossings of the ranges (fast and hot at 1.62 V, and the passives against
the transistors), and signoff/mirror.toml, pair.toml, bank.toml and
buffer.toml sign off the drawn cells. The benches are in tb/.

The function bench trims the reference from one itest measurement at 27 C
and 1.8 V, then runs the real power-up: a coarse run (1 ns step) ramps the
supply in 200 ns and finds when vtank has settled within 0.8 mV and the macro
is ready, and the core is enabled 10 ns after both. The 10 ps run starts 30 ns
before the enable (before ready, with en high through the ramp) and
continues a coarse run of the same sources from its last point: every node
voltage and inductor current is handed over with uic, and no operating point
is solved between the ramp and the enable. The bench checks vtank within
1 mV of its settled level at the enable. The core is disabled after 140 ns
(250 ns for the enable step at the crossings, whose margin is thinner) and
enabled again after 30 ns, and the run ends 70 ns later. Each enable kicks one drain with 0.8 fC, about
0.5 mV. The swing time runs from the enable edge until 400 mVpp is reached
and held. Frequency, swing and power are read in a window that opens once
vtank is within 1 mV and the drain amplitude within 1% of their final values
and holds at least 100 cycles, and stress covers the coarse ramp and the fine
run. The bench also prints the drain's third harmonic against the
fundamental, the moves of the filtered tail gate and of the tail node at the
enable, the pair's current through the primary and its settling, the vtank
step at both enables and the kick. The tail current itself is not read,
because the tail device is now extracted, so no probe can name it, and the
dummy's share never leaves vtank.

The wake bench ramps the supply with pd and en high, lets pd fall at 2.5 us,
raises it again 70 ns after the macro is ready, and lets it fall once more
2.5 us later. The power-down currents from vdd and vref are averaged over the
last 0.5 us of each power-down, the steering gate of the pair is read from
pd falling until ready, and the swing time from pd falling to 400 mVpp. As
in the function bench, each wake runs at 10 ps from 30 ns before ready and
continues a coarse run of the whole sequence.

Pushing, coverage and the load step start from a solved operating point with
en low, after checking there that the bias has left its zero-current state
(itest above 50 uA) and that the filtered tail gate is within 1 mV of its
mirror reference, and open the same settled window, which closes 120 ns
after the enable. Every transient bench prints the CPU time of each run and
their total. In tank-only transients at tt, run while the core was sized and
not part of CI, a 10 ps step read the frequency 0.18% below a 2 ps step and a
5 ps step 0.04% below. The pushing bench runs at a 20 ps step, which reads
the frequency about 0.6% low, and both of its supply ends use the same step,
so the offset cancels in their difference. The coverage bench runs code 16
and a code 8 away towards the target, takes the code where 1/f^2, which
grows about linearly with the bank's capacitance, meets the target, and runs
code by code from there until two adjacent codes bracket the band centre;
on a bank whose frequency falls with every code this is the code that the
search logic's bit-by-bit search chooses, in three or four runs instead of
five or six. doc/failures.rst ("CI over its CPU budget") gives the
convergence runs of these and the other shortened runs; tb/convergence.py,
run outside CI, reads the run folders of a `signoff run` at the longer
settings over both windows, and compares two runs row by row.

The model bench (tb/model.py) characterises the Verilog-A model at the corner
it runs at and prints the three rows that the specification gives the model.
It runs eight whole-circuit transients a corner (codes 0, 16 and 31, the
supply moved by 0.1 V, the supply rippled by 10 mV at 1 MHz, and three with
every block on its own bench supply) and a short run of the buffer alone,
besides small-signal and operating-point runs of the bank, the bias and the
tail filter. The rejection at DC is vtank's move against the supply's
between the code-16 run and the moved one; the rejection at 1 MHz is the
tone fitted to the rippled run less the code-16 run, the same run without
the tone, so that the enable's settling drops out and a tenth of the tone's
period serves. It then compares the model with
the transistor run at code 16, runs rtl/search.sv around the model by d_cosim
under Icarus for the trimmed code, and puts 10 mV at 1 MHz on the model's
supply for the sidebands. doc/datasheet.rst gives the model's equations.

The logic bench (tb/logic.py) runs a self-checking SystemVerilog testbench in
Icarus around a behavioural oscillator and prescaler whose frequency tables,
tests/cases/search_tables.svh, are written by tb/search_tables.py from the
model bench's printed tables. Its cases are a search at each corner's table,
both ends of the code range, the prescaler held low and held high, the
prescaler at three times the rate, a reset in the middle of a gate, reset
after an error and a second start; every output is checked for X or Z at
every clock edge after reset. flow/run.py takes the search logic through the
stock OpenROAD flow on sky130hd with slow and fast Liberty and a 5% derate.

Seven planted faults are [[fault]] entries, each a patch in tests/faults/
that signoff applies to a copy: a missing via in each drawn cell (caught by
LVS in signoff/mirror.toml, pair.toml, bank.toml and buffer.toml), the
regulator's Miller capacitor returned to vtank (caught by
regulator_phase_margin), one unit of bank bit 3 drawn on the bus of bit 2
(caught by monotonic, and it moves the model's bank capacitances), and a
search counter that wraps instead of saturating (caught by logic_bench).

CI has 120 minutes on a machine that may have only 2 cores, so `.ci/run`
is held to 200 core-minutes of CPU (user and system time of every process
it starts, read by /usr/bin/time in a clean clone with an empty HOME). The
`.ci/run` of the results above (commit cb9b520 on the 8 cores of this
machine) took 19.5 minutes of wall time and 70.7 core-minutes of CPU
(4134 s of user and 110 s of system time), so on 2 cores between 35
minutes (both cores busy throughout) and 71 minutes (nothing side by side),
within CI's 120, and under the 30 minutes that CI aims at on 8 cores. The largest shares were pushing (17.8
core-minutes, 13.6 of them in the eight mismatch samples), the function
bench (7.6, and 3.9 at the crossings), the model (7.3), coverage (3.9),
wake (3.1) and the load step (2.5), and the longest single run took 75 s.
The command benches merge identical transistors in parallel into one
instance with m wherever a run has no mismatch (guitank/merge.py): the
extracted cells hold each finger as a device of its own, and the whole
circuit's 591 transistors become 164 instances, which made a whole-circuit
run about 4.5 times faster, with every figure within a tenth of its margin
of the run before and most of them the same to every printed digit. A mismatch sample
simulates every transistor as drawn, because copies made with m share one
mismatch draw. doc/failures.rst ("CI over its CPU budget") gives the
earlier runs (372, 258 and 237 core-minutes), the shortened runs with the
convergence run behind each, and the comparison of every row of the
merged run with the last run without merging. The same ngspice deck took
7.3 s of CPU at one hour of the day and 9 to 20 s at others on this
machine, and more with every core busy, so these totals move with the
machine's load.

## Layout of the repository

| Folder | Contents |
|---|---|
| cir | one cell a file, the transformer model, the top level, estimated wire loads |
| layout | Magic Tcl of the mirror, the pair, the bank and the buffer, and the plot script |
| tb | ngspice decks, the whole-circuit fixture, the command benches and the logic testbench |
| guitank | Python: tank equations, trim procedure, measurements, search, model characterisation, runs and the merging of parallel transistors |
| model | Verilog-A model, compiled by OpenVAF |
| rtl, flow | bank search logic, and the script that takes it through the OpenROAD flow |
| signoff | the sign-off configuration, the copied limits and the pending list |
| doc | datasheet, design review table, design failures, sweeps, plots and the script that draws them |
| tests | pytest, with test inputs in tests/cases and planted faults in tests/faults |
