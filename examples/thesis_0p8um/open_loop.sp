* Thesis op-amp open-loop gain, unity-gain frequency and phase margin with a 3.5 pF load
* Take the variant from the runner, where rc_gm6=1 sets Rc to 1/gm6 at the quiescent point
.csparam rc_gm6 = {rc_gm6}

* Supplies, input at VCM and load
vdd 4 0 5
vss 5 0 0
vin 2 0 dc 2.5 ac 1
cl 3 0 3.5p

* Close the loop at DC only
* The 1 GH inductor and 1 F capacitor hold the output at VCM and open the loop above a few
* microhertz. The gain is read as v(3)/(v(2) - v(1)), which is the differential gain with the
* 3.5 pF load whatever is left of the loop, and the input capacitance of M1 hangs on the 1 F
* capacitor rather than on the output.
lfb 3 1 1g
cfb 1 0 1

.control
* Read the quiescent point
op
let vout_v = v(3)
let idd_ua = -i(vdd)*1e6
let gm6_ms = @m.x1.m6[gm]*1e3

* Set Rc to 1/gm6 for that variant
if rc_gm6
  alter @r.x1.rc[resistance] = 1/@m.x1.m6[gm]
end
let rc_ohm = @r.x1.rc[resistance]
print vout_v idd_ua gm6_ms rc_ohm

* Sweep the differential gain
ac dec 50 1 1g
let ad = v(3)/(v(2) - v(1))
let ad_db = db(ad)

* Read the DC gain at 1 Hz
meas ac gain_db find ad_db at=1

* Unwrap the phase from 1 Hz so that a negative margin reads negative
let ad_deg = cph(ad)*180/pi
meas ac ugb_hz when ad_db=0 fall=1
meas ac phase_deg find ad_deg at=ugb_hz
let ugb_mhz = ugb_hz/1e6
let pm_deg = 180 + phase_deg
print gain_db ugb_mhz pm_deg
.endc
