Off leakage of one nfet_01v8_lvt sample switch, L 0.15 um, gate and body at 0 V
{{kit}}

* The default gmin (1e-12 S) sits across every junction and would add 1e-12 A per volt, more than the whole
* leakage at tt, and ibd includes it; 1e-24 S keeps it below 1e-24 A.
.option gmin=1e-24

.param wsw = 1

* DEVICE
* Each width is a fresh circuit (alterparam and reset), so the kit's width-dependent model bin follows W.
xm d 0 s 0 sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 nf=1 ad={0.3*wsw} as={0.3*wsw} pd={2*(wsw+0.3)} ps={2*(wsw+0.3)}

* TERMINALS, set by the control loop
vd d 0 dc 0
vs s 0 dc {{source}}

.control
set num_threads=1
let wi = 1
foreach width {{widths}}
  alterparam wsw = $width
  reset
  let di = 1
  foreach drop {{drops}}
    let vdrain = {{source}} + $drop
    alter vd dc = $&vdrain
    op
    set wis = "$&wi"
    set dis = "$&di"
    * The drain current is summed from the device's own currents, because i(vd) bottoms out near
    * 1e-17 A and the cold corners leak less than that.
    let leak = @m.xm.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xm.msky130_fd_pr__nfet_01v8_lvt[ibd]
    let leak = leak + @m.xm.msky130_fd_pr__nfet_01v8_lvt[isub] + @m.xm.msky130_fd_pr__nfet_01v8_lvt[igidl]
    let leak_w{$wis}_d{$dis}_a = abs(leak)
    print leak_w{$wis}_d{$dis}_a
    let di = di + 1
  end
  let wi = wi + 1
end
.endc
.end
