* OTA supply current in power-down, bias source off
.param cl=2p vcm=0.3

vdd vdd 0 {vdd}
vin inp 0 {vcm}
vpd pd 0 {vdd}
ib ibias 0 0
xdut vdd 0 inp out out ibias pd ota
cl out 0 {cl}

.control
op
let idd_na = -i(vdd)*1e9
print idd_na
.endc
