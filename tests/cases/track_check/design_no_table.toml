[reset]
width_um = 31.1
dummy_width_um = 15.55

[[branch]]
index = 1

[[branch]]
index = 2

[[branch]]
index = 3

[[branch]]
index = 4

[[branch]]
index = 5

[[branch]]
index = 6

[[branch]]
index = 7
