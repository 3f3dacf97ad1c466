xo16m bias headroom, least vds - vdsat over every device of xo_ref and xo_isrc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/dut.spice
.include benches/lib/board.spice
.include benches/lib/crystal.spice

vsup vsup 0 {vdd}
xc0 xi xo xtal_c0
xmotional xi xo xtal_motional vc0=0
.probe i(xisrc,4)

.control
op
let core = abs(i(xisrc:out))
let least = 10

* every transistor of xo_ref and xo_isrc, one each
let margin = abs(@m.xref.xloop.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xloop.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xmp1 margin $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xref.xloop.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xloop.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xmp2 margin $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xref.xloop.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xloop.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xmp3 margin $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xref.xloop.xmp4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xloop.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xmp4 margin $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xref.xloop.xmp6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xloop.xmp6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xmp6 margin $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xref.xloop.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xref.xloop.xm1.msky130_fd_pr__nfet_01v8[vdsat])
echo "xm1 margin $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xref.xloop.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xref.xloop.xm2.msky130_fd_pr__nfet_01v8[vdsat])
echo "xm2 margin $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xref.xloop.xmn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xref.xloop.xmn3.msky130_fd_pr__nfet_01v8[vdsat])
echo "xmn3 margin $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xref.xloop.xmn4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xref.xloop.xmn4.msky130_fd_pr__nfet_01v8[vdsat])
echo "xmn4 margin $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xref.xloop.xms.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xref.xloop.xms.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "xms margin $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xisrc.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xisrc.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xmc margin $&margin"
if margin < least
  let least = margin
end
let margin = abs(@m.xisrc.xmk.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xisrc.xmk.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xmk margin $&margin"
if margin < least
  let least = margin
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
