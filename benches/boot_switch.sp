Bootstrapped sampling switch boot_switch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/extracted/boot_switch.spice
.param vdd=1.2

* DEVICE
xdut in out phi vdd vss boot_switch

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* CLOCK
* Cycles 0 to 7 last one 10 ns frame each, with phi high for 420 ps between its 50% points.
* Cycle 8 holds phi high for 8 ns, so that Ron is read with the gate settled at every corner, the slow clock chain
* at ss -40 C included.
vphi phi 0 pwl(0 0 1.5n 0 1.53n {vdd} 1.92n {vdd} 1.95n 0 11.5n 0 11.53n {vdd} 11.92n {vdd} 11.95n 0
+ 21.5n 0 21.53n {vdd} 21.92n {vdd} 21.95n 0 31.5n 0 31.53n {vdd} 31.92n {vdd} 31.95n 0 41.5n 0
+ 41.53n {vdd} 41.92n {vdd} 41.95n 0 51.5n 0 51.53n {vdd} 51.92n {vdd} 51.95n 0 61.5n 0 61.53n {vdd}
+ 61.92n {vdd} 61.95n 0 71.5n 0 71.53n {vdd} 71.92n {vdd} 71.95n 0 81.5n 0 81.53n {vdd} 89.5n {vdd}
+ 89.53n 0)

* INPUT THROUGH 50 OHM
* Cycle 0 warms up at mid-scale, cycles 1 to 6 hold the six levels, cycles 7 and 8 are at mid-scale again.
* Each level is set in the middle of the hold before its cycle.
vsource source 0 pwl(0n 0.6 5n 0.6 5.05n 0.35 15n 0.35 15.05n 0.45 25n 0.45 25.05n 0.55 35n 0.55
+ 35.05n 0.65 45n 0.65 45.05n 0.75 55n 0.75 55.05n 0.85 65n 0.85 65.05n 0.6)
rsource source in 50

* LOAD AND RON PROBE
cload out vss 153f
iprobe out vss pwl(0 0 88.4n 0 88.42n 200u 89.0n 200u 89.02n 0)

.control
set num_threads=1
tran 1p 89.9n 0 5p

* ON-STATE GATE AND FALL AT EACH LEVEL
* The on-state gate is read as ckb starts to rise after phi falls, before the pull-down conducts.
* The fall runs from 90% to 10% of that value.
* The peak is taken over the whole cycle, because at ss -40 C the clock chain delays the gate well past phi.
let overdrive = v(xdut.gm) - v(in)
let cycle = 1
foreach level 035 045 055 065 075 085
  let phi_time = cycle * 10n + 1.935n
  let start_time = cycle * 10n + 1.5n
  let end_time = cycle * 10n + 11.4n
  meas tran off_time_$level when v(xdut.ckb)=0.12 rise=1 td=$&phi_time
  meas tran gate_v_$level find v(xdut.gm) when v(xdut.ckb)=0.12 rise=1 td=$&phi_time
  meas tran gate_peak_v_$level max v(xdut.gm) from=$&start_time to=$&end_time
  meas tran overdrive_v_$level find overdrive when v(xdut.ckb)=0.12 rise=1 td=$&phi_time
  let high = 0.9 * gate_v_$level
  let low = 0.1 * gate_v_$level
  let off_time = off_time_$level
  meas tran fall_start_$level when v(xdut.gm)=$&high fall=1 td=$&off_time
  meas tran fall_end_$level when v(xdut.gm)=$&low fall=1 td=$&off_time
  let fall_ps_$level = (fall_end_$level - fall_start_$level) * 1e12
  print fall_ps_$level
  let cycle = cycle + 1
end

* EDGES AT MID-SCALE
meas tran off_time_mid when v(xdut.ckb)=0.12 rise=1 td=71.935n
meas tran gate_v_mid find v(xdut.gm) when v(xdut.ckb)=0.12 rise=1 td=71.935n
meas tran dummy_v_mid find v(xdut.gd) at=79n
let high = 0.9 * gate_v_mid
let half = 0.5 * gate_v_mid
let low = 0.1 * gate_v_mid
meas tran rise_start when v(xdut.gm)=$&low rise=1 td=71.5n
meas tran rise_half when v(xdut.gm)=$&half rise=1 td=71.5n
meas tran rise_end when v(xdut.gm)=$&high rise=1 td=71.5n
meas tran fall_start when v(xdut.gm)=$&high fall=1 td=$&off_time_mid
meas tran fall_half when v(xdut.gm)=$&half fall=1 td=$&off_time_mid
meas tran fall_end when v(xdut.gm)=$&low fall=1 td=$&off_time_mid
let high = 0.9 * dummy_v_mid
let half = 0.5 * dummy_v_mid
let low = 0.1 * dummy_v_mid
meas tran dummy_start when v(xdut.gd)=$&low rise=1 td=$&off_time_mid
meas tran dummy_half when v(xdut.gd)=$&half rise=1 td=$&off_time_mid
meas tran dummy_end when v(xdut.gd)=$&high rise=1 td=$&off_time_mid
meas tran phi_rise when v(phi)=0.6 rise=1 td=71.5n
meas tran phi_fall when v(phi)=0.6 fall=1 td=71.5n
let rise_ps = (rise_end - rise_start) * 1e12
let fall_ps = (fall_end - fall_start) * 1e12
let dummy_rise_ps = (dummy_end - dummy_start) * 1e12
let dummy_delay_ps = (dummy_half - fall_half) * 1e12
let turnon_delay_ps = (rise_half - phi_rise) * 1e12
let turnoff_delay_ps = (fall_half - phi_fall) * 1e12
print rise_ps fall_ps dummy_rise_ps dummy_delay_ps turnon_delay_ps turnoff_delay_ps

* ENERGY PER FRAME
* Cycle k is the frame from k x 10 ns to (k + 1) x 10 ns. The mean is taken over cycles 1 to 6, from 10 ns to 70 ns,
* the six level frames, each with its pulse of phi at 1.5 ns and the recharge of the bootstrap capacitors after it.
let supply_power = -v(vdd) * i(vvdd)
meas tran supply_energy integ supply_power from=10n to=70n
let energy_fj = supply_energy / 6 * 1e15
print energy_fj

* RON AT 0.6 V
let drop = v(in) - v(out)
meas tran settled_overdrive_v find overdrive at=88.38n
meas tran drop_before avg drop from=88.2n to=88.38n
meas tran drop_during avg drop from=88.8n to=88.98n
let ron_ohm = (drop_during - drop_before) / 200u
print ron_ohm
.endc
.end
