sample_rate_gsps = 2.0
aperture_ps = 420
data_rate_mbps = 100
band_mhz = [0, 960]
hold_ns = 10
unit_capacitance_ff = 5.0
corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
kit = "sky130A"

[template]
shape = "gaussian"
width_ns = 4.0
quantisation_pct = 0.5

[supply]
vdd = 1.2
vcm = 0.6
input = [0.35, 0.85]
