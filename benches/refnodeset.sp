xo_ref operating point held at each degenerate state, then released

* One copy of the bias chain per start state. .ic without uic holds each
* copy's lines at its state while ngspice finds the operating point, so every
* other node of the copy sits at the DC solution of that state, and releases
* them at t = 0. A copy whose state is a second DC solution stays there for
* the 30 us of the transient and reads near 100%; the start-up must carry
* every copy to the running point. Gmin and source stepping are off, so that
* a held state that Newton cannot solve shows as ngspice's transient
* fallback in the log rather than as a stepped solution. The reference is
* the copy held at the running state, and when it reads dead too, there is
* no figure.
vsup vdd 0 {vdd}
.options gminsteps=0 srcsteps=0

* every line at its off rail
xref_all vdd 0 vbp_all vbpc_all xo_ref
xisrc_all vdd vbp_all vbpc_all xo_all xo_isrc
xcore_all xi_all xo_all 0 xo_core
.ic v(vbp_all)={vdd} v(vbpc_all)={vdd} v(xref_all.vbn)=0 v(xref_all.xloop.vbnc)=0

* main loop dead, cascode lines running
xref_main vdd 0 vbp_main vbpc_main xo_ref
xisrc_main vdd vbp_main vbpc_main xo_main xo_isrc
xcore_main xi_main xo_main 0 xo_core
.ic v(vbp_main)={vdd} v(vbpc_main)={vdd-0.85} v(xref_main.vbn)=0 v(xref_main.xloop.vbnc)=0.95

* cascode lines dead, main lines running
xref_cascode vdd 0 vbp_cascode vbpc_cascode xo_ref
xisrc_cascode vdd vbp_cascode vbpc_cascode xo_cascode xo_isrc
xcore_cascode xi_cascode xo_cascode 0 xo_core
.ic v(vbp_cascode)={vdd-0.6} v(vbpc_cascode)={vdd} v(xref_cascode.vbn)=0.68 v(xref_cascode.xloop.vbnc)=0

* both pmos lines dead
xref_pmos vdd 0 vbp_pmos vbpc_pmos xo_ref
xisrc_pmos vdd vbp_pmos vbpc_pmos xo_pmos xo_isrc
xcore_pmos xi_pmos xo_pmos 0 xo_core
.ic v(vbp_pmos)={vdd} v(vbpc_pmos)={vdd} v(xref_pmos.vbn)=0.68 v(xref_pmos.xloop.vbnc)=0.95

* both nmos lines dead
xref_nmos vdd 0 vbp_nmos vbpc_nmos xo_ref
xisrc_nmos vdd vbp_nmos vbpc_nmos xo_nmos xo_isrc
xcore_nmos xi_nmos xo_nmos 0 xo_core
.ic v(vbp_nmos)={vdd-0.6} v(vbpc_nmos)={vdd-0.85} v(xref_nmos.vbn)=0 v(xref_nmos.xloop.vbnc)=0

* running, the reference point
xref_run vdd 0 vbp_run vbpc_run xo_ref
xisrc_run vdd vbp_run vbpc_run xo_run xo_isrc
xcore_run xi_run xo_run 0 xo_core
.ic v(vbp_run)={vdd-0.6} v(vbpc_run)={vdd-0.85} v(xref_run.vbn)=0.68 v(xref_run.xloop.vbnc)=0.95

.probe i(xisrc_all,4) i(xisrc_main,4) i(xisrc_cascode,4) i(xisrc_pmos,4) i(xisrc_nmos,4) i(xisrc_run,4)

.control
save i(xisrc_all:out) i(xisrc_main:out) i(xisrc_cascode:out) i(xisrc_pmos:out) i(xisrc_nmos:out) i(xisrc_run:out) v(xref_nmos.vbn)
tran 50n 30u
let last = length(time) - 1
let running = abs(i(xisrc_run:out)[last])
* each copy must begin in its state: under 5% of the running core current
* where a PMOS line or the main loop is held dead (the lvt copies leak 2 to
* 5 uA at ff_hot), and vbn at 0 where the NMOS lines are
let held = 1
foreach copy all main cascode pmos
  let start = abs(i(xisrc_$copy:out)[0])
  if start > 0.05 * running
    echo "the copy held at state $copy carries $&start A at t = 0"
    let held = 0
  end
end
let vbn0 = v(xref_nmos.vbn)[0]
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
