Share and reset boosters with their switches and dummies as loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/extracted/booster_s.spice
.include ../build/extracted/booster_r.spice
.include booster_load.spice
.param vdd=1.2 vcm=0.6

* DEVICES
* Each booster has its own supplies, so that the energy of each is read apart. booster_load.spice gives the loads
* of each gate net their own source vload_<net> at vcm, where out and outb stay within 0.25 V, so that the charge
* that the switches and the dummies put on their nodes is read apart and kept out of the booster's energy.
xshare phis vcms vdds vss gs gds booster_s
xreset phir vcmr vddr vss gr gdr booster_r

* SUPPLIES
vvdds vdds 0 {vdd}
vvcms vcms 0 {vcm}
vvddr vddr 0 {vdd}
vvcmr vcmr 0 {vcm}
vvss vss 0 0

* PHASES
* Three frames of 10 ns. phi_s is high in slots 8 to 17 (4.0 ns to 9.0 ns between its 50% points) and phi_r in
* slots 16 to 18 (8.0 ns to 9.5 ns). Frame 0 warms up, the edges are read in frame 1, and the energy over frames
* 1 and 2, whose last dummy rise falls after the run as frame 0's falls inside it.
vphis phis 0 pwl(0 0 3.985n 0 4.015n {vdd} 8.985n {vdd} 9.015n 0
+ 13.985n 0 14.015n {vdd} 18.985n {vdd} 19.015n 0 23.985n 0 24.015n {vdd} 28.985n {vdd} 29.015n 0)
vphir phir 0 pwl(0 0 7.985n 0 8.015n {vdd} 9.485n {vdd} 9.515n 0
+ 17.985n 0 18.015n {vdd} 19.485n {vdd} 19.515n 0 27.985n 0 28.015n {vdd} 29.485n {vdd} 29.515n 0)

.control
set num_threads=1
tran 1p 32n 0 5p

let frame = 10n
let frame_start = 10n
let frame_end = 30n
let gate_s_g = v(gs)
let gate_s_gd = v(gds)
let gate_r_g = v(gr)
let gate_r_gd = v(gdr)

* EDGES IN FRAME 1
* The 10%, 50% and 90% points of an edge are fractions of the gate's peak in frame 1, and its high level is its mean
* between the 90% points. Turn-on and turn-off run from the phase's 50% point to the gate's.
let share = 1
foreach cell s r
  if share
    let phase_rise = 14n
    let phase_fall = 19n
  else
    let phase_rise = 18n
    let phase_fall = 19.5n
  end
  let share = 0

  foreach gate g gd
    meas tran {$cell}_{$gate}_peak_v max gate_{$cell}_{$gate} from=0.5n to=32n
  end

  let main = 1
  foreach gate g gd
    if main
      let up = phase_rise
      let down = phase_fall
      let window_start = frame_start
    else
      let up = phase_fall
      let down = phase_rise + frame
      let window_start = phase_fall
    end
    let main = 0
    let window_end = window_start + frame
    meas tran peak max gate_{$cell}_{$gate} from=$&window_start to=$&window_end
    let top = 0.9 * peak
    let half = 0.5 * peak
    let bottom = 0.1 * peak
    meas tran rise_low when gate_{$cell}_{$gate}=$&bottom rise=1 td=$&up
    meas tran rise_half when gate_{$cell}_{$gate}=$&half rise=1 td=$&up
    meas tran rise_high when gate_{$cell}_{$gate}=$&top rise=1 td=$&up
    meas tran fall_high when gate_{$cell}_{$gate}=$&top fall=1 td=$&down
    meas tran fall_half when gate_{$cell}_{$gate}=$&half fall=1 td=$&down
    meas tran fall_low when gate_{$cell}_{$gate}=$&bottom fall=1 td=$&down
    let {$cell}_{$gate}_rise_ps = (rise_high - rise_low) * 1e12
    let {$cell}_{$gate}_fall_ps = (fall_low - fall_high) * 1e12
    let {$cell}_{$gate}_turnon_ps = (rise_half - up) * 1e12
    let {$cell}_{$gate}_turnoff_ps = (fall_half - down) * 1e12
    let {$cell}_{$gate}_rise_at = rise_half
    let {$cell}_{$gate}_fall_at = fall_half
    meas tran {$cell}_{$gate}_high_v avg gate_{$cell}_{$gate} from=$&rise_high to=$&fall_high
    print {$cell}_{$gate}_rise_ps {$cell}_{$gate}_fall_ps {$cell}_{$gate}_turnon_ps {$cell}_{$gate}_turnoff_ps
  end

* The dummy gate rises as the main gate falls; the lag runs between their 50% points.
  let {$cell}_dummy_lag_ps = ({$cell}_gd_rise_at - {$cell}_g_fall_at) * 1e12
  print {$cell}_g_high_v {$cell}_gd_high_v {$cell}_g_peak_v {$cell}_gd_peak_v {$cell}_dummy_lag_ps
end

* CHARGE AT THE OPENING EDGE
* The charge that the switches put on their nodes as g falls, and that the dummies take back as gd rises, from
* 0.5 ns before g's 50% point to 4.5 ns after the phase's fall. Each switch's channel reaches its two nodes alike,
* so each side gets half of the switch charge and its dummy takes back its own. The residual is that half plus the
* dummy's charge, what one held node keeps.
let s_g_current = i(vload_gs)
let s_gd_current = i(vload_gds)
let r_g_current = i(vload_gr)
let r_gd_current = i(vload_gdr)
let share = 1
foreach cell s r
  if share
    let phase_fall = 19n
  else
    let phase_fall = 19.5n
  end
  let share = 0
  let window_start = {$cell}_g_fall_at - 0.5n
  let window_end = phase_fall + 4.5n
  meas tran switch_charge integ {$cell}_g_current from=$&window_start to=$&window_end
  meas tran dummy_charge integ {$cell}_gd_current from=$&window_start to=$&window_end
  let {$cell}_switch_charge_fc = switch_charge * 1e15
  let {$cell}_dummy_charge_fc = dummy_charge * 1e15
  let {$cell}_residual_charge_fc = (switch_charge / 2 + dummy_charge) * 1e15
  print {$cell}_switch_charge_fc {$cell}_dummy_charge_fc {$cell}_residual_charge_fc
end

* ENERGY PER FRAME
let s_vdd_power = -v(vdds) * i(vvdds)
let s_vcm_power = -v(vcms) * i(vvcms)
let r_vdd_power = -v(vddr) * i(vvddr)
let r_vcm_power = -v(vcmr) * i(vvcmr)
foreach cell s r
  meas tran vdd_energy integ {$cell}_vdd_power from=$&frame_start to=$&frame_end
  meas tran vcm_energy integ {$cell}_vcm_power from=$&frame_start to=$&frame_end
  let {$cell}_energy_vdd_fj = vdd_energy / 2 * 1e15
  let {$cell}_energy_vcm_fj = vcm_energy / 2 * 1e15
  print {$cell}_energy_vdd_fj {$cell}_energy_vcm_fj
end
.endc
.end
