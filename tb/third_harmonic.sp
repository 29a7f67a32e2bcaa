guitank open-loop gain at the carrier and at the second impedance peak
.include cir/bank.spice
.include cir/core.spice
.include cir/mirror.spice
.include cir/pair.spice
.include cir/buffer.spice
.include cir/transformer.spice
.include cir/wires.spice
.include tb/divider.spice

.param code=16
.param enable=1
.include tb/tank.spice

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
let gm = @m.xpair.xpairp.msky130_fd_pr__nfet_01v8[gm]
let ratio = ac1.f_second/ac1.f_carrier
let loop_carrier = gm/2*ac1.z21_carrier
let loop_second = gm/2*ac1.z21_second
print gm ratio loop_carrier loop_second
.endc
.end
