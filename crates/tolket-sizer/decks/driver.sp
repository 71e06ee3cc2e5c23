Bootstrap driver overdrive, energy per frame and gate edges
{{kit}}

{{subckt}}

.param vdd = {{vdd}}
.param vcm = {{vcm}}
.param slot = {{slot}}
.param frame = {{frame}}
.param edge = 30p

* Set from the levels list by alterparam in the control section.
.param level1 = {{vcm}} level2 = {{vcm}} level3 = {{vcm}} level4 = {{vcm}} level5 = {{vcm}} level6 = {{vcm}}

* DEVICE
xdut in out phi vdd vss boot_switch
cload out vss {{load}}

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* PHASE
* High in slot 1 of every frame, one slot between its 50% points.
vphi phi 0 pulse(0 {vdd} {slot - edge / 2} {edge} {edge} {slot - edge} {frame})

* INPUT THROUGH 50 OHM
* Frame 0 warms up at vcm, frames 1 to 6 hold the levels, frame 7 is at vcm again for the edges.
* Each level is set a quarter frame before its frame starts, well after the slowest gate is down.
vsource source 0 pwl(0 {vcm} {frame * 0.75} {vcm} {frame * 0.75 + 50p} {level1}
+ {frame * 1.75} {level1} {frame * 1.75 + 50p} {level2} {frame * 2.75} {level2} {frame * 2.75 + 50p} {level3}
+ {frame * 3.75} {level3} {frame * 3.75 + 50p} {level4} {frame * 4.75} {level4} {frame * 4.75 + 50p} {level5}
+ {frame * 5.75} {level5} {frame * 5.75 + 50p} {level6} {frame * 6.75} {level6} {frame * 6.75 + 50p} {vcm})
rsource source in 50

.control
set num_threads=1

* LEVELS
* Without exactly six levels, or where the transient stops short, nothing is printed.
compose levels values {{levels}}
if length(levels) = 6
  let index = 0
  foreach name level1 level2 level3 level4 level5 level6
    let level = levels[index]
    alterparam $name = $&level
    let index = index + 1
  end
  reset

* TRANSIENT
* Keep every source corner and the stop time on the 5 ps grid of the largest step. Where the gap between two
* corners is an odd number of half steps, ngspice's steps reach the second corner a rounding error short of it,
* and it stops with timestep too small.
  let slot = {{slot}}
  let frame = {{frame}}
  let ck_high = 0.9 * {{vdd}}
  let stop_time = 8 * frame
  tran 1p $&stop_time 0 5p
  let last = length(time) - 1
  if time[last] > stop_time - 1e-12

    let overdrive = v(xdut.gm) - v(in)
    let supply_power = -v(vdd) * i(vvdd)

* LEVEL FRAMES
* Measurements go to /dev/null, because the sizer takes every name = value line of the log for a figure.
* The overdrive is the highest gm - in from phi's rise until ck falls through 90%. That is the settled on-state
* value, or at a slow corner whose gate has not settled by then, its highest point before it falls. The rising
* ckb lifts the floating gate by tens of millivolts through xmn3 before it pulls it down. That kick counts in
* the gate peak but not in the overdrive.
    let energy_sum = 0
    let frame_index = 1
    while frame_index <= 6
      set number = "$&frame_index"
      let start = frame_index * frame
      let stop = start + frame
      let phi_rise = start + slot
      meas tran ck_fall when v(xdut.ck)=$&ck_high fall=1 td=$&phi_rise > /dev/null
      meas tran overdrive_read max overdrive from=$&phi_rise to=$&ck_fall > /dev/null
      meas tran gate_peak max v(xdut.gm) from=$&start to=$&stop > /dev/null
      meas tran frame_energy integ supply_power from=$&start to=$&stop > /dev/null
      let overdrive_l{$number}_v = overdrive_read
      let gate_peak_l{$number}_v = gate_peak
      print overdrive_l{$number}_v
      print gate_peak_l{$number}_v
      let energy_sum = energy_sum + frame_energy
      let frame_index = frame_index + 1
    end

    let energy_fj = energy_sum / 6 * 1e15
    print energy_fj

* EDGES AT VCM
    let start = 7 * frame
    let stop = start + frame
    let phi_rise = start + slot
    let phi_fall = start + 2 * slot
    meas tran ck_fall when v(xdut.ck)=$&ck_high fall=1 td=$&phi_rise > /dev/null
    meas tran gate_settled max v(xdut.gm) from=$&phi_rise to=$&ck_fall > /dev/null

    let gate_high = 0.9 * gate_settled
    let gate_half = 0.5 * gate_settled
    let gate_low = 0.1 * gate_settled
    meas tran rise_start when v(xdut.gm)=$&gate_low rise=1 td=$&start > /dev/null
    meas tran rise_half when v(xdut.gm)=$&gate_half rise=1 td=$&start > /dev/null
    meas tran rise_end when v(xdut.gm)=$&gate_high rise=1 td=$&start > /dev/null
    meas tran fall_start when v(xdut.gm)=$&gate_high fall=1 td=$&ck_fall > /dev/null
    meas tran fall_half when v(xdut.gm)=$&gate_half fall=1 td=$&ck_fall > /dev/null
    meas tran fall_end when v(xdut.gm)=$&gate_low fall=1 td=$&ck_fall > /dev/null

    let turnon_delay_ps = (rise_half - phi_rise) * 1e12
    let turnoff_delay_ps = (fall_half - phi_fall) * 1e12
    let rise_ps = (rise_end - rise_start) * 1e12
    let fall_ps = (fall_end - fall_start) * 1e12
    print turnon_delay_ps
    print turnoff_delay_ps
    print rise_ps
    print fall_ps

* FULL OVERDRIVE
    meas tran overdrive_top max overdrive from=$&start to=$&stop > /dev/null
    if overdrive_top >= 1.0
      meas tran full_start when overdrive=1.0 rise=1 td=$&start > /dev/null
      meas tran full_end when overdrive=1.0 fall=1 td=$&full_start > /dev/null
      let full_overdrive_ps = (full_end - full_start) * 1e12
    else
      let full_overdrive_ps = 0
    end
    print full_overdrive_ps
  end
end
.endc
.end
