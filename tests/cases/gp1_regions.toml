# GP1 regions for the synthetic tables of tests/test_gp1.py
vsb = 0.0
saturation_margin = 0.0

[band.low]
vds = [0.2, 0.4]

[band.high]
vds = [0.9, 1.6]

[device.m1]
kind = "pfet_01v8"
bands = ["low"]
l_um = [0.25, 1.0]
gm_id = [5.0, 22.0]

[device.m2]
kind = "pfet_01v8"
bands = ["low"]
l_um = [0.25, 1.0]
gm_id = [5.0, 22.0]

[device.m3]
kind = "nfet_01v8"
bands = ["low"]
l_um = [0.25, 1.0]
gm_id = [5.0, 22.0]

[device.m4]
kind = "nfet_01v8"
bands = ["low"]
l_um = [0.25, 1.0]
gm_id = [5.0, 22.0]

[device.m5]
kind = "pfet_01v8"
bands = ["low"]
l_um = [0.25, 1.0]
gm_id = [5.0, 22.0]

[device.m6]
kind = "nfet_01v8"
bands = ["low", "high"]
l_um = [0.25, 1.0]
gm_id = [5.0, 22.0]

[device.m7]
kind = "pfet_01v8"
bands = ["low", "high"]
l_um = [0.25, 1.0]
gm_id = [5.0, 22.0]

[device.m8]
kind = "pfet_01v8"
bands = ["high"]
l_um = [0.25, 1.0]
gm_id = [5.0, 22.0]
