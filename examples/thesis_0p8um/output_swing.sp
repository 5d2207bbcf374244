* Thesis op-amp output swing, inverting gain of -10 around VCM swept across both rails
* Take the variant from the runner, where rc_gm6=1 sets Rc to 1/gm6 at the quiescent point
.csparam rc_gm6 = {rc_gm6}

* Supplies, reference and load
vdd 4 0 5
vss 5 0 0
vref 2 0 2.5
cl 3 0 3.5p

* Gain of -10 from 10 kOhm and 100 kOhm
vin in 0 2.5
rin in 1 10k
rf 1 3 100k

.control
* Set Rc to 1/gm6 for that variant
op
if rc_gm6
  alter @r.x1.rc[resistance] = 1/@m.x1.m6[gm]
end

* Sweep the input in 0.1 mV steps, 1 mV at the output
dc vin 2 3 0.1m

* Bound the output range where the gain stays within 10 % of its value at VCM
* The closed-loop gain is -10/(1 + 11/A), so the edges fall where the open-loop gain drops to
* about 99, as in the input range deck.
let gain = deriv(v(3))
meas dc mid_gain find gain at=2.5
let gain_error = abs(gain/mid_gain - 1)
meas dc input_low when gain_error=0.1 cross=last from=2 to=2.5
meas dc input_high when gain_error=0.1 cross=1 from=2.5 to=3
meas dc swing_high_v find v(3) at=input_low
meas dc swing_low_v find v(3) at=input_high
print swing_low_v swing_high_v
.endc
