Track bench of the correlator slice, two normal frames and then each branch tracking alone
.include $ROOT/build/reference/spice/params.spice
.param level=0.6 step=10m edge=30p track=3n gap=2.5n step_at=2.8n return_at=3.5n
.param period={track+gap}
.param tracking={2*frame}
.csparam stop={tracking+6*period+return_at+2*edge}

* SLICE AND LOADS
xdut in phi1 phi2 phi3 phi4 phi5 phi6 phi7 phi_s phi_r out outb vcm vdd vss corr_slice
cout out vss 10f
coutb outb vss 10f

* SUPPLIES
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvss vss 0 0

* INPUT THROUGH 50 OHM
* In each track window the source steps by 10 mV once the branch's gates are fully on and the kicks of their rise
* have settled. It returns to the level 0.5 ns after the phase falls, while the gates are still on, which leaves the
* step 0.7 ns, almost six time constants at ss 85 C. The post script reads the held voltage up to that return.
vsource source 0 pwl(0 {level}
+ {tracking+0*period+step_at} {level} {tracking+0*period+step_at+1p} {level+step} {tracking+0*period+return_at} {level+step} {tracking+0*period+return_at+1p} {level}
+ {tracking+1*period+step_at} {level} {tracking+1*period+step_at+1p} {level+step} {tracking+1*period+return_at} {level+step} {tracking+1*period+return_at+1p} {level}
+ {tracking+2*period+step_at} {level} {tracking+2*period+step_at+1p} {level+step} {tracking+2*period+return_at} {level+step} {tracking+2*period+return_at+1p} {level}
+ {tracking+3*period+step_at} {level} {tracking+3*period+step_at+1p} {level+step} {tracking+3*period+return_at} {level+step} {tracking+3*period+return_at+1p} {level}
+ {tracking+4*period+step_at} {level} {tracking+4*period+step_at+1p} {level+step} {tracking+4*period+return_at} {level+step} {tracking+4*period+return_at+1p} {level}
+ {tracking+5*period+step_at} {level} {tracking+5*period+step_at+1p} {level+step} {tracking+5*period+return_at} {level+step} {tracking+5*period+return_at+1p} {level}
+ {tracking+6*period+step_at} {level} {tracking+6*period+step_at+1p} {level+step} {tracking+6*period+return_at} {level+step} {tracking+6*period+return_at+1p} {level})
rsource source in 50

* PLATES
* The previous frame's reset leaves every plate and both outputs at vcm, where the operating point would leave them
* floating near 0.08 V.
.ic v(xdut.t1)={vcm} v(xdut.t2)={vcm} v(xdut.t3)={vcm} v(xdut.t4)={vcm} v(xdut.t5)={vcm} v(xdut.t6)={vcm} v(xdut.t7)={vcm}
.ic v(xdut.b1)={vcm} v(xdut.b2)={vcm} v(xdut.b3)={vcm} v(xdut.b4)={vcm} v(xdut.b5)={vcm} v(xdut.b6)={vcm} v(xdut.b7)={vcm}
.ic v(out)={vcm} v(outb)={vcm}

