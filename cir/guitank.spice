* guitank top level: seven leaf cells, the lumped transformer and the estimated wires
.subckt guitank vdd vss vref en pd code0 code1 code2 code3 code4 trim0 trim1 trim2 trim3 itest outp outn
xbias vdd vss trim0 trim1 trim2 trim3 itest ireg itail pd bias
xregulator vdd vss vref ireg vtank pd regulator
xcore vdd vss vtank vref itail en steer precharge ready drainp drainn vgate core
xmirror vdd vss itail tail precharge ready mirror
xpair vss vtank vgate tail steer drainp drainn gatep gaten pair
xbank vss vtank vref gatep gaten code0 code1 code2 code3 code4 bank
xbuffer vtank vss gatep gaten outp outn buffer
xtransformer drainp drainn vtank gatep gaten vgate transformer
xwires vss drainp drainn gatep gaten vtank wires
.ends guitank
