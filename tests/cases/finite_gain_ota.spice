* Behavioural OTA of finite gain a, resting at vrest, whose output floats from pd until pd falls and twake has passed
.subckt ota vdd vss inp inn out ibias pd
.model awake sw vt=0.5 vh=0.01 ron=1 roff=1e15
bdrive drive vss v = {vrest} + {a}*(v(inp) - v(inn))
balive alive vss v = (v(pd) < {vdd/2}) ? 1 : 0
ralive alive delayed 1k
cdelay delayed vss {twake/1k/0.7}
s1 drive out delayed vss awake
.ends ota
