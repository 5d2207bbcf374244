* Behavioural OTA whose output slews at iup/cc when rising and idown/cc when falling
.subckt ota vdd vss inp inn out ibias pd
b1 vss n1 i = v(inp) > v(inn) ? {iup}*tanh({gm}*(v(inp) - v(inn))/{iup}) : {idown}*tanh({gm}*(v(inp) - v(inn))/{idown})
r1 n1 vss {r1}
cc n1 vss {cc}
e1 out vss n1 vss 1
.ends ota
