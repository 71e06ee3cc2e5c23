Pedestal of one branch's whole opening sequence at six input levels
{{kit}}

.param vdd = {{vdd}}
.param vcm = {{vcm}}
.param switch_width = {{width}}
.param capacitance = {{cap}}
.param top_parasitic = {{top_parasitic}}
.param bottom_parasitic = {{bottom_parasitic}}
.param share_width = {{share_width}}
.param top_fraction = {{top_fraction}}
.param bottom_fraction = {{bottom_fraction}}
.param overdrive = {{overdrive}}
.param fall = {{fall}}
.param skew = {{skew}}
.param gap = {{gap}}
.param slot = {{slot}}
.param top_dummy_width = {top_fraction * switch_width}
.param bottom_dummy_width = {bottom_fraction * switch_width}

* TIMING
* Every gate edge is a linear ramp whose 90% to 10% time is the fall time, so a whole ramp lasts fall / 0.8.
* Rising edges use the same ramp.
* The branch tracks from start to opening, where its bottom gate starts to fall. The top gate is down at top_down,
* the next branch starts to rise gap later, and the run stops at the read, 0.5 ns after top_down.
.param edge = {fall / 0.8}
.param start = 20p
.param opening = {start + slot}
.param top_start = {opening + skew}
.param top_down = {top_start + edge}
.param next_on = {top_down + gap}
.param read = {top_down + 0.5n}
.csparam opening_time = {opening}
.csparam read_time = {read}

.tran 0.5p {read} 0 0.5p

* Tolerances are tightened because the pedestal is a millivolt on a held step of up to 0.25 V.
.options reltol = 1e-4 chgtol = 1e-17

* BRANCH
* Every device gets the junctions of a single-finger device with 0.3 um diffusion strips, because the kit's
* default is no junction at all.
* A dummy is on while its switch is off, and both of its terminals are on the plate. The top gates follow the
* source level rather than in, so the top dummy's gate, once up, ignores the next branch's kick on in.
.subckt branch source in vcm t b top_on bottom_on
btop_gate top_gate 0 v = v(top_on) * (v(source) + {overdrive})
btop_dummy_gate top_dummy_gate 0 v = (1 - v(top_on)) * (v(source) + {overdrive})
bbottom_gate bottom_gate 0 v = v(bottom_on) * {vcm + vdd}
bbottom_dummy_gate bottom_dummy_gate 0 v = (1 - v(bottom_on)) * {vcm + vdd}

xtop in top_gate t 0 sky130_fd_pr__nfet_01v8_lvt W = {switch_width} L = 0.15
+ ad = {0.3 * switch_width} as = {0.3 * switch_width}
+ pd = {2 * (switch_width + 0.3)} ps = {2 * (switch_width + 0.3)}
xbottom b bottom_gate vcm 0 sky130_fd_pr__nfet_01v8_lvt W = {switch_width} L = 0.15
+ ad = {0.3 * switch_width} as = {0.3 * switch_width}
+ pd = {2 * (switch_width + 0.3)} ps = {2 * (switch_width + 0.3)}
xtop_dummy t top_dummy_gate t 0 sky130_fd_pr__nfet_01v8_lvt W = {top_dummy_width} L = 0.15
+ ad = {0.3 * top_dummy_width} as = {0.3 * top_dummy_width}
+ pd = {2 * (top_dummy_width + 0.3)} ps = {2 * (top_dummy_width + 0.3)}
xbottom_dummy b bottom_dummy_gate b 0 sky130_fd_pr__nfet_01v8_lvt W = {bottom_dummy_width} L = 0.15
+ ad = {0.3 * bottom_dummy_width} as = {0.3 * bottom_dummy_width}
+ pd = {2 * (bottom_dummy_width + 0.3)} ps = {2 * (bottom_dummy_width + 0.3)}

xshare_top t 0 vcm 0 sky130_fd_pr__nfet_01v8_lvt W = {share_width} L = 0.15
+ ad = {0.3 * share_width} as = {0.3 * share_width}
+ pd = {2 * (share_width + 0.3)} ps = {2 * (share_width + 0.3)}
xshare_bottom b 0 vcm 0 sky130_fd_pr__nfet_01v8_lvt W = {share_width} L = 0.15
+ ad = {0.3 * share_width} as = {0.3 * share_width}
+ pd = {2 * (share_width + 0.3)} ps = {2 * (share_width + 0.3)}

