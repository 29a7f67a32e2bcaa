guitank open-loop gain at the carrier and at the second impedance peak
.include cir/bank.spice
.include cir/core.spice
.include cir/buffer.spice
.include cir/transformer.spice
.include cir/wires.spice
.include tb/divider.spice

.param code=16
.param enable=1

* the tank as the oscillator loads it, core biased at balance from a bench tail current
vtank vtank 0 1.2
vreference reference 0 {vref}
rreference reference vref 100
vcode0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
itail 0 itail 100u
ven en 0 {enable*vdd}
xcore 0 vref itail en drainp drainn gatep gaten vgate core
xbank 0 vtank vref gatep gaten code0 code1 code2 code3 code4 bank
xbuffer vtank 0 gatep gaten outp outn buffer
xtransformer drainp drainn vtank gatep gaten vgate transformer
xwires 0 drainp drainn gatep gaten vtank outp outn wires
vdivider divider_supply 0 1.2
xdivider divider_supply 0 outp outn divider_input
iprobe drainn drainp dc 0 ac 1

.control
* transfer from drain current to gate voltage with the pair cut off
alterparam enable=0
reset
ac lin 3601 1.5e9 9.5e9
let z = mag(v(drainp)-v(drainn))
let slope = deriv(z)
let transfer = real(v(gatep)-v(gaten))
meas ac f_carrier when slope=0 fall=1
meas ac f_second when slope=0 fall=2
meas ac z21_carrier find transfer at=f_carrier
meas ac z21_second find transfer at=f_second

* pair transconductance at balance
alterparam enable=1
reset
op
let gm = @m.xcore.xpairp.msky130_fd_pr__nfet_01v8[gm]
let ratio = ac1.f_second/ac1.f_carrier
let loop_carrier = gm/2*ac1.z21_carrier
let loop_second = gm/2*ac1.z21_second
print gm ratio loop_carrier loop_second
.endc
.end
