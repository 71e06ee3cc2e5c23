[reset]
width_um = 31.1
dummy_width_um = "15.55 um"

[[branch]]
index = 1
sign = 1
share_width_um = 1.09
share_dummy_width_um = 0.545
