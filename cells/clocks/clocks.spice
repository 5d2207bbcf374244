* Two-phase non-overlapping clocks with delayed phases, XSPICE digital models
*
* The clock runs while en is high. en is taken on the falling edge of the clock,
* so the gated clock always starts and stops with a whole high half. With the
* clock stopped, p1 (sampling) stays high and p2 low.
.subckt clocks en p1 p1b p1d p1db p2 p2b p2d p2db fs=2e6 gap=5n lag=5n edge=1n
vcontrol control 0 0
aclock control clock oscillator
aenable [en] [enable] enable_bridge
ainvert clock clock_b inverter
aflop enable clock_b null null enable_held enable_held_b flop
agate [clock enable_held] gated and_gate
agated_b gated gated_b inverter

* Cross-coupled NOR pair: the non-overlap gap is one NOR delay after the delayed phase falls
anor1 [gated p2d_int] p1_int nor_gate
anor2 [gated_b p1d_int] p2_int nor_gate
adelay1 p1_int p1d_int delay
adelay2 p2_int p2d_int delay
ainv1 p1_int p1b_int inverter
ainv1d p1d_int p1db_int inverter
ainv2 p2_int p2b_int inverter
ainv2d p2d_int p2db_int inverter

* Drive the switch gates at vdd
adrive [p1_int p1b_int p1d_int p1db_int p2_int p2b_int p2d_int p2db_int]
+ [p1 p1b p1d p1db p2 p2b p2d p2db] gate_bridge

.model oscillator d_osc(cntl_array=[-1 1] freq_array=[{fs} {fs}] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-12 fall_delay=1e-12)
.model enable_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12
+ fall_delay=1e-12)
.model and_gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model inverter d_inverter(rise_delay=0.1n fall_delay=0.1n)
.model nor_gate d_nor(rise_delay={gap} fall_delay={gap})
.model delay d_buffer(rise_delay={lag} fall_delay={lag})
.model gate_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={edge} t_fall={edge})
.ends clocks
