guitank tail mirror current and gate filter corner
.include cir/mirror.spice

* itail from the bias cell's cascoded output, tail held where the steering switches sit
vvdd vdd 0 {vdd}
vvss vss 0 0
iitail vdd itail dc 100u ac 1
vtail tail 0 0.3

* bypass open, as after ready
vprecharge prechargein 0 0
rprecharge prechargein precharge 1k
vready readyin 0 {vdd}
rready readyin ready 1k
xdut vdd vss itail tail precharge ready mirror

.control
set num_threads=1
op
let tail_ma = -1e3*i(vtail)
let ratio = tail_ma/0.1
print tail_ma ratio
ac dec 40 1e3 1e7
let gain = mag(i(vtail))
let reference = gain[0]
let corner_gain = gain/reference
meas ac corner when corner_gain=0.7071 fall=1
let corner_khz = corner/1e3
print corner_khz
.endc
.end
