[boot_switch]
width_um = 16.0

[cap_bank.prediction]
corner = "tt"
ron_ohm = 93.4
energy_fj = 580
