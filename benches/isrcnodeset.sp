xo_isrc operating point with the cascode's gate held at each rail, then released

* One bias chain and core per state. .ic without uic holds the gate of xmk at
* its rail while ngspice finds the operating point and releases it at t = 0.
* The reference lines of every copy get the same .nodeset at the running
* state, so the reference runs in each and only the regulation loop starts
* from a rail. The figure is the worst core current error after 30 us against
* the copy whose gate was never held.
vsup vdd 0 {vdd}
.options srcsteps=0

* The gate steps off its hold at t = 0, and the trapezoidal rule then leaves
* an error of 2% in the core current that rings for tens of us, while every
* node and device current already matches the running copy. Gear does not.
.options method=gear

* gate at vdd, cascode off
xref_high vdd 0 vbp_high vbpc_high vbn_high vbnc_high vmirror_high vbn_high vdd xo_ref
xisrc_high vdd vbp_high vbpc_high xo_high 0 vbn_high vbnc_high vmirror_high gate_high gate_high xo_isrc
xcore_high xi_high xo_high 0 xo_core
xcload_high xi_high xo_high 0 xo_cload
.nodeset v(vbp_high)={vdd-0.6} v(vbpc_high)={vdd-0.85} v(vbn_high)=0.68 v(vbnc_high)=0.95
.ic v(gate_high)={vdd}

* gate at 0, cascode fully on
xref_low vdd 0 vbp_low vbpc_low vbn_low vbnc_low vmirror_low vbn_low vdd xo_ref
xisrc_low vdd vbp_low vbpc_low xo_low 0 vbn_low vbnc_low vmirror_low gate_low gate_low xo_isrc
xcore_low xi_low xo_low 0 xo_core
xcload_low xi_low xo_low 0 xo_cload
.nodeset v(vbp_low)={vdd-0.6} v(vbpc_low)={vdd-0.85} v(vbn_low)=0.68 v(vbnc_low)=0.95
.ic v(gate_low)=0

* running, the reference point
xref_run vdd 0 vbp_run vbpc_run vbn_run vbnc_run vmirror_run vbn_run vdd xo_ref
xisrc_run vdd vbp_run vbpc_run xo_run 0 vbn_run vbnc_run vmirror_run gate_run gate_run xo_isrc
xcore_run xi_run xo_run 0 xo_core
xcload_run xi_run xo_run 0 xo_cload
.nodeset v(vbp_run)={vdd-0.6} v(vbpc_run)={vdd-0.85} v(vbn_run)=0.68 v(vbnc_run)=0.95

.probe i(xisrc_high,4) i(xisrc_low,4) i(xisrc_run,4)

.control
save v(vdd) i(xisrc_high:out) i(xisrc_low:out) i(xisrc_run:out) v(gate_high) v(gate_low) v(gate_run) v(xisrc_run.mid) v(vmirror_run)
tran 50n 30u
let last = length(time) - 1
let running = abs(i(xisrc_run:out)[last])
let supply = v(vdd)[0]

* each copy must begin at its rail, and the high one with its cascode off
let held = 1
let high0 = v(gate_high)[0]
let low0 = v(gate_low)[0]
if abs(high0 - supply) > 0.01
  echo "the copy held at vdd has its gate at $&high0 V at t = 0"
  let held = 0
end
if abs(low0) > 0.01
  echo "the copy held at 0 has its gate at $&low0 V at t = 0"
  let held = 0
end
let start = abs(i(xisrc_high:out)[0])
if start > 0.05 * running
  echo "the copy held at vdd carries $&start A at t = 0"
  let held = 0
end
if running < 50u
  echo "the running copy reads $&running A"
  let held = 0
end

* the running copy must regulate, or a latched loop would be the reference
let offset = v(xisrc_run.mid)[last] - v(vmirror_run)[last]
if abs(offset) > 0.02
  echo "the running copy holds mid $&offset V away from vmirror"
  let held = 0
end

let worst = 0
foreach copy high low
  let error = 100 * abs(abs(i(xisrc_$copy:out)[last]) - running) / running
  let gate_error = v(gate_{$copy})[last] - v(gate_run)[last]
  echo "$copy error $&error gate $&gate_error V"
  if error > worst
    let worst = error
  end
end
if held > 0
  let worst_error_pct = worst
  echo "worst_error_pct = $&worst_error_pct"
else
  echo "no figure"
end
.endc
.end
