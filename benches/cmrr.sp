* OTA common-mode rejection at 1 kHz, follower with the same source on both inputs
.param cl=2p vcm=0.3 ibias=10u

vdd vdd 0 {vdd}
vpd pd 0 0
ib ibias 0 {ibias}
xdut vdd 0 inp inn out ibias pd ota
cl out 0 {cl}

* In the loop the output follows Acm/Ad of the common-mode source
vin inp 0 dc {vcm} ac 1
vser inn out dc 0 ac 1

* Give every node a DC path, so that a node left floating by a layout fault still
* has an operating point
.option rshunt=1e12

.control
ac lin 1 1k 1k
let cmrr_db = -db(v(out))
print cmrr_db
.endc
