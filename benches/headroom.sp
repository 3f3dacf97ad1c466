xo16m bias headroom, least vds - max(vdsat, 4 kT/q) over every device of xo_ref and xo_isrc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/dut.spice
.include benches/lib/board.spice
.include benches/lib/crystal.spice

vsup vsup 0 {vdd}
xc0 xi xo xtal_c0
xmotional xi xo xtal_motional vc0=0
.probe i(xisrc,4)

* the run's temperature in C, for 4 kT/q
btemperature celsius 0 v=temper
rtemperature celsius 0 1meg

.control
op
let core = abs(i(xisrc:out))
let thermal = 4 * 1.380649e-23 * (v(celsius) + 273.15) / 1.602176634e-19
echo "4kT/q $&thermal V"
let least = 10

* BSIM's vdsat falls to a few tens of mV in weak inversion, where a device
* still needs about 4 kT/q to saturate, so the margin is taken from the
* larger of the two.
set devices = ( xref.xloop.xmp1.msky130_fd_pr__pfet_01v8_lvt xref.xloop.xmp2.msky130_fd_pr__pfet_01v8_lvt
+ xref.xloop.xmp3.msky130_fd_pr__pfet_01v8_lvt xref.xloop.xmp4.msky130_fd_pr__pfet_01v8_lvt
+ xref.xloop.xmp6.msky130_fd_pr__pfet_01v8_lvt xref.xloop.xm1.msky130_fd_pr__nfet_01v8
+ xref.xloop.xm2.msky130_fd_pr__nfet_01v8 xref.xloop.xmn3.msky130_fd_pr__nfet_01v8
+ xref.xloop.xmn4.msky130_fd_pr__nfet_01v8 xref.xloop.xms.msky130_fd_pr__nfet_01v8_lvt
+ xisrc.xloop.xmc.msky130_fd_pr__pfet_01v8_lvt xisrc.xloop.xmk.msky130_fd_pr__pfet_01v8_lvt
+ xisrc.xloop.xnref.msky130_fd_pr__nfet_01v8 xisrc.xloop.xnfb.msky130_fd_pr__nfet_01v8
+ xisrc.xloop.xnt.msky130_fd_pr__nfet_01v8 xisrc.xloop.xntc.msky130_fd_pr__nfet_01v8
+ xisrc.xloop.xpref.msky130_fd_pr__pfet_01v8_lvt xisrc.xloop.xpfb.msky130_fd_pr__pfet_01v8_lvt
+ xisrc.xloop.xpcref.msky130_fd_pr__pfet_01v8_lvt xisrc.xloop.xpcfb.msky130_fd_pr__pfet_01v8_lvt
+ xisrc.xloop.xnmref.msky130_fd_pr__nfet_01v8 xisrc.xloop.xnmfb.msky130_fd_pr__nfet_01v8
+ xisrc.xloop.xncref.msky130_fd_pr__nfet_01v8 xisrc.xloop.xncfb.msky130_fd_pr__nfet_01v8
+ xisrc.xloop.xnclamp.msky130_fd_pr__nfet_01v8 )

* an unknown name gives an ngspice error, which voids the run
foreach device $devices
  let vds = abs(@m.{$device}[vds])
  let vdsat = abs(@m.{$device}[vdsat])
  let margin = vds - (vdsat + thermal + abs(vdsat - thermal)) / 2
  echo "$device vds $&vds vdsat $&vdsat margin $&margin"
  if margin < least
    let least = margin
  end
  unlet vds vdsat margin
end

* a dead reference has no headroom to speak of, so it gets no figure
if core < 50u
  echo "the core current is $&core A: the bias chain is not running"
else
  let min_margin_mv = least * 1000
  echo "min_margin_mv = $&min_margin_mv"
  let core_ua = core * 1e6
  echo "core_ua = $&core_ua"
end
.endc
.end
