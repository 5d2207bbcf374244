# The hand-sized OTA of cells/ota/design.toml in the follower at VCM, fingers joined into one width
name = "sky130_hand_ota"
vdd = 1.8
vss = 0.0
vcm = 0.3
vcm_range = [0.2, 0.4]
vout = 0.3
swing = [0.2, 1.6]
ibias_ua = 10.0
cl_pf = 2.0
cc_pf = 1.2
rc_ohm = 765.0
overdrive_min = 0.05
diffusion_um = 0.29

[area]
fixed_um2 = 1000.0
um2_per_pf = 500.0
factor = 4.0

[device.m1]
model = "pfet_01v8"
w = 40.0
l = 0.5

[device.m2]
model = "pfet_01v8"
w = 40.0
l = 0.5

[device.m3]
model = "nfet_01v8"
w = 5.0
l = 2.0

[device.m4]
model = "nfet_01v8"
w = 5.0
l = 2.0

[device.m5]
model = "pfet_01v8"
w = 25.0
l = 1.0

[device.m6]
model = "nfet_01v8"
w = 36.0
l = 0.5

[device.m7]
model = "pfet_01v8"
w = 80.0
l = 1.0

[device.m8]
model = "pfet_01v8"
w = 10.0
l = 1.0
