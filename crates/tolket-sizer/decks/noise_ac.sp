Sampling switch kT/C noise, small signal
{{kit}}

.param vcm={{vcm}} overdrive={{overdrive}}

* SWITCH AND CAPACITOR
* The drain is tied straight to an ideal source, so nothing but the switch adds noise.
vin in 0 dc {vcm} ac 1
vgate gate 0 dc {vcm+overdrive}
xswitch in gate out 0 sky130_fd_pr__nfet_01v8_lvt W={{width}} L=0.15
csample out 0 {{cap}}
itest 0 out dc 0

.control
* RON FROM OP
alter itest dc=1e-5
op
let rise = v(out)-v(in)
set rise = "$&rise"
alter itest dc=-1e-5
op
let ron = ($rise - (v(out)-v(in)))/2e-5
set ron_plot = "$curplot"
alter itest dc=0

* BAND
* We integrate from 1e-6 to 1e4 times the pole of Ron and C. A second run two decades wider on
* each side must agree within 1%, or no figure is printed.
let pole = 1/(2*pi*ron*{{cap}})
let low = pole*1e-6
let high = pole*1e4
let wide_low = pole*1e-8
let wide_high = pole*1e6
set low = "$&low"
set high = "$&high"
set wide_low = "$&wide_low"
set wide_high = "$&wide_high"

* NOISE
noise v(out) vin dec 50 $low $high
set band_plot = "$curplot"
noise v(out) vin dec 50 $wide_low $wide_high
set wide_plot = "$curplot"

* RESULTS
let noise_uv = 1e6*{$band_plot}.onoise_total
let wide_uv = 1e6*{$wide_plot}.onoise_total
let ron_ohm = {$ron_plot}.ron
if abs(wide_uv/noise_uv - 1) < 0.01
  print noise_uv
  print ron_ohm
end
.endc
.end
