guitank bank capacitance steps at 2.44 GHz
.include cir/bank.spice

.param code=0
vvtank vtank 0 {vref}
vvref vref 0 {vref}
vcode0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* differential drive about the secondary centre tap
vdrivep tankp 0 dc 1.15 ac 0.5
vdriven tankn 0 dc 1.15 ac 0.5 180
xdut 0 vtank vref tankp tankn code0 code1 code2 code3 code4 bank

.control
set num_threads=1
setplot const
let cdiff = vector(32)
let omega = 2*pi*2.44e9
let k = 0
while k < 32
  alterparam code = $&k
  reset
  ac lin 1 2.44e9 2.44e9
  let cdiff[k] = imag(-i(vdrivep))/omega
  let k = k + 1
end

let steps = vector(31)
let k = 0
while k < 31
  let steps[k] = cdiff[k+1] - cdiff[k]
  let k = k + 1
end
let min_step_ff = vecmin(steps)*1e15
let max_step_ff = vecmax(steps)*1e15
let c_code0_ff = cdiff[0]*1e15
let c_code31_ff = cdiff[31]*1e15
print min_step_ff max_step_ff c_code0_ff c_code31_ff
.endc
.end
