* Behavioural op-amp whose output is clamped between low and high
x1 1 2 3 4 5 opamp
.subckt opamp 1 2 7 4 10
b1 7 0 v = min(max({gain}*(v(2) - v(1)), {low}), {high})
.ends opamp
