regulator loop gain, core off (en=0) or on (en=1)

.include cir/regulator.spice
.include cir/core.spice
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

xreg vdd 0 vref ireg vtank regulator
iinject 0 vtank dc 0 ac 0

* macro loads at their operating point, bank at the middle code
vreference reference 0 {vref}
rreference reference vbias 100
vcode4 code4 0 {vdd}
vcodelow codelow 0 0
venable enable 0 {en*vdd}
renable enable en 1k
iitail vdd itail 100u
xcore vdd 0 vtank vbias itail en tail steer drainp drainn vgate core
xpair 0 vtank vgate tail steer drainp drainn gatep gaten pair
xbank 0 vtank vbias gatep gaten codelow codelow codelow codelow code4 bank
xbuffer vtank 0 gatep gaten outp outn buffer
xtransformer drainp drainn vtank gatep gaten vgate transformer
xwires 0 drainp drainn gatep gaten vtank outp outn wires
vdivider divider_supply 0 1.2
xdivider divider_supply 0 outp outn divider_input

.control
set num_threads=1
save vtank steer i(vdd) xreg.gate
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
let pass = v(vtank) / v(xreg.gate)

* vtank pole, where the pass stage falls 3 dB below its low-frequency gain
let passmag = db(pass)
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
ac dec 100 10 10G
let t = -ac1.pass * v(xreg.gate) / v(vtank)
let mag = db(t)
let ph = 180 / pi * cph(t)
let freq = real(frequency)
let n = length(freq)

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

* phase crossing of -180 degrees
let f180 = 0
let gm = 0
let k = 0
while k < n - 1
  if ph[k] > -180
    if ph[k + 1] <= -180
      let x = (ph[k] + 180) / (ph[k] - ph[k + 1])
      let f180 = exp(ln(freq[k]) + x * (ln(freq[k + 1]) - ln(freq[k])))
      let gm = -(mag[k] + x * (mag[k + 1] - mag[k]))
      break
    end
  end
  let k = k + 1
end

let dcgain = mag[0]
echo "dc_loop_gain_db = $&dcgain"
if fu > 0
  let fumhz = fu / 1e6
  echo "crossover_mhz = $&fumhz"
  echo "phase_margin_deg = $&pm"
else
  * no crossing: stop with an error so the run is void
  echo "error: the loop gain never crosses 0 dB below 10 GHz"
  let void = missing_unity_crossing
end
if f180 > 0
  echo "phase crossover (Hz): $&f180"
  echo "gain_margin_db = $&gm"
else
  echo "note: the phase never reaches -180 degrees below 10 GHz, gain margin printed as 99"
  echo "gain_margin_db = 99"
end
.endc

.end
