Correlator branch cell with its C3 load and the branches before and after it
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/extracted/branch_c3.spice
.include branch_load.spice
.param vdd=1.2 vcm=0.6

* DEVICES
* The previous and the next branch are copies of the cell on the same input, with their phases in the slots before
* and after, their own supplies and their own loads, so that their gates and charging kicks reach in as they do in
* the slice. They carry the C3 load, which kicks in harder than the C2 and parked neighbours of the slice.
xprev in tp bp vcmp phip vddp vss branch
xdut in t b vcm phi vdd vss branch
xnext in tn bn vcmn phin vddn vss branch

* LOADS
cload t b {load_capacitance}
ctop t vss {load_top}
cbottom b vss {load_bottom}
cloadp tp bp {load_capacitance}
ctopp tp vss {load_top}
cbottomp bp vss {load_bottom}
cloadn tn bn {load_capacitance}
ctopn tn vss {load_top}
cbottomn bn vss {load_bottom}

* SUPPLIES
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvddp vddp 0 {vdd}
vvcmp vcmp 0 {vcm}
vvddn vddn 0 {vdd}
vvcmn vcmn 0 {vcm}
vvss vss 0 0

* PHASES
* Frames last 10 ns. In frames 0 to 9 phi is high in slot 1 (0.5 ns to 1.0 ns between its 50% points), phip in
* slot 0 and phin in slot 2. Frame 10 holds phi high from 100.5 ns to 108.5 ns, so that Ron is read with the gate
* settled at ss -40 C.
vphi phi 0 pwl(0 0 0.485n 0 0.515n {vdd} 0.985n {vdd} 1.015n 0
+ 10.485n 0 10.515n {vdd} 10.985n {vdd} 11.015n 0 20.485n 0 20.515n {vdd} 20.985n {vdd} 21.015n 0
+ 30.485n 0 30.515n {vdd} 30.985n {vdd} 31.015n 0 40.485n 0 40.515n {vdd} 40.985n {vdd} 41.015n 0
+ 50.485n 0 50.515n {vdd} 50.985n {vdd} 51.015n 0 60.485n 0 60.515n {vdd} 60.985n {vdd} 61.015n 0
+ 70.485n 0 70.515n {vdd} 70.985n {vdd} 71.015n 0 80.485n 0 80.515n {vdd} 80.985n {vdd} 81.015n 0
+ 90.485n 0 90.515n {vdd} 90.985n {vdd} 91.015n 0 100.485n 0 100.515n {vdd})
vphip phip 0 pwl(0 0 0.015n {vdd} 0.485n {vdd} 0.515n 0
+ 9.985n 0 10.015n {vdd} 10.485n {vdd} 10.515n 0 19.985n 0 20.015n {vdd} 20.485n {vdd} 20.515n 0
+ 29.985n 0 30.015n {vdd} 30.485n {vdd} 30.515n 0 39.985n 0 40.015n {vdd} 40.485n {vdd} 40.515n 0
+ 49.985n 0 50.015n {vdd} 50.485n {vdd} 50.515n 0 59.985n 0 60.015n {vdd} 60.485n {vdd} 60.515n 0
+ 69.985n 0 70.015n {vdd} 70.485n {vdd} 70.515n 0 79.985n 0 80.015n {vdd} 80.485n {vdd} 80.515n 0
+ 89.985n 0 90.015n {vdd} 90.485n {vdd} 90.515n 0)
vphin phin 0 pwl(0 0 0.985n 0 1.015n {vdd} 1.485n {vdd} 1.515n 0
+ 10.985n 0 11.015n {vdd} 11.485n {vdd} 11.515n 0 20.985n 0 21.015n {vdd} 21.485n {vdd} 21.515n 0
+ 30.985n 0 31.015n {vdd} 31.485n {vdd} 31.515n 0 40.985n 0 41.015n {vdd} 41.485n {vdd} 41.515n 0
+ 50.985n 0 51.015n {vdd} 51.485n {vdd} 51.515n 0 60.985n 0 61.015n {vdd} 61.485n {vdd} 61.515n 0
+ 70.985n 0 71.015n {vdd} 71.485n {vdd} 71.515n 0 80.985n 0 81.015n {vdd} 81.485n {vdd} 81.515n 0
+ 90.985n 0 91.015n {vdd} 91.485n {vdd} 91.515n 0)

