.param vdd=1.2 vcm=0.6 vin_low=0.35 vin_high=0.85
.param slot=0.5n aperture=420p frame=10n
