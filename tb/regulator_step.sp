regulator enable and disable steps of the core with the real tank loads

.include cir/regulator.spice

* steady supply, reference through its source impedance
vdd vdd 0 {vdd}
vsrc vsrc 0 {vref}
rsrc vsrc vref 1k

* ireg from a pmos mirror, as the bias block feeds it
ibias pbias 0 20u
xbiasd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiaso ireg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xreg vdd 0 vref ireg vtank regulator

* macro loads: core, bank at the middle code, buffer, transformer, wiring and divider input
.include cir/core.spice
.include cir/bank.spice
.include cir/buffer.spice
.include cir/transformer.spice
.include cir/wires.spice
.include tb/divider.spice
vreference reference 0 {vref}
rreference reference vbias 100
vcode4 code4 0 {vdd}
vcodelow codelow 0 0
iitail vdd itail 100u
xcore 0 vbias itail en drainp drainn gatep gaten vgate core
xbank 0 vtank vbias gatep gaten codelow codelow codelow codelow code4 bank
xbuffer vtank 0 gatep gaten outp outn buffer
xtransformer drainp drainn vtank gatep gaten vgate transformer
xwires 0 drainp drainn gatep gaten vtank outp outn wires
vdivider divider_supply 0 1.2
xdivider divider_supply 0 outp outn divider_input

* enable at 100 ns, kick at 115 ns, disable at 250 ns
venable enable 0 pwl(0 0 100n 0 100.1n {vdd} 250n {vdd} 250.1n 0)
renable enable en 1k
ikick 0 drainp pulse(0 2m 115n 10p 10p 40p 1)

.control
set num_threads=1
save vtank i(vdd)

* the operating point must be the running state, vtank near vref and the regulator drawing current
op
let vop = v(vtank)
let iop = -1000 * i(vdd)
echo "operating point vtank (V): $&vop"
echo "operating point supply current (mA): $&iop"

tran 10p 350n 0 10p

* settled levels before the enable edge and late in the enabled interval
meas tran vbefore avg v(vtank) from=80n to=100n
meas tran venabled avg v(vtank) from=230n to=250n
meas tran vlow min v(vtank) from=100n to=250n
meas tran vhigh max v(vtank) from=250n to=350n
meas tran vlate avg v(vtank) from=330n to=350n
meas tran ibefore avg i(vdd) from=80n to=100n
meas tran ienabled avg i(vdd) from=230n to=250n

* the disabled state is the one before the enable edge, so the overshoot is taken from vbefore
let droop = 1000 * (vbefore - vlow)
let overshoot = 1000 * (vhigh - vbefore)

* last excursion beyond 5 mV of the enabled level, from the enable edge
let inside = (time gt 100n) * (time lt 250n)
let excursion = inside * (abs(v(vtank) - venabled) gt 5m)
let recover = (vecmax(time * excursion) - 100n) * 1e9
if recover < 0
  let recover = 0
end

let ioff = -1000 * ibefore
let ion = -1000 * ienabled
let vdrift = 1000 * (vlate - vbefore)
echo "supply current disabled and enabled (mA): $&ioff $&ion"
echo "vtank disabled, enabled (V): $&vbefore $&venabled"
echo "vtank 80 ns after the disable edge minus disabled level (mV): $&vdrift"
echo "droop_mv = $&droop"
echo "recover_ns = $&recover"
echo "overshoot_mv = $&overshoot"
.endc

.end
