regulator loop gain, core off (en=0) or on (en=1)

.include cir/regulator.spice
.include cir/core.spice
.include cir/mirror.spice
.include cir/pair.spice
.include cir/bank.spice
.include cir/buffer.spice
.include cir/transformer.spice
.include cir/wires.spice
.include tb/divider.spice

.param en=1

* supply, and the reference of the regulator alone, so the ac drive reaches only its ota
vdd vdd 0 {vdd}
vsrc vsrc 0 {vref} ac 1
rsrc vsrc vref 1k

* ireg from a pmos mirror, as the bias block feeds it
ibias pbias 0 20u
xbiasd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiaso ireg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xreg vdd 0 vref ireg vtank 0 regulator
iinject 0 vtank dc 0 ac 0

* macro loads at their operating point, bank at the middle code
vreference reference 0 {vref}
rreference reference vbias 100
vcode4 code4 0 {vdd}
vcodelow codelow 0 0
venable enable 0 {en*vdd}
renable enable en 1k
iitail vdd itail 100u
xcore vdd 0 vtank vbias itail en steer precharge ready drainp drainn vgate core
xmirror vdd 0 itail tail precharge ready mirror
xpair 0 vtank vgate tail steer drainp drainn gatep gaten pair
xbank 0 vtank vbias gatep gaten codelow codelow codelow codelow code4 bank
xbuffer vtank 0 gatep gaten outp outn buffer
xtransformer drainp drainn vtank gatep gaten vgate transformer
xwires 0 drainp drainn gatep gaten vtank wires
vdivider divider_supply 0 1.2
xdivider divider_supply 0 outp outn divider_input

* bench loads for the conductance sweep, each on its own regulator
* 0.3, 1, 3 and 10 mS at 3 and 6 mA, the conductance returned to a 1.2 V source so that the sink alone sets the current
vhold hold 0 {vref}
rsrc1 vsrc vref1 1k
xbiaso1 ireg1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsweep1 vdd 0 vref1 ireg1 rail1 0 regulator
isink1 rail1 0 3m
rload1 rail1 hold 3.33k
iinject1 0 rail1 dc 0 ac 0
rsrc2 vsrc vref2 1k
xbiaso2 ireg2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsweep2 vdd 0 vref2 ireg2 rail2 0 regulator
isink2 rail2 0 3m
rload2 rail2 hold 1k
iinject2 0 rail2 dc 0 ac 0
rsrc3 vsrc vref3 1k
xbiaso3 ireg3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsweep3 vdd 0 vref3 ireg3 rail3 0 regulator
isink3 rail3 0 3m
rload3 rail3 hold 333
iinject3 0 rail3 dc 0 ac 0
rsrc4 vsrc vref4 1k
xbiaso4 ireg4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsweep4 vdd 0 vref4 ireg4 rail4 0 regulator
isink4 rail4 0 3m
rload4 rail4 hold 100
iinject4 0 rail4 dc 0 ac 0
rsrc5 vsrc vref5 1k
xbiaso5 ireg5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsweep5 vdd 0 vref5 ireg5 rail5 0 regulator
isink5 rail5 0 6m
rload5 rail5 hold 3.33k
iinject5 0 rail5 dc 0 ac 0
rsrc6 vsrc vref6 1k
xbiaso6 ireg6 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsweep6 vdd 0 vref6 ireg6 rail6 0 regulator
isink6 rail6 0 6m
rload6 rail6 hold 1k
iinject6 0 rail6 dc 0 ac 0
rsrc7 vsrc vref7 1k
xbiaso7 ireg7 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsweep7 vdd 0 vref7 ireg7 rail7 0 regulator
isink7 rail7 0 6m
rload7 rail7 hold 333
iinject7 0 rail7 dc 0 ac 0
rsrc8 vsrc vref8 1k
xbiaso8 ireg8 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsweep8 vdd 0 vref8 ireg8 rail8 0 regulator
isink8 rail8 0 6m
rload8 rail8 hold 100
iinject8 0 rail8 dc 0 ac 0

.control
set num_threads=1
save vtank steer i(vdd) xreg.gate rail1 rail2 rail3 rail4 rail5 rail6 rail7 rail8 xsweep1.gate xsweep2.gate xsweep3.gate xsweep4.gate xsweep5.gate xsweep6.gate xsweep7.gate xsweep8.gate
op
let vout = v(vtank)
let vsteer = v(steer)
let isupply = -1000 * i(vdd)
echo "vtank, steer (V): $&vout $&vsteer"
echo "supply current (mA): $&isupply"

