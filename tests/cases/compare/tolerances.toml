# Tolerances of kelmo's predictions against sign-off
[tolerance]
dc_gain = {abs = 1.0}
ugb = {rel = 0.05}
phase_margin = {abs = 3.0}
slew_rise = {rel = 0.05}
slew_fall = {rel = 0.05}
supply_current = {rel = 0.05}
wake_from_low = {rel = 0.20}
wake_from_high = {rel = 0.20}
