xo_ready clock gate and its enable flop, EN falling across a rising edge of clk_raw

* xo_ready_run starts with ready high and the gate open (the .ic below), and EN
* falls at offset from the second rising edge of clk_raw, from -1 ns to +1 ns in
* 50 ps steps. Every run is appended to clockgate.txt.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=62.5n edge=93.75n offset=0 skew=0.1n

vsup vsup 0 {vdd}
rsup vsup vdd 1
vdrive drive 0 {vdd}

* clk_raw through a copy of the slicer's output buffer, from edges like its second inverter's
vc c 0 pulse({vdd} 0 {period/2} 0.4n 0.4n {period/2-0.4n} {period})
xn3 clk_raw c 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp3 clk_raw c drive drive sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_clk_raw clk_raw 0 5f

* en and amp_ok from the chip's logic
ven en_in 0 pwl(0 {vdd} {edge+offset+skew-50p} {vdd} {edge+offset+skew+50p} 0)
xen en_in 0 0 drive drive en sky130_fd_sc_hd__buf_2
xamp drive 0 0 drive drive amp_ok sky130_fd_sc_hd__buf_2

.include benches/lib/logic_running.spice

* next stages: the IP's CLK pin load, the chip's logic on ready, the slicer's switches
cclk clk 0 50f
xclkload clk 0 0 drive drive clkload sky130_fd_sc_hd__clkbuf_4
xreadyload ready 0 0 drive drive ready_load sky130_fd_sc_hd__inv_1
xon slicer_on 0 0 drive drive on_load sky130_fd_sc_hd__inv_1
xrun slicer_run 0 0 drive drive run_load sky130_fd_sc_hd__inv_1

* ready high, gate open: every flop holds 1. The gates' latches are transparent
* while clk_raw is low at the start, so they take their enables at the operating point.
.param running=1
.include benches/lib/ready_presets.spice

* The step bound stays off the clock's grid: with 20 ps a step landed within
* 1e-22 s of the pulse source's breakpoint at 93.75 ns and ngspice stopped with
* "timestep too small".
.control
set appendwrite
save v(clk) v(clk_raw) v(en) v(ready) i(vsup)
let step = 0
while step < 41
  let shift = -1e-9 + 50e-12 * step
  alterparam offset = $&shift
  reset
  tran 10p 230n 0 97p
  wrdata clockgate.txt v(clk) v(clk_raw) v(en) v(ready) i(vsup)
  let step = step + 1
end
.endc
.end
