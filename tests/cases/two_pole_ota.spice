* Behavioural two-stage Miller OTA with no nulling resistor
* Its loop gain in a unity-gain follower is
* gm1 R1 gm2 R2 (1 - s Cc/gm2) / (1 + s a1 + s^2 a2), and the parameters come from the test.
.subckt ota vdd vss inp inn out ibias pd
g1 n1 vss inp inn {gm1}
r1 n1 vss {r1}
c1 n1 vss {c1}
cc n1 out {cc}
g2 out vss n1 vss {gm2}
r2 out vss {r2}
c2 out vss {c2}
cin inn vss {cin}
.ends ota
