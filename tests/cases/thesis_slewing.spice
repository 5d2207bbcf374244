* Behavioural op-amp whose output slews at iup/cc when rising and idown/cc when falling
x1 1 2 3 4 5 opamp
.subckt opamp 1 2 7 4 10
b1 10 6 i = v(2) > v(1) ? {iup}*tanh({gm}*(v(2) - v(1))/{iup}) : {idown}*tanh({gm}*(v(2) - v(1))/{idown})
r1 6 10 {r1}
cc 6 10 {cc}
e1 7 10 6 10 1
.ends opamp
