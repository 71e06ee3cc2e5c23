import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from ngspice_bench import BenchError, corner_header, parse_log, run_deck, run_parallel

CORNERS = {
    "tt": ("tt", 27, "typ"),
    "ss_hot": ("ss", 85, "high"),
    "ss_cold": ("ss", -40, "high"),
    "ff_cold": ("ff", -40, "low"),
    "ff_hot": ("ff", 85, "low"),
}
STEP_NS = 3.0


def deck(netlist, header, branch):
    phases = " ".join(f"phi{j}" for j in range(1, 8))
    high = f"pwl(0 0 0.1n 0 0.13n 1.2 {STEP_NS + 0.8}n 1.2 {STEP_NS + 0.83}n 0)"
    sources = "\n".join(f"vphi{j} phi{j} 0 {high if j == branch else '0'}" for j in range(1, 8))
    plates = " ".join(f"v(xdut.t{j})=0.6 v(xdut.b{j})=0.6" for j in range(1, 8))
    return f"""One branch of the extracted slice tracking alone, from rest, with a 10 mV step at 0.6 V through 50 Ohm
{header}
.include {netlist}
vdd vdd 0 1.2
vcm vcm 0 0.6
vsource source 0 pwl(0 0.6 {STEP_NS}n 0.6 {STEP_NS + 0.001}n 0.61)
rsource source in 50
{sources}
vphi_s phi_s 0 0
vphi_r phi_r 0 0
cout out 0 10f
coutb outb 0 10f
xdut in {phases} phi_s phi_r out outb vcm vdd 0 corr_slice
.ic {plates} v(xdut.out)=0.6 v(xdut.outb)=0.6
.tran 5p {STEP_NS + 0.55}n 0 5p
.control
run
let held = v(xdut.t{branch}) - v(xdut.b{branch})
meas tran base find held at={STEP_NS - 0.01}n
meas tran top_gate find v(xdut.xbranch{branch}_gm) at={STEP_NS - 0.01}n
meas tran bottom_gate find v(xdut.xbranch{branch}_gb) at={STEP_NS - 0.01}n
let target = base + 0.632 * 0.01
meas tran crossing when held=target rise=1 from={STEP_NS}n
let tau = crossing - {STEP_NS + 0.0005}n
print tau
.endc
.end
"""


def main(arguments):
    netlist, corner, branches = Path(arguments[0]).resolve(), arguments[1], [int(b) for b in arguments[2].split(",")]
    header = corner_header(*CORNERS[corner])
    runs = Path(os.environ.get("RUNS", "build/study/track_alone")).resolve()
    tasks = {k: (lambda k=k: run_deck(runs / f"{corner}_{k}", deck(netlist, header, k))) for k in branches}
    failed = False
    for k, log in run_parallel(tasks).items():
        try:
            figures = parse_log(log) if not isinstance(log, BenchError) else None
        except BenchError as error:
            log = error
        if isinstance(log, BenchError):
            print(f"branch {k} {corner}: FAILED {log}")
            failed = True
            continue
        tau = figures["tau"]
        print(f"branch {k} {corner}: tau_ps = {tau * 1e12:.1f}, bw_ghz = {1e-9 / (2 * math.pi * tau):.3f}, "
              f"top_gate = {figures['top_gate']:.3f} V, bottom_gate = {figures['bottom_gate']:.3f} V")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