* PLATE RESET
* The slice returns every plate to vcm through its share and reset switches in slots 16 to 18. Here an ideal
* conductance of 10 mS to a separate vcm source does it, so that no kit junction is added to the plates and the
* reset charge stays out of the cell's vcm energy. It is held off in the droop frames 8 and 9, so frame 9 starts
* from the plates that frame 8 left.
vreset vreset 0 {vcm}
vresetgate resetgate 0 pwl(0 1 0.25n 1 0.3n 0
+ 8n 0 8.05n 1 9.5n 1 9.55n 0 18n 0 18.05n 1 19.5n 1 19.55n 0 28n 0 28.05n 1 29.5n 1 29.55n 0
+ 38n 0 38.05n 1 39.5n 1 39.55n 0 48n 0 48.05n 1 49.5n 1 49.55n 0 58n 0 58.05n 1 59.5n 1 59.55n 0
+ 68n 0 68.05n 1 69.5n 1 69.55n 0 78n 0 78.05n 1 79.5n 1 79.55n 0)
breset_t t vreset i = {v(resetgate) * (v(t) - v(vreset)) * 10m}
breset_b b vreset i = {v(resetgate) * (v(b) - v(vreset)) * 10m}
breset_tp tp vreset i = {v(resetgate) * (v(tp) - v(vreset)) * 10m}
breset_bp bp vreset i = {v(resetgate) * (v(bp) - v(vreset)) * 10m}
breset_tn tn vreset i = {v(resetgate) * (v(tn) - v(vreset)) * 10m}
breset_bn bn vreset i = {v(resetgate) * (v(bn) - v(vreset)) * 10m}

* INPUT THROUGH 50 OHM
* Frame 0 warms up at vcm, frames 1 to 6 hold the six levels and frame 7 is at vcm again. Each is set 2.5 ns
* before its frame starts. Frame 8 samples 0.85 V and frame 9 samples 0.35 V, and in swings to the other end of
* the range 5 ns into each. Frame 10 is at vcm for Ron.
vsource source 0 pwl(0 {vcm} 7.5n {vcm} 7.55n 0.35 17.5n 0.35 17.55n 0.45 27.5n 0.45 27.55n 0.55
+ 37.5n 0.55 37.55n 0.65 47.5n 0.65 47.55n 0.75 57.5n 0.75 57.55n 0.85 67.5n 0.85 67.55n {vcm}
+ 77.5n {vcm} 77.55n 0.85 85n 0.85 85.05n 0.35 95n 0.35 95.05n 0.85 100n 0.85 100.05n {vcm})
rsource source in 50

* RON PROBE
iprobe t vss pwl(0 0 107.4n 0 107.42n 200u 108n 200u 108.02n 0)

.control
set num_threads=1
* Steps of at most 9.7 ps move the pedestal by 0.1% and the gate fall by 0.2 ps against 5 ps at tt, in 60% of the
* run time. With 10 ps, which divides the sources' 2.5 ns grid, ngspice stopped at the corner at 37.5 ns with a time
* step of 1e-23 s, at tt and ss.
tran 1p 108.5n 0 9.7p

let slot = 0.5n
let frame = 10n
let gate_gm = v(xdut.gm)
let gate_gd = v(xdut.gd)
let gate_gb = v(xdut.gb)
let gate_gbd = v(xdut.gbd)
let overdrive = gate_gm - v(in)
let held = v(t) - v(b)
let sampled = v(source) - v(vcm)

* LEVEL FRAMES
* Every figure is read in the frame of its level. The 10%, 50% and 90% points of a switch's edge are fractions of
* its gate's peak in that frame. The pedestal is read 0.5 ns after gm has fallen through 10%, against the level of the
* ideal source, which in equals once the next branch has charged.
let index = 1
foreach level 035 045 055 065 075 085
  let start = index * frame
  let stop = start + frame
  let phi_rise = start + slot
  let phi_fall = start + 2 * slot

  foreach gate gm gd gb gbd
    meas tran {$gate}_peak_v_$level max gate_$gate from=$&start to=$&stop
  end
  meas tran overdrive_v_$level max overdrive from=$&start to=$&stop

  foreach gate gm gb
    let peak = {$gate}_peak_v_$level
    let high = 0.9 * peak
    let half = 0.5 * peak
    let low = 0.1 * peak
    meas tran rise_low when gate_$gate=$&low rise=1 td=$&start
    meas tran rise_half when gate_$gate=$&half rise=1 td=$&start
    meas tran rise_high when gate_$gate=$&high rise=1 td=$&start
    meas tran fall_high when gate_$gate=$&high fall=1 td=$&phi_fall
    meas tran fall_half when gate_$gate=$&half fall=1 td=$&phi_fall
    meas tran fall_low when gate_$gate=$&low fall=1 td=$&phi_fall
    let {$gate}_rise_ps_$level = (rise_high - rise_low) * 1e12
    let {$gate}_fall_ps_$level = (fall_low - fall_high) * 1e12
    let {$gate}_turnon_ps_$level = (rise_half - phi_rise) * 1e12
    let {$gate}_turnoff_ps_$level = (fall_half - phi_fall) * 1e12
    let {$gate}_fall_start = fall_high
    let {$gate}_down = fall_low
    print {$gate}_rise_ps_$level {$gate}_fall_ps_$level {$gate}_turnon_ps_$level {$gate}_turnoff_ps_$level
  end

