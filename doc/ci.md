# CI on two cores

We time `.ci/run` on a clean clone of main, with an empty HOME and both of its processes bound to two cores by `taskset -c 0,1`. The machine has eight cores. Other simulations during the run were bound to cores 2 to 7, and only short edits and git commands ran unbound.

## Run at e242e61

The whole run took 42 min 7 s of wall time (`/usr/bin/time -v`). signoff ended with SIGNOFF OPEN. `make check-track` then failed: it read `spec/values.csv`, where signoff keeps no value of `track_bw` while the ss 85 C run is void. The check now reads the tt run's log of the track bench, and takes under a second.

| Stage | Time |
|---|---|
| cargo build of Tolket | 1.5 min |
| sizer fits and views, 76 ngspice runs | 2.3 min |
| cargo test | 0.8 min |
| cell extraction and Python tests | 0.5 min |
| project benches (boot, bank, branch, booster) and own checks | 7 min |
| signoff lock, rebuilt, lef and drc | 1 min |
| signoff lvs and pex | 4.3 min |
| signoff spec, the track bench at five corners | 10.4 min |
| signoff faults, six planted faults | about 14 min |

The stage times come from the log's progress, read every 15 s, and from the seconds that signoff prints for each check.

- The track bench runs 56.6 ns of the extracted slice at each corner, about 3.5 min of one core. signoff runs two corners at a time.
- The fault narrow_switch runs the track bench again at all five corners, about as long as the spec check.
- The bench's `minutes` is 6, about 1.7 times its slowest corner.

The run fits the 60 minutes with 18 min to spare. A second bench on the slice of the same length would use most of it.