* loop gain from two drives, because the ports leave no wire of the loop outside the cell to break
* with the reference driven, nothing enters the vtank side but the pass gate, so vtank / gate is the pass stage with its loads
* with a current into vtank, nothing enters the ota but vtank, so gate / vtank is the ota
* the product is the loop gain cut at the pass gate, and 1 + T vanishes exactly at the closed-loop poles
ac dec 100 10 10G
let pass0 = v(vtank) / v(xreg.gate)
let pass1 = v(rail1) / v(xsweep1.gate)
let pass2 = v(rail2) / v(xsweep2.gate)
let pass3 = v(rail3) / v(xsweep3.gate)
let pass4 = v(rail4) / v(xsweep4.gate)
let pass5 = v(rail5) / v(xsweep5.gate)
let pass6 = v(rail6) / v(xsweep6.gate)
let pass7 = v(rail7) / v(xsweep7.gate)
let pass8 = v(rail8) / v(xsweep8.gate)

* vtank pole, where the pass stage falls 3 dB below its low-frequency gain
let passmag = db(pass0)
let passfreq = real(frequency)
let fpole = 0
let k = 0
while k < length(passmag) - 1
  if passmag[k + 1] <= passmag[0] - 3
    let x = (passmag[0] - 3 - passmag[k]) / (passmag[k + 1] - passmag[k])
    let fpole = exp(ln(passfreq[k]) + x * (ln(passfreq[k + 1]) - ln(passfreq[k])))
    break
  end
  let k = k + 1
end
if fpole > 0
  let fpolemhz = fpole / 1e6
  echo "vtank_pole_mhz = $&fpolemhz"
end

alter vsrc acmag = 0
alter iinject acmag = 1
foreach k 1 2 3 4 5 6 7 8
  alter iinject$k acmag = 1
end
ac dec 100 10 10G
let t0 = -ac1.pass0 * v(xreg.gate) / v(vtank)
let t1 = -ac1.pass1 * v(xsweep1.gate) / v(rail1)
let t2 = -ac1.pass2 * v(xsweep2.gate) / v(rail2)
let t3 = -ac1.pass3 * v(xsweep3.gate) / v(rail3)
let t4 = -ac1.pass4 * v(xsweep4.gate) / v(rail4)
let t5 = -ac1.pass5 * v(xsweep5.gate) / v(rail5)
let t6 = -ac1.pass6 * v(xsweep6.gate) / v(rail6)
let t7 = -ac1.pass7 * v(xsweep7.gate) / v(rail7)
let t8 = -ac1.pass8 * v(xsweep8.gate) / v(rail8)

* closed-loop output impedance with the macro loads
let zout = mag(v(vtank))
let zpeak = vecmax(zout)
echo "zout_peak_ohm = $&zpeak"

* crossover and margins of every loop, 0 with the macro loads and 1 to 8 with the bench loads
let freq = real(frequency)
let n = length(freq)
let worstpm = 180
let worstgm = 99
let sweeppm = 180
let sweepgm = 99
let sweepfumin = 1e12
let sweepfumax = 0
foreach case 0 1 2 3 4 5 6 7 8
  let mag = db(t$case)
  let ph = 180 / pi * cph(t$case)

  * unity-gain crossover, interpolated in log frequency
  let fu = 0
  let pm = 0
  let k = 0
  while k < n - 1
    if mag[k] > 0
      if mag[k + 1] <= 0
        let x = mag[k] / (mag[k] - mag[k + 1])
        let fu = exp(ln(freq[k]) + x * (ln(freq[k + 1]) - ln(freq[k])))
        let pm = 180 + ph[k] + x * (ph[k + 1] - ph[k])
        break
      end
    end
    let k = k + 1
  end

  * phase crossing of -180 degrees, 99 dB when there is none
  let gm = 99
  let k = 0
  while k < n - 1
    if ph[k] > -180
      if ph[k + 1] <= -180
        let x = (ph[k] + 180) / (ph[k] - ph[k + 1])
        let gm = -(mag[k] + x * (mag[k + 1] - mag[k]))
        break
      end
    end
    let k = k + 1
  end

  * a loop that never crosses 0 dB stops the run with an error, so the run is void
  if fu = 0
    echo "error: loop $case never crosses 0 dB below 10 GHz"
    let void = missing_unity_crossing
  end
  let fumhz = fu / 1e6
  let dcgain = mag[0]
  echo "loop $case: dc gain $&dcgain dB, crossover $&fumhz MHz, phase margin $&pm deg, gain margin $&gm dB"
  if pm < worstpm
    let worstpm = pm
  end
  if gm < worstgm
    let worstgm = gm
  end
  if $case = 0
    echo "dc_loop_gain_db = $&dcgain"
    echo "crossover_mhz = $&fumhz"
  else
    if pm < sweeppm
      let sweeppm = pm
    end
    if gm < sweepgm
      let sweepgm = gm
    end
    if fumhz < sweepfumin
      let sweepfumin = fumhz
    end
    if fumhz > sweepfumax
      let sweepfumax = fumhz
    end
  end
end

* the rows take the worst of the macro loads and the load sweep
echo "sweep_crossover_min_mhz = $&sweepfumin"
echo "sweep_crossover_max_mhz = $&sweepfumax"
echo "sweep_phase_margin_deg = $&sweeppm"
echo "sweep_gain_margin_db = $&sweepgm"
echo "phase_margin_deg = $&worstpm"
echo "gain_margin_db = $&worstgm"
.endc

.end
