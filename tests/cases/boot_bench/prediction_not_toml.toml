[boot_switch.prediction]
corner = "tt"
ron_ohm = 93.4 energy_fj = 580
