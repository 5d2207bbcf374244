# A regions file with a table header left open
vsb = 0.0
saturation_margin = 0.0

[band.low
vds = [0.2, 0.4]
