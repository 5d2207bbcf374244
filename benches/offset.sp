* OTA input offset, unity-gain follower at VCM
.param cl=2p vcm=0.3 ibias=10u

vdd vdd 0 {vdd}
vin inp 0 {vcm}
vpd pd 0 0
ib ibias 0 {ibias}
xdut vdd 0 inp out out ibias pd ota
cl out 0 {cl}

* Give every node a DC path, so that a node left floating by a layout fault still
* has an operating point
.option rshunt=1e12

.control
op
let vos_mv = (v(out) - v(inp))*1e3
print vos_mv
.endc
