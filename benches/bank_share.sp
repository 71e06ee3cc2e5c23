Capacitor bank shared onto the output pair through ideal switches
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/extracted/cap_bank.spice
.include bank_share_branches.spice
.param vcm=0.6

* SWITCHES
* Ideal switches of 100 Ohm. The 1 TOhm off state moves a held plate by less than a microvolt over the run.
* Every node also gets 1e15 Ohm to ground, so that a floating net of the extraction has a DC path for the
* operating point.
.model ideal sw vt=0.5 vh=0.1 ron=100 roff=1e12
.option rshunt=1e15

* OUTPUT PAIR
cout out vss {load}
coutb outb vss {load}
sreset_out out vcm reset 0 ideal
sreset_outb outb vcm reset 0 ideal

* JUNCTION PROBE
* An off nfet_01v8_lvt with the sizer's 0.3 um diffusion strips, drain and source at vcm, gives the junction
* capacitance per um of width that the plates carry.
.param probe_width=10
.csparam probe_width={probe_width}
xprobe vcm 0 vcm 0 sky130_fd_pr__nfet_01v8_lvt W={probe_width} L=0.15 nf=1 ad={0.3*probe_width}
+ as={0.3*probe_width} pd={2*(probe_width+0.3)} ps={2*(probe_width+0.3)}

* SUPPLIES
vvcm vcm 0 {vcm}
vvss vss 0 0

* PHASES
* Branch k samples in the k-th slot, in the slice's order, so that a step couples into the plates that earlier
* branches hold. Slots are 1 ns, twice the slice's, so that every plate settles through 100 Ohm. The share closes one guard slot after the last branch and the pair is read 1 ns later. The reset closes with
* the share still closed, which returns every shared plate to vcm, and it opens after the share. The parked
* plates have reset switches of their own in the bench, so that every frame starts from the same state. The inputs move
* 50 ps into each frame, while every switch is open. The first frame warms up and is not read, because the
* operating point leaves the pair a little off vcm and the reset comes at the end of a frame.
.param slot=1n sample_delay=0.1n aperture=0.7n input_delay=50p
.param share_start={(branches+1)*slot}
.param frame={share_start+3n}
.csparam frame={frame}
.csparam read={share_start+1n}
vshare share 0 pulse(0 1 {share_start} 10p 10p 2.2n {frame})
vreset reset 0 pulse(0 1 {share_start+1.2n} 10p 10p 1.5n {frame})

.control
set num_threads=1
set numdgt=10

* JUNCTIONS AT THE CORNER
op
let junction_f_per_um = @m.xprobe.msky130_fd_pr__nfet_01v8_lvt[capbd] / probe_width
print junction_f_per_um
alterparam junction = $&junction_f_per_um
reset

* FRAMES
* Gear integration, because the trapezoidal rule rings on the femtofarad wiring capacitors behind 100 Ohm and left
* 13 uV on the pair, about 0.3 % of C1's response.
option method=gear
let stop = (frames + 1) * frame
tran 1p $&stop 0 20p
let difference = v(out) - v(outb)
let index = 0
while index < frames
  let at = (index + 1) * frame + read
  meas tran pair find difference at=$&at
  set label = "$&index"
  let frame{$label}_v = pair
  print frame{$label}_v
  let index = index + 1
end
.endc
.end
