[track_prediction]
corner = "ss_hot"
level_v = 0.6
source_ohm = 50.0
top_overdrive_v = 1.049
bw_ghz = [4.0, 4.5, 4.0, 4.4, 4.0, 4.5, 4.0]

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
