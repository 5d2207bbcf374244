# Made-up Pelgrom coefficients with round values for hand calculations
kit = "sky130A"
corner = "tt"

[device.nfet_01v8]
a_vt_mv_um = 5.0
a_beta_percent_um = 1.0

[device.pfet_01v8]
a_vt_mv_um = 8.0
a_beta_percent_um = 0.5
