# Pelgrom coefficients cut off in the middle of a table
[device.nfet_01v8
a_vt_mv_um = 5.0
