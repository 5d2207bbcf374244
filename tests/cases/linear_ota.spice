* Behavioural single-pole OTA with known offset, common-mode and supply gains and quiescent current
.subckt ota vdd vss inp inn out ibias pd
b1 vss out i = {gm}*(v(inp) - v(inn) + {vos}) + {gcm}*(v(inp) + v(inn))/2 + {gdd}*(v(vdd) - {vdd})
r1 out vss {r1}
c1 out vss {c1}
iq vdd vss {iq}
.ends ota
