xo_isrc output resistance with 300 mV across it

vsup vdd 0 {vdd}
xref vdd 0 vbp vbpc vbn vbnc vmirror vbn vdd xo_ref
xisrc vdd vbp vbpc out 0 vbn vbnc vmirror isrc_gate isrc_gate xo_isrc
vout out 0 {vdd-0.3}
.csparam vdd_deck = {vdd}

.control
let low = vdd_deck - 0.31
let high = vdd_deck - 0.29
dc vout $&low $&high 0.005
let current = i(vout)
let last = length(current) - 1
let rout = (v(out)[last] - v(out)[0]) / (current[0] - current[last])
let rout_mohm = rout / 1e6
echo "rout_mohm = $&rout_mohm"
.endc
.end
