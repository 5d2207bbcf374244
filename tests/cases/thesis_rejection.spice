* Behavioural op-amp with set common-mode and supply gains, in the thesis's pin order
* The inputs, their mean and each supply drive the one pole at node 6 through their own
* transconductances, so each rejection ratio is gm1 over the matching one.
x1 1 2 3 4 5 opamp
.subckt opamp 1 2 7 4 10
g1 0 6 2 1 {gm1}
gc1 0 6 1 0 {gcm/2}
gc2 0 6 2 0 {gcm/2}
gdd 0 6 4 0 {gdd}
gss 0 6 10 0 {gss}
r1 6 0 {r1}
c1 6 0 {c1}
e2 7 0 6 0 {a2}
.ends opamp
