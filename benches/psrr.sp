* OTA supply rejection at 1 kHz, unity-gain follower at VCM
.param cl=2p vcm=0.3 ibias=10u

vdd vdd 0 dc {vdd} ac 1
vin inp 0 {vcm}
vpd pd 0 0
ib ibias 0 {ibias}
xdut vdd 0 inp out out ibias pd ota
cl out 0 {cl}

* Give every node a DC path, so that a node left floating by a layout fault still
* has an operating point
.option rshunt=1e12

.control
ac lin 1 1k 1k
let psrr_db = -db(v(out))
print psrr_db
.endc
