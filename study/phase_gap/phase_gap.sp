* Gap between sampling phases, two branches on one 50 Ohm source

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param csample = 153f

* Bootstrapped nfet, gate = shape x (v(drive) + 1.1 V), junctions of one finger
.subckt boot_switch a b drive shape width = 16
xswitch a gate b 0 sky130_fd_pr__nfet_01v8_lvt w = {width} l = 0.15
+ ad = {width * 0.29} as = {width * 0.29} pd = {2 * (width + 0.29)} ps = {2 * (width + 0.29)}
bgate gate 0 v = v(shape) * (v(drive) + 1.1)
.ends

* Branch k and branch k+1 on one source
.subckt branch_pair source vcm top bottom next_top next_bottom tk bk
rsource source in 50
xtop in tk in top boot_switch
xbottom bk vcm vcm bottom boot_switch
csample tk bk {csample}
xnext_top in tn in next_top boot_switch
xnext_bottom bn vcm vcm next_bottom boot_switch
cnext tn bn {csample}
.ic v(tk) = 0.7 v(bk) = 0.7 v(tn) = 0.7 v(bn) = 0.7
.ends

* Half-size dummies on both plates of branch k, on while their switch is off
.subckt dummies tk bk in vcm top_off bottom_off
xtop_dummy tk tk in top_off boot_switch width = 8
xbottom_dummy bk bk vcm bottom_off boot_switch width = 8
.ends

* SOURCES
vsource source 0 0.35
vvcm vcm 0 0.6

* PHASE SHAPES
* Phi_k rises at 0.1 ns and falls at 0.52 ns (420 ps aperture).
* The bottom gate starts to fall at 0.52 ns and the top gate 30 ps later, both in 45 ps.
vtop top 0 pwl(0 0 0.1n 0 0.13n 1 0.55n 1 0.595n 0)
vbottom bottom 0 pwl(0 0 0.1n 0 0.13n 1 0.52n 1 0.565n 0)
vtop_off top_off 0 pwl(0 1 0.1n 1 0.13n 0 0.55n 0 0.595n 1)
vbottom_off bottom_off 0 pwl(0 1 0.1n 1 0.13n 0 0.52n 0 0.565n 1)
vnext_gap next_gap 0 pwl(0 0 0.6n 0 0.63n 1)
vnext_edge next_edge 0 pwl(0 0 0.52n 0 0.55n 1)
voff off 0 0

* CASES
* Alone has no branch k+1, gap starts it 80 ps after phi_k falls, and edge starts it at that edge.
* Copies ending in _d add the dummies.
* Every plate starts as the share leaves it, 100 mV above vcm with no charge across its capacitor (the .ic in branch_pair).
xalone source vcm top bottom off off alone_tk alone_bk branch_pair
xgap source vcm top bottom next_gap next_gap gap_tk gap_bk branch_pair
xedge source vcm top bottom next_edge next_edge edge_tk edge_bk branch_pair
xalone_d source vcm top bottom off off alone_d_tk alone_d_bk branch_pair
xgap_d source vcm top bottom next_gap next_gap gap_d_tk gap_d_bk branch_pair
xedge_d source vcm top bottom next_edge next_edge edge_d_tk edge_d_bk branch_pair
xalone_dummies alone_d_tk alone_d_bk xalone_d.in vcm top_off bottom_off dummies
xgap_dummies gap_d_tk gap_d_bk xgap_d.in vcm top_off bottom_off dummies
xedge_dummies edge_d_tk edge_d_bk xedge_d.in vcm top_off bottom_off dummies

.control
set num_threads=1
tran 0.5p 1.1n 0 0.5p

* Pedestal 0.5 ns after the sampling instant, against the source level (in - vcm = -0.25 V).
* The step on in is read at its peak and where branch k's top gate is half way down (0.5725 ns).
foreach case alone gap edge alone_d gap_d edge_d
  let held = v({$case}_tk) - v({$case}_bk)
  meas tran held_{$case} find held at=1.02n
  let pedestal = (held_{$case} + 0.25) * 1000
  echo pedestal_{$case}_mv = $&pedestal

  let step = v(x{$case}.in) - 0.35
  meas tran step_max_{$case} max step from=0.5n to=0.8n
  meas tran step_open_{$case} find step at=0.5725n
  let step_peak = step_max_{$case} * 1000
  let step_open = step_open_{$case} * 1000
  echo step_in_peak_{$case}_mv = $&step_peak
  echo step_in_top_open_{$case}_mv = $&step_open

  meas tran lowest_t_{$case} min v({$case}_tk) from=0.6n to=1.1n
  meas tran lowest_b_{$case} min v({$case}_bk) from=0.6n to=1.1n
end
quit
.endc

.end
