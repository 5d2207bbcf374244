* Thesis op-amp input common-mode range, unity-gain follower swept from 0 V to 5 V
* Take the variant from the runner, where rc_gm6=1 sets Rc to 1/gm6 at the quiescent point
.csparam rc_gm6 = {rc_gm6}

* Supplies, follower and load
vdd 4 0 5
vss 5 0 0
vin 2 0 2.5
vfb 1 3 0
cl 3 0 3.5p

.control
* Set Rc to 1/gm6 for that variant
op
if rc_gm6
  alter @r.x1.rc[resistance] = 1/@m.x1.m6[gm]
end

* Sweep the input in 1 mV steps
dc vin 0 5 1m

* Bound the range around VCM where the slope stays within 1 % of unity
* A follower's slope is A/(1 + A), so the edges fall where the open-loop gain drops to about 99.
let slope_error = abs(deriv(v(3)) - 1)
meas dc icmr_low_v when slope_error=0.01 cross=last from=0 to=2.5
meas dc icmr_high_v when slope_error=0.01 cross=1 from=2.5 to=5
print icmr_low_v icmr_high_v
.endc
