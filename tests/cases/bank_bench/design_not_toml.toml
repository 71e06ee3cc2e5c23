[bank]
unit_side_um = 1.6
unit_capacitance_ff = 6.125
units = [2, 6, 1, 6, 2]

[[branch]]
index = 1
units = 2
sign = 1
switch_width_um = 1.54
top_dummy_width_um = 0.770
bottom_dummy_width_um = 0.554
share_width_um = 0.72
share_dummy_width_um = 0.360
bootstrap_cap_side_um = 6.0

[[branch]
index = 2
units = 6
sign = 1
switch_width_um = 4.62
top_dummy_width_um = 2.310
bottom_dummy_width_um = 1.663
share_width_um = 2.16
share_dummy_width_um = 1.080
bootstrap_cap_side_um = 6.0

[[branch]]
index = 3
units = 1
sign = 0
switch_width_um = 0.77
top_dummy_width_um = 0.385
bottom_dummy_width_um = 0.277
share_width_um = 0.0
share_dummy_width_um = 0.000
bootstrap_cap_side_um = 6.0

[[branch]]
index = 4
units = 6
sign = -1
switch_width_um = 4.62
top_dummy_width_um = 2.310
bottom_dummy_width_um = 1.663
share_width_um = 2.16
share_dummy_width_um = 1.080
bootstrap_cap_side_um = 6.0

[[branch]]
index = 5
units = 2
sign = -1
switch_width_um = 1.54
top_dummy_width_um = 0.770
bottom_dummy_width_um = 0.554
share_width_um = 0.72
share_dummy_width_um = 0.360
bootstrap_cap_side_um = 6.0
