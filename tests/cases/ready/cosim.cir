xo_ready through d_cosim, ready after 1026 rising edges of clk_raw

vclk clk_raw 0 pulse(0 1.8 31.2n 0.1n 0.1n 31.15n 62.5n)
ven en 0 pwl(0 0 10n 0 10.1n 1.8)
vamp amp_ok 0 pwl(0 0 10n 0 10.1n 1.8)

* the node lists run from each vector's most significant bit
ain [clk_raw en amp_ok] [clk_raw_d en_d amp_ok_d] to_digital
adut [clk_raw_d en_d amp_ok_d] [ready_d clk_d on_d run_d] logic
aout [ready_d clk_d on_d run_d] [ready clk slicer_on slicer_run] to_analog
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=0.1n t_fall=0.1n
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p

.control
tran 1n 64.3u
meas tran run_rise when v(slicer_run)=0.9 rise=1
meas tran ready_rise when v(ready)=0.9 rise=1
meas tran clk_before find v(clk) at=64.09u
meas tran clk_after find v(clk) at=64.17u
meas tran slicer_on_end find v(slicer_on) at=64.29u
.endc
.end
