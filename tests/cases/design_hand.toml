# OTA design point, sized by hand (cells/ota/design.toml up to commit 9c75ff5)
cell = "ota"
vcm = 0.3
ibias_ua = 10.0

# Input pair, in its own n-well tied to the tail
[device.m1]
w = 5.0
l = 0.5
fingers = 8

[device.m2]
w = 5.0
l = 0.5
fingers = 8

# Mirror load
[device.m3]
w = 5.0
l = 2.0
fingers = 1

[device.m4]
w = 5.0
l = 2.0
fingers = 1

# Tail, output source and bias diode share one finger
[device.m5]
w = 5.0
l = 1.0
fingers = 5

[device.m7]
w = 5.0
l = 1.0
fingers = 16

[device.m8]
w = 5.0
l = 1.0
fingers = 2

# Second stage
[device.m6]
w = 6.0
l = 0.5
fingers = 6

# Power-down
[device.sw_bias]
w = 1.0
l = 0.5
fingers = 1

[device.sw_gate]
w = 1.0
l = 0.5
fingers = 1

[device.inv_p]
w = 1.0
l = 0.5
fingers = 1

[device.inv_n]
w = 0.5
l = 0.5
fingers = 1

# Compensation
[device.rc]
w = 5.73
l = 2.08

[device.cc]
w = 24.5
l = 24.5
