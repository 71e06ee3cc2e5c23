[reset]
width_um = 31.1
dummy_width_um = 15.55
[[branch]
index = 1