* PHASES
* Two normal frames, then the track windows. The edges are read in the second frame, because a first frame from the
* operating point turns the share gate on 26 ps earlier at tt and 138 ps earlier at ss -40 C than the frame after
* it, with gates up to 0.16 V higher. Phase k is high in slot k-1 of each frame and again for the track
* window of branch k, which starts k-1 periods after the next frame's phi1. Every pin edge starts on its slot or
* window boundary and lasts 30 ps. The windows are a gap apart because each branch's top dummy bootstraps from in
* until about 4.1 ns after its phase falls at ss -40 C, and a step during that time reads the dummy's charge as well
* as the branch's.
vphi1 phi1 0 pwl(0 0 {edge} {vdd} {1*slot} {vdd} {1*slot+edge} 0
+ {frame+0*slot} 0 {frame+0*slot+edge} {vdd} {frame+1*slot} {vdd} {frame+1*slot+edge} 0
+ {tracking+0*period} 0 {tracking+0*period+edge} {vdd} {tracking+0*period+track} {vdd} {tracking+0*period+track+edge} 0)
vphi2 phi2 0 pwl(0 0 {1*slot} 0 {1*slot+edge} {vdd} {2*slot} {vdd} {2*slot+edge} 0
+ {frame+1*slot} 0 {frame+1*slot+edge} {vdd} {frame+2*slot} {vdd} {frame+2*slot+edge} 0
+ {tracking+1*period} 0 {tracking+1*period+edge} {vdd} {tracking+1*period+track} {vdd} {tracking+1*period+track+edge} 0)
vphi3 phi3 0 pwl(0 0 {2*slot} 0 {2*slot+edge} {vdd} {3*slot} {vdd} {3*slot+edge} 0
+ {frame+2*slot} 0 {frame+2*slot+edge} {vdd} {frame+3*slot} {vdd} {frame+3*slot+edge} 0
+ {tracking+2*period} 0 {tracking+2*period+edge} {vdd} {tracking+2*period+track} {vdd} {tracking+2*period+track+edge} 0)
vphi4 phi4 0 pwl(0 0 {3*slot} 0 {3*slot+edge} {vdd} {4*slot} {vdd} {4*slot+edge} 0
+ {frame+3*slot} 0 {frame+3*slot+edge} {vdd} {frame+4*slot} {vdd} {frame+4*slot+edge} 0
+ {tracking+3*period} 0 {tracking+3*period+edge} {vdd} {tracking+3*period+track} {vdd} {tracking+3*period+track+edge} 0)
vphi5 phi5 0 pwl(0 0 {4*slot} 0 {4*slot+edge} {vdd} {5*slot} {vdd} {5*slot+edge} 0
+ {frame+4*slot} 0 {frame+4*slot+edge} {vdd} {frame+5*slot} {vdd} {frame+5*slot+edge} 0
+ {tracking+4*period} 0 {tracking+4*period+edge} {vdd} {tracking+4*period+track} {vdd} {tracking+4*period+track+edge} 0)
vphi6 phi6 0 pwl(0 0 {5*slot} 0 {5*slot+edge} {vdd} {6*slot} {vdd} {6*slot+edge} 0
+ {frame+5*slot} 0 {frame+5*slot+edge} {vdd} {frame+6*slot} {vdd} {frame+6*slot+edge} 0
+ {tracking+5*period} 0 {tracking+5*period+edge} {vdd} {tracking+5*period+track} {vdd} {tracking+5*period+track+edge} 0)
vphi7 phi7 0 pwl(0 0 {6*slot} 0 {6*slot+edge} {vdd} {7*slot} {vdd} {7*slot+edge} 0
+ {frame+6*slot} 0 {frame+6*slot+edge} {vdd} {frame+7*slot} {vdd} {frame+7*slot+edge} 0
+ {tracking+6*period} 0 {tracking+6*period+edge} {vdd} {tracking+6*period+track} {vdd} {tracking+6*period+track+edge} 0)
vphi_s phi_s 0 pwl(0 0 {8*slot} 0 {8*slot+edge} {vdd} {18*slot} {vdd} {18*slot+edge} 0
+ {frame+8*slot} 0 {frame+8*slot+edge} {vdd} {frame+18*slot} {vdd} {frame+18*slot+edge} 0)
vphi_r phi_r 0 pwl(0 0 {16*slot} 0 {16*slot+edge} {vdd} {19*slot} {vdd} {19*slot+edge} 0
+ {frame+16*slot} 0 {frame+16*slot+edge} {vdd} {frame+19*slot} {vdd} {frame+19*slot+edge} 0)

.control
set num_threads=1

* Steps of at most 20 ps move the edges by up to 2.8 ps and tau by 0.2% against 5 ps at tt, in a third of the time.
tran 1p $&stop 0 20p
let top1 = v(xdut.xbranch1.gm)
let top2 = v(xdut.xbranch2.gm)
let top3 = v(xdut.xbranch3.gm)
let top4 = v(xdut.xbranch4.gm)
let top5 = v(xdut.xbranch5.gm)
let top6 = v(xdut.xbranch6.gm)
let top7 = v(xdut.xbranch7.gm)
let bottom1 = v(xdut.xbranch1.gb)
let bottom2 = v(xdut.xbranch2.gb)
let bottom3 = v(xdut.xbranch3.gb)
let bottom4 = v(xdut.xbranch4.gb)
let bottom5 = v(xdut.xbranch5.gb)
let bottom6 = v(xdut.xbranch6.gb)
let bottom7 = v(xdut.xbranch7.gb)
let share = v(xdut.share_gate)
let reset = v(xdut.reset_gate)
let held1 = v(xdut.t1) - v(xdut.b1)
let held2 = v(xdut.t2) - v(xdut.b2)
let held3 = v(xdut.t3) - v(xdut.b3)
let held4 = v(xdut.t4) - v(xdut.b4)
let held5 = v(xdut.t5) - v(xdut.b5)
let held6 = v(xdut.t6) - v(xdut.b6)
let held7 = v(xdut.t7) - v(xdut.b7)

* EDGE CHECK
* The post script reads every edge from track.txt. The deck reads the turn-on of branch 3's top gate in the
* measured frame here as well, so that a column written out of order shows as a mismatch.
meas tran check_phase_peak max v(phi3)
let check_phase_half = 0.5 * check_phase_peak
meas tran check_phase_rise when v(phi3)=$&check_phase_half rise=2
meas tran check_phase_next when v(phi3)=$&check_phase_half rise=3
meas tran check_top_peak max top3 from=$&check_phase_rise to=$&check_phase_next
let check_top_half = 0.5 * check_top_peak
meas tran check_top_on when top3=$&check_top_half rise=1 td=$&check_phase_rise
let check_turnon_ps = (check_top_on - check_phase_rise) * 1e12
print check_turnon_ps

set wr_singlescale
set wr_vecnames
wrdata track.txt v(phi1) v(phi2) v(phi3) v(phi4) v(phi5) v(phi6) v(phi7) v(phi_s) v(phi_r) v(source) v(in) top1 top2 top3 top4 top5 top6 top7 bottom1 bottom2 bottom3 bottom4 bottom5 bottom6 bottom7 share reset held1 held2 held3 held4 held5 held6 held7
.endc
.end
