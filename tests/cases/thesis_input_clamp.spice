* Behavioural op-amp whose inputs are clamped between low and high
x1 1 2 3 4 5 opamp
.subckt opamp 1 2 7 4 10
bp p 0 v = min(max(v(2), {low}), {high})
bn n 0 v = min(max(v(1), {low}), {high})
e1 7 0 p n {gain}
.ends opamp