csample t b {capacitance}
ctop t 0 {top_parasitic}
cbottom b 0 {bottom_parasitic}
.ends

* GATE SHAPES
vtop_on top_on 0 pwl(0 0 {start} 0 {start + edge} 1 {top_start} 1 {top_down} 0)
vbottom_on bottom_on 0 pwl(0 0 {start} 0 {start + edge} 1 {opening} 1 {opening + edge} 0)
vnext_on next_on 0 pwl(0 0 {next_on} 0 {next_on + edge} 1)
vvcm vcm 0 {vcm}

* LEVEL COPIES
* Each source is set from the levels list in the control section.
vsource1 source1 0 dc 0
rsource1 source1 in1 50
xbranch1 source1 in1 vcm t1 b1 top_on bottom_on branch
xnext1 source1 in1 vcm next_t1 next_b1 next_on next_on branch

vsource2 source2 0 dc 0
rsource2 source2 in2 50
xbranch2 source2 in2 vcm t2 b2 top_on bottom_on branch
xnext2 source2 in2 vcm next_t2 next_b2 next_on next_on branch

vsource3 source3 0 dc 0
rsource3 source3 in3 50
xbranch3 source3 in3 vcm t3 b3 top_on bottom_on branch
xnext3 source3 in3 vcm next_t3 next_b3 next_on next_on branch

vsource4 source4 0 dc 0
rsource4 source4 in4 50
xbranch4 source4 in4 vcm t4 b4 top_on bottom_on branch
xnext4 source4 in4 vcm next_t4 next_b4 next_on next_on branch

vsource5 source5 0 dc 0
rsource5 source5 in5 50
xbranch5 source5 in5 vcm t5 b5 top_on bottom_on branch
xnext5 source5 in5 vcm next_t5 next_b5 next_on next_on branch

vsource6 source6 0 dc 0
rsource6 source6 in6 50
xbranch6 source6 in6 vcm t6 b6 top_on bottom_on branch
xnext6 source6 in6 vcm next_t6 next_b6 next_on next_on branch

* PLATES AT VCM
.ic v(t1) = {vcm} v(b1) = {vcm} v(next_t1) = {vcm} v(next_b1) = {vcm}
.ic v(t2) = {vcm} v(b2) = {vcm} v(next_t2) = {vcm} v(next_b2) = {vcm}
.ic v(t3) = {vcm} v(b3) = {vcm} v(next_t3) = {vcm} v(next_b3) = {vcm}
.ic v(t4) = {vcm} v(b4) = {vcm} v(next_t4) = {vcm} v(next_b4) = {vcm}
.ic v(t5) = {vcm} v(b5) = {vcm} v(next_t5) = {vcm} v(next_b5) = {vcm}
.ic v(t6) = {vcm} v(b6) = {vcm} v(next_t6) = {vcm} v(next_b6) = {vcm}

.control
set num_threads=1

* LEVELS
* Without exactly six levels the sources stay at 0 V, so nothing is run or printed.
compose levels values {{levels}}
if length(levels) = 6
  let index = 0
  foreach copy 1 2 3 4 5 6
    let level = levels[index]
    alter vsource$copy dc = $&level
    let index = index + 1
  end
  run

* HELD SAMPLE AND LOWEST PLATES
* The run stops at the read, so the held sample is the last point. A run that stopped early prints nothing.
  let last = length(time) - 1
  let reached = time[last] ge read_time - 1e-15
  if reached
    let window = time ge opening_time
* Points before the opening are lifted by 10 V so that vecmin sees only the window.
    foreach copy 1 2 3 4 5 6
      let error = v(t$copy) - v(b$copy) - v(source$copy) + v(vcm)
      let pedestal_l{$copy}_mv = error[last] * 1000
      let top_min_l{$copy}_v = vecmin(v(t$copy) + 10 * (1 - window))
      let bottom_min_l{$copy}_v = vecmin(v(b$copy) + 10 * (1 - window))
      print pedestal_l{$copy}_mv
      print top_min_l{$copy}_v
      print bottom_min_l{$copy}_v
    end
  end
end
.endc
.end
