# Tolerances for the validation-table tests
[tolerance]
dc_gain = {abs = 1.0}
ugb = {rel = 0.05}
