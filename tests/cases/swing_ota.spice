* Behavioural OTA of gain a0 (1 - ((out - center)/knee)^2) and input offset vos, whose knee is knee_low below center and knee_high above
.subckt ota vdd vss inp inn out ibias pd
bout out vss v = v(inp) - v(inn) < {vos} ? {center} + {knee_low}*tanh({a0}*(v(inp) - v(inn) - {vos})/{knee_low})
+ : {center} + {knee_high}*tanh({a0}*(v(inp) - v(inn) - {vos})/{knee_high})
.ends ota
