[[branch]]
index = 1
sign = 1
share_width_um = 1.09
share_dummy_width_um = 0.545
