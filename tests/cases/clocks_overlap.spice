* Clocks whose phases overlap: no cross-coupled NOR pair, and the second phase early
.subckt clocks en p1 p1b p1d p1db p2 p2b p2d p2db
vcontrol control 0 0
aclock control clock oscillator
aenable [en] [enable] enable_bridge
aflop enable clock_b null null enable_held enable_held_b flop
ainvert clock clock_b inverter
agate [clock enable_held] gated and_gate
ap1 gated p1_int late_inverter
ap2 gated p2_int early_buffer
adelay1 p1_int p1d_int delay
adelay2 p2_int p2d_int delay
adrive [p1_int p1d_int p2_int p2d_int] [p1 p1d p2 p2d] gate_bridge
.model oscillator d_osc(cntl_array=[-1 1] freq_array=[2e6 2e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-12 fall_delay=1e-12)
.model enable_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model and_gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model inverter d_inverter(rise_delay=0.1n fall_delay=0.1n)
.model late_inverter d_inverter(rise_delay=10n fall_delay=10n)
.model early_buffer d_buffer(rise_delay=1n fall_delay=1n)
.model delay d_buffer(rise_delay=5n fall_delay=5n)
.model gate_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.ends clocks
