* Behavioural two-stage op-amp with a square-law output device, in the thesis's pin order
* The first stage is a transconductance into one pole, and M6 with a current-source load is
* the second. The parameters come from the test.
x1 1 2 3 4 5 opamp
.subckt opamp 1 2 7 4 10
g1 6 10 2 1 {gm1}
r1 6 10 {r1}
c1 6 10 {c1}
rc 6 9 {rc}
cc 9 7 {cc}
m6 7 6 10 10 nsquare w={w6} l={l6}
i7 4 7 {i7}
r2 7 10 {r2}
rdd 4 10 {rdd}
.ends opamp
