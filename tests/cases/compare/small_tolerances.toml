# Tolerances of the rows in small_prediction.csv, at the project's values
[tolerance]
dc_gain = {abs = 1.0}
ugb = {rel = 0.05}
wake_from_low = {rel = 0.20}

[notes]
source = "other tables are not read"
