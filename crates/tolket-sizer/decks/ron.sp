Ron of one bootstrapped sample switch, nfet_01v8_lvt, L 0.15 um, by DC operating points
{{kit}}

.param wsw = {{width}}

* DEVICE
* The diffusions are those of the drawn single-finger device, 0.3 um strips, because the kit's models
* take a device without them as having no junctions.
xm d g s 0 sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf=1 ad={0.3*wsw} as={0.3*wsw} pd={2*(wsw+0.3)} ps={2*(wsw+0.3)}

* TERMINALS, set by the control loop
vd d 0 dc 0
vg g 0 dc 0
vs s 0 dc 0

.control
set num_threads=1
let drop = 0.001

* TOP SWITCH: SOURCE AT THE LEVEL, DRAIN 1 MV ABOVE, GATE AT LEVEL + OVERDRIVE
let li = 1
foreach level {{levels}}
  let oi = 1
  foreach overdrive {{overdrives}}
    let vsource = $level
    let vdrain = $level + drop
    let vgate = $level + $overdrive
    alter vs dc = $&vsource
    alter vd dc = $&vdrain
    alter vg dc = $&vgate
    op
    set lis = "$&li"
    set ois = "$&oi"
    let ron_top_l{$lis}_o{$ois}_ohm_um = drop / abs(i(vd)) * {{width}}
    print ron_top_l{$lis}_o{$ois}_ohm_um
    let oi = oi + 1
  end
  let li = li + 1
end

* BOTTOM, SHARE AND RESET SWITCHES: AT VCM, GATE AT VCM + VDD
let vsource = {{vcm}}
let vdrain = {{vcm}} + drop
let vgate = {{vcm}} + {{vdd}}
alter vs dc = $&vsource
alter vd dc = $&vdrain
alter vg dc = $&vgate
op
let ron_bottom_ohm_um = drop / abs(i(vd)) * {{width}}
print ron_bottom_ohm_um

* GATE CAPACITANCE OF THE ON SWITCH: DRAIN AND SOURCE AT VCM, GATE AT VCM + VDD
* This BSIM4 gives cgg without the overlaps, which it gives apart as cgso, cgdo and cgbo, so they
* are added. The sum equals the small-signal capacitance of an AC run.
alter vd dc = $&vsource
op
let gate_cap_f = @m.xm.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xm.msky130_fd_pr__nfet_01v8_lvt[cgso]
let gate_cap_f = gate_cap_f + @m.xm.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xm.msky130_fd_pr__nfet_01v8_lvt[cgbo]
let gate_cap_per_um_f = gate_cap_f / {{width}}
print gate_cap_per_um_f

* JUNCTION OF THE OFF SWITCH: GATE AT 0 V, DRAIN AND SOURCE AT VCM
* capbd is the drain junction alone; cdb and cbd are intrinsic charge terms.
alter vg dc = 0
op
let junction_cap_per_um_f = @m.xm.msky130_fd_pr__nfet_01v8_lvt[capbd] / {{width}}
let drain_cap_f = @m.xm.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xm.msky130_fd_pr__nfet_01v8_lvt[cdd]
let drain_cap_f = drain_cap_f + @m.xm.msky130_fd_pr__nfet_01v8_lvt[cgdo]
let drain_cap_per_um_f = drain_cap_f / {{width}}
print junction_cap_per_um_f
print drain_cap_per_um_f
.endc
.end
