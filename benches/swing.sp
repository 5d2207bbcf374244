* OTA output swing, DC sweep of the output through a servo on the non-inverting input
.param cl=2p vcm=0.3 ibias=10u
.param servo_gain=10 servo_limit=1

vdd vdd 0 {vdd}
vpd pd 0 0
ib ibias 0 {ibias}
vinn inn 0 {vcm}
xdut vdd 0 inp inn out ibias pd ota
cl out 0 {cl}

* Servo the output onto the target. A servo gain of 100 or more let Newton settle on false points
* with the input far outside the supplies, so the OTA's own gain makes up most of the loop. The
* drive is held within servo_limit of VCM, where a target lies out of the OTA's reach.
vtarget target 0 0.9
bservo inp 0 v = {vcm} + {servo_limit}*tanh({servo_gain}*(v(target) - v(out))/{servo_limit})

* Give every node a DC path, so that a node left floating by a layout fault still
* has an operating point
.option rshunt=1e12

* Solve tightly, since the gain is a difference of microvolts at the input. At the default
* tolerances a point of the sweep on the kit's models read 4 % high.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
dc vtarget 0.2 1.6 0.01
let vid = v(inp) - v(inn)

* Write the target, output and differential input with eleven digits
set numdgt=10
set wr_singlescale
set wr_vecnames
wrdata swing.dat v(out) vid
.endc
