xo_ref operating point held at each degenerate state, then released

* One copy of the bias chain per start state. .ic without uic holds each
* copy's lines at its state while ngspice finds the operating point, so every
* other node of the copy sits at the DC solution of that state, and releases
* them at t = 0. A copy whose state is a second DC solution stays there for
* the 30 us of the transient and reads near 100%; the start-up must carry
* every copy to the running point. Source stepping is off, because it would
* ramp the held lines with the supply. Gmin stepping stays on: with its bias
* lines held dead, the regulation amplifier of xo_isrc floats and Newton
* alone fails. ngspice's transient fallback drops the holds, and the checks
* below then give no figure. The reference is the copy held at the running
* state, and when it reads dead too, there is no figure.
vsup vdd 0 {vdd}
.options srcsteps=0

* every line at its off rail
xref_all vdd 0 vbp_all vbpc_all vbn_all vbnc_all vmirror_all vbn_all vdd xo_ref
xisrc_all vdd vbp_all vbpc_all xo_all 0 vbn_all vbnc_all vmirror_all isrc_gate_all isrc_gate_all xo_isrc
xcore_all xi_all xo_all 0 xo_core
.ic v(vbp_all)={vdd} v(vbpc_all)={vdd} v(vbn_all)=0 v(vbnc_all)=0

* main loop dead, cascode lines running
xref_main vdd 0 vbp_main vbpc_main vbn_main vbnc_main vmirror_main vbn_main vdd xo_ref
xisrc_main vdd vbp_main vbpc_main xo_main 0 vbn_main vbnc_main vmirror_main isrc_gate_main isrc_gate_main xo_isrc
xcore_main xi_main xo_main 0 xo_core
.ic v(vbp_main)={vdd} v(vbpc_main)={vdd-0.85} v(vbn_main)=0 v(vbnc_main)=0.95

* cascode lines dead, main lines running
xref_cascode vdd 0 vbp_cascode vbpc_cascode vbn_cascode vbnc_cascode vmirror_cascode vbn_cascode vdd xo_ref
xisrc_cascode vdd vbp_cascode vbpc_cascode xo_cascode 0 vbn_cascode vbnc_cascode vmirror_cascode isrc_gate_cascode isrc_gate_cascode xo_isrc
xcore_cascode xi_cascode xo_cascode 0 xo_core
.ic v(vbp_cascode)={vdd-0.6} v(vbpc_cascode)={vdd} v(vbn_cascode)=0.68 v(vbnc_cascode)=0

* both pmos lines dead
xref_pmos vdd 0 vbp_pmos vbpc_pmos vbn_pmos vbnc_pmos vmirror_pmos vbn_pmos vdd xo_ref
xisrc_pmos vdd vbp_pmos vbpc_pmos xo_pmos 0 vbn_pmos vbnc_pmos vmirror_pmos isrc_gate_pmos isrc_gate_pmos xo_isrc
xcore_pmos xi_pmos xo_pmos 0 xo_core
.ic v(vbp_pmos)={vdd} v(vbpc_pmos)={vdd} v(vbn_pmos)=0.68 v(vbnc_pmos)=0.95

* both nmos lines dead
xref_nmos vdd 0 vbp_nmos vbpc_nmos vbn_nmos vbnc_nmos vmirror_nmos vbn_nmos vdd xo_ref
xisrc_nmos vdd vbp_nmos vbpc_nmos xo_nmos 0 vbn_nmos vbnc_nmos vmirror_nmos isrc_gate_nmos isrc_gate_nmos xo_isrc
xcore_nmos xi_nmos xo_nmos 0 xo_core
.ic v(vbp_nmos)={vdd-0.6} v(vbpc_nmos)={vdd-0.85} v(vbn_nmos)=0 v(vbnc_nmos)=0

* running, the reference point
xref_run vdd 0 vbp_run vbpc_run vbn_run vbnc_run vmirror_run vbn_run vdd xo_ref
xisrc_run vdd vbp_run vbpc_run xo_run 0 vbn_run vbnc_run vmirror_run isrc_gate_run isrc_gate_run xo_isrc
xcore_run xi_run xo_run 0 xo_core
.ic v(vbp_run)={vdd-0.6} v(vbpc_run)={vdd-0.85} v(vbn_run)=0.68 v(vbnc_run)=0.95

.probe i(xisrc_all,4) i(xisrc_main,4) i(xisrc_cascode,4) i(xisrc_pmos,4) i(xisrc_nmos,4) i(xisrc_run,4)

.control
save i(xisrc_all:out) i(xisrc_main:out) i(xisrc_cascode:out) i(xisrc_pmos:out) i(xisrc_nmos:out) i(xisrc_run:out) v(vbn_nmos) v(vbpc_cascode) v(vdd)
tran 50n 30u
let last = length(time) - 1
let running = abs(i(xisrc_run:out)[last])
* each copy must begin in its state: under 5% of the running core current
* where vbp is held dead (the lvt copies leak 2 to 5 uA at ff_hot), vbpc at
* vdd where the cascode lines are, and vbn at 0 where the NMOS lines are.
* The cascode state keeps vbp running and xo_isrc's amplifier drives its
* cascode, so its core current is not dead and is not checked.
let held = 1
foreach copy all main pmos
  let start = abs(i(xisrc_$copy:out)[0])
  if start > 0.05 * running
    echo "the copy held at state $copy carries $&start A at t = 0"
    let held = 0
  end
end
let vbpc0 = v(vdd)[0] - v(vbpc_cascode)[0]
if abs(vbpc0) > 0.01
  echo "the copy held with its cascode lines dead has vbpc $&vbpc0 V below vdd at t = 0"
  let held = 0
end
let vbn0 = v(vbn_nmos)[0]
if vbn0 > 0.05
  echo "the copy held with its NMOS lines dead has vbn = $&vbn0 V at t = 0"
  let held = 0
end
let worst = 0
foreach copy all main cascode pmos nmos
  let error = 100 * abs(abs(i(xisrc_$copy:out)[last]) - running) / running
  echo "$copy error $&error"
  if error > worst
    let worst = error
  end
end
if running < 50u
  echo "the copy started at the running state reads $&running A"
  let held = 0
end
if held > 0
  let worst_error_pct = worst
  echo "worst_error_pct = $&worst_error_pct"
else
  echo "no figure"
end
.endc
.end
