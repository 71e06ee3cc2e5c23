[reset]
width_um = 31.1
dummy_width_um = 15.55

[[branch]]
index = 1
sign = 1
share_width_um = 1.09
share_dummy_width_um = 0.545

[[branch]]
index = 2
sign = 0
share_width_um = 0.0
share_dummy_width_um = 0.0

[[branch]]
index = 3
sign = -1
share_width_um = 5.43
share_dummy_width_um = 2.715
