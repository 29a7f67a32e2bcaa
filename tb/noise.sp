guitank phase noise estimate from .noise and leeson's equation
.include cir/bank.spice
.include cir/core.spice
.include cir/mirror.spice
.include cir/pair.spice
.include cir/buffer.spice
.include cir/transformer.spice
.include cir/wires.spice
.include tb/divider.spice

* the tank at code 16
.param code=16
.param enable=0
.include tb/tank.spice

* bench thermometer for the thermal noise floor
bthermometer kelvin 0 v=temper+273.15

.control
* loaded tank with the core off: resonance, parallel resistance and q
ac lin 2401 2.0e9 3.2e9
let z = mag(v(drainp)-v(drainn))
let r_tank = vecmax(z)
let slope = deriv(z)
meas ac f0 when slope=0 fall=1
meas ac f_low when z=r_tank/sqrt(2) rise=1
meas ac f_high when z=r_tank/sqrt(2) fall=last
let q_tank = f0/(f_high - f_low)

* excess noise factor at the carrier with the core biased, against the winding losses alone
alterparam enable=1
reset
op
* the tail reaches the pair through the two primary halves
let i_tail = i(l.xtransformer.lprimaryn) - i(l.xtransformer.lprimaryp)
let kelvin = v(kelvin)
let f_start = ac1.f0 - 1e6
let f_stop = ac1.f0 + 1e6
noise v(drainp,drainn) iprobe lin 3 $&f_start $&f_stop 1
setplot noise1
let total = onoise_spectrum[1]^2
let tank = onoise_r.xtransformer.rprimaryp[1]^2 + onoise_r.xtransformer.rprimaryn[1]^2 + onoise_r.xtransformer.rsecondaryp[1]^2 + onoise_r.xtransformer.rsecondaryn[1]^2
let excess_factor = total/tank

* leeson's equation, drain amplitude from the current-limited core
let r_tank = ac1.r_tank
let q_tank = ac1.q_tank
let amplitude = 2/pi*op1.i_tail*r_tank
let p_tank = amplitude^2/(2*r_tank)
let pn_1mhz_dbc = 10*log10(2*excess_factor*1.380649e-23*op1.kelvin/p_tank*(1 + (ac1.f0/(2*q_tank*1e6))^2))
print r_tank q_tank excess_factor p_tank pn_1mhz_dbc
.endc
.end
