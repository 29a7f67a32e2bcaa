* loaded tank for the small-signal benches
* parameters: code enable
* the core is biased at balance from a bench tail current, with the bank,
* the buffer and its divider load, the transformer and the estimated wires
vsupply vdd 0 {vdd}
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
xcore vdd 0 vtank vref itail en steer precharge ready drainp drainn vgate core
xmirror vdd 0 itail tail precharge ready mirror
xpair 0 vtank vgate tail steer drainp drainn gatep gaten pair
xtankbank 0 vtank vref gatep gaten code0 code1 code2 code3 code4 bank
xbuffer vtank 0 gatep gaten outp outn buffer
xtransformer drainp drainn vtank gatep gaten vgate transformer
xwires 0 drainp drainn gatep gaten vtank wires
vdivider divider_supply 0 1.2
xdivider divider_supply 0 outp outn divider_input

* differential test current into drainp, out of drainn
iprobe drainn drainp dc 0 ac 1