* The dummies hold their gates high from the previous frame. Each falls after phi rises and rises again after phi
* falls, so its turn-off runs from phi's rise and its turn-on from phi's fall. The fall is taken in fractions of the
* level held before it and the rise in fractions of the highest level after it, because a held dummy gate sags.
  foreach gate gd gbd
    meas tran before find gate_$gate at=$&phi_rise
    let high = 0.9 * before
    let half = 0.5 * before
    let low = 0.1 * before
    meas tran fall_high when gate_$gate=$&high fall=1 td=$&phi_rise
    meas tran fall_half when gate_$gate=$&half fall=1 td=$&phi_rise
    meas tran fall_low when gate_$gate=$&low fall=1 td=$&phi_rise
    meas tran after max gate_$gate from=$&fall_low to=$&stop
    let {$gate}_after_v_$level = after
    print {$gate}_after_v_$level
    let high = 0.9 * after
    let half = 0.5 * after
    let low = 0.1 * after
    meas tran rise_low when gate_$gate=$&low rise=1 td=$&fall_low
    meas tran rise_half when gate_$gate=$&half rise=1 td=$&fall_low
    meas tran rise_high when gate_$gate=$&high rise=1 td=$&fall_low
    let {$gate}_rise_ps_$level = (rise_high - rise_low) * 1e12
    let {$gate}_fall_ps_$level = (fall_low - fall_high) * 1e12
    let {$gate}_turnon_ps_$level = (rise_half - phi_fall) * 1e12
    let {$gate}_turnoff_ps_$level = (fall_half - phi_rise) * 1e12
    print {$gate}_rise_ps_$level {$gate}_fall_ps_$level {$gate}_turnon_ps_$level {$gate}_turnoff_ps_$level
  end

* The lead runs between the 90% points, where each gate starts to fall.
  let bottom_lead_ps_$level = (gm_fall_start - gb_fall_start) * 1e12
  print bottom_lead_ps_$level

  if overdrive_v_$level >= 1.0
    meas tran full_start when overdrive=1.0 rise=1 td=$&start
    meas tran full_end when overdrive=1.0 fall=1 td=$&full_start
    let full_overdrive_ps_$level = (full_end - full_start) * 1e12
  else
    let full_overdrive_ps_$level = 0
  end
  print full_overdrive_ps_$level

  let read_time = gm_down + 0.5n
  meas tran held_read find held at=$&read_time
  meas tran sampled_read find sampled at=$&read_time
  let pedestal_mv_$level = (held_read - sampled_read) * 1e3
  print pedestal_mv_$level

  let index = index + 1
end

* ENERGY PER FRAME
* The mean over the six level frames, 10 ns to 70 ns, each with its pulse and the recharge after it.
let supply_power = -v(vdd) * i(vvdd)
let vcm_power = -v(vcm) * i(vvcm)
meas tran supply_energy integ supply_power from=10n to=70n
meas tran vcm_energy integ vcm_power from=10n to=70n
let energy_vdd_fj = supply_energy / 6 * 1e15
let energy_vcm_fj = abs(vcm_energy / 6 * 1e15)
print energy_vdd_fj energy_vcm_fj

* FALL AT MID-SCALE
* The gates of the top gate's pull-down stack are read where the fall passes 90% and 10%, for the hand estimate.
meas tran gm_peak_v_mid max gate_gm from=70n to=80n
let high = 0.9 * gm_peak_v_mid
let low = 0.1 * gm_peak_v_mid
meas tran fall_high when gate_gm=$&high fall=1 td=71n
meas tran fall_low when gate_gm=$&low fall=1 td=71n
let gm_fall_ps_mid = (fall_low - fall_high) * 1e12
print gm_fall_ps_mid
meas tran pull_upper_v_start find v(xdut.pull_upper) at=$&fall_high
meas tran pull_upper_v_end find v(xdut.pull_upper) at=$&fall_low
meas tran pull_lower_v_start find v(xdut.pull_lower) at=$&fall_high
meas tran pull_lower_v_end find v(xdut.pull_lower) at=$&fall_low

* HELD SAMPLE AS IN SWINGS
* The sample is read 0.5 ns after gm is down and again just before the next frame. Where gm is not down 0.5 ns
* before in swings at 5 ns into the frame, the figure is not printed and the bench fails on it.
let index = 8
foreach direction down up
  let start = index * frame
  let phi_fall = start + 2 * slot
  let swing_time = start + 5n
  let end_time = start + frame - 50p
  meas tran peak max gate_gm from=$&start to=$&swing_time
  let low = 0.1 * peak
  meas tran gm_down when gate_gm=$&low fall=1 td=$&phi_fall
  let read_time = gm_down + 0.5n
  if read_time < swing_time
    meas tran held_start find held at=$&read_time
    meas tran held_end find held at=$&end_time
    let droop_{$direction}_mv = (held_end - held_start) * 1e3
    print droop_{$direction}_mv
  end
  let index = index + 1
end

* RON AT 0.6 V
let drop = v(in) - v(t)
meas tran settled_overdrive_v find overdrive at=107.38n
meas tran drop_before avg drop from=107.2n to=107.38n
meas tran drop_during avg drop from=107.8n to=107.98n
let ron_ohm = (drop_during - drop_before) / 200u
print ron_ohm
.endc
.end
