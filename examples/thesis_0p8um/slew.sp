* Thesis op-amp slew rate, unity-gain follower stepped from 1.5 V to 3.5 V with a 3.5 pF load
* Take the variant from the runner, where rc_gm6=1 sets Rc to 1/gm6 at the quiescent point
.csparam rc_gm6 = {rc_gm6}

* Supplies, follower and load
vdd 4 0 5
vss 5 0 0
vfb 1 3 0
cl 3 0 3.5p

* Step up at 100 ns and down at 501 ns, with 1 ns edges
* The DC value puts the operating point, and so gm6, at VCM, and the transient starts at 1.5 V.
vin 2 0 dc 2.5 pulse(1.5 3.5 100n 1n 1n 400n 1u)

.control
* Set Rc to 1/gm6 for that variant
op
if rc_gm6
  alter @r.x1.rc[resistance] = 1/@m.x1.m6[gm]
end

* Time both edges between 20 % and 80 % of the step (1.9 V and 3.1 V)
tran 0.1n 1u 0 0.1n
meas tran rise_20 when v(3)=1.9 rise=1 td=100n
meas tran rise_80 when v(3)=3.1 rise=1 td=100n
meas tran fall_80 when v(3)=3.1 fall=1 td=500n
meas tran fall_20 when v(3)=1.9 fall=1 td=500n
let sr_rise_vus = 1.2/(rise_80 - rise_20)/1e6
let sr_fall_vus = 1.2/(fall_20 - fall_80)/1e6
print sr_rise_vus sr_fall_vus
.endc
