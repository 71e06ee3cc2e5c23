Sampling switch kT/C noise, transient
{{kit}}

.param vcm={{vcm}} overdrive={{overdrive}}
.param hold=1e-12 deviation=0

* SWITCH, NOISE SOURCE AND CAPACITOR
* We model the switch's thermal noise as a trrandom Gaussian source of 4kT Ron density in series
* with the switch. We use trrandom because it repeats under setseed, while trnoise gave a different
* sequence on every run with setseed or rndseed.
vin in 0 dc {vcm}
vnoise in drain dc 0 trrandom(2 {hold} 0 {deviation} 0)
vgate gate 0 dc {vcm+overdrive}
xswitch drain gate out 0 sky130_fd_pr__nfet_01v8_lvt W={{width}} L=0.15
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

* NOISE SOURCE
* Values of deviation d held for h have a one-sided density of 2 d^2 h at low frequency, so
* d = sqrt(2kT Ron / h). A hold of a tenth of Ron C puts the band edge 1/(2h) at 31 times the pole
* and loses less than 0.1% of the variance.
let tau = ron*{{cap}}
let hold = tau/10
let deviation = sqrt(2*1.380649e-23*{{temperature}}*ron/hold)
alterparam hold = $&hold
alterparam deviation = $&deviation

* SAMPLES
* Samples are three time constants apart, so neighbours correlate by 5%, and the first ten time
* constants are dropped.
let step = 3*tau
let start = 10*tau
let stop = start + ({{samples}} - 1)*step
set step = "$&step"
set start = "$&start"
set stop = "$&stop"
set hold = "$&hold"

* TRANSIENT
* We reload the circuit so that the source takes the hold and deviation found from Ron, and set
* the seed after the reload.
reset
setseed {{seed}}
tran $step $stop $start $hold
linearize v(out)

* RESULTS
let spread = v(out) - mean(v(out))
let noise_uv = 1e6*sqrt(mean(spread*spread))
let samples = length(spread)
if samples = {{samples}}
  print noise_uv
  echo "samples = $&samples"
end
.endc
.end
