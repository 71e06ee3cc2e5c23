[boot_switch.prediction]
corner = "ss"
ron_ohm = 93.4
energy_fj = 580
