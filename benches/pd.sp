* OTA supply current in power-down, bias source off
.param vcm=0.3

vdd vdd 0 {vdd}
vin inp 0 {vcm}
vpd pd 0 {vdd}
ib ibias 0 0
xdut vdd 0 inp out out ibias pd ota
cl out 0 2p

* Give every node a DC path, so that a node left floating by a layout fault still
* has an operating point
.option rshunt=1e12

.control
op
let idd_na = -i(vdd)*1e9
print idd_na
.endc
