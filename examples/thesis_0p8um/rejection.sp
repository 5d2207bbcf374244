* Thesis op-amp common-mode and supply rejection at 1 Hz, output held at VCM
* Take the variant from the runner, where rc_gm6=1 sets Rc to 1/gm6 at the quiescent point
.csparam rc_gm6 = {rc_gm6}

* Supplies, sources and load, each switched on in its own sweep
vdd 4 0 dc 5 ac 0
vss 5 0 dc 0 ac 0
vin in 0 dc 2.5 ac 0
vdiff 2 in dc 0 ac 1
cl 3 0 3.5p

* Close the loop at DC only
* As in the open-loop deck, and the 1 F capacitor returns to the common-mode source, so that
* v(1) follows v(in) at 1 Hz to a part in 1e10.
lfb 3 1 1g
cfb 1 in 1

.control
* Set Rc to 1/gm6 for that variant
op
if rc_gm6
  alter @r.x1.rc[resistance] = 1/@m.x1.m6[gm]
end

* Drive the inputs apart
ac lin 1 1 1
let ad = v(3)/(v(2) - v(1))

* Drive both inputs together
alter @vdiff[acmag] = 0
alter @vin[acmag] = 1
ac lin 1 1 1
let acm = v(3)/v(in)

* Ripple VDD, then VSS, with both inputs at VCM
alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1 1
let avdd = v(3)/v(4)
alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac lin 1 1 1
let avss = v(3)/v(5)

* Divide the differential gain by each
let cm_gain_db = db(ac2.acm)
let vdd_gain_db = db(ac3.avdd)
let vss_gain_db = db(avss)
let cmrr_db = db(ac1.ad/ac2.acm)
let psrr_db = db(ac1.ad/ac3.avdd)
let psrr_vss_db = db(ac1.ad/avss)
print cm_gain_db vdd_gain_db vss_gain_db cmrr_db psrr_db psrr_vss_db
.endc
