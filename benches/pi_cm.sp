Current-mode interpolator bench: the pi bench's clocks, sweep and loads on the current-mode cell, with its summing nodes and output pair written out

.include pi_bench.inc
.include pi_load.inc

* interpolator
Xpi ci1 cq1 cib1 cqb1 piq0 piq1 piq2 piq3 pit0 pit1 pit2 pit3 pit4 pit5 pit6 en ib1 ckpi ckpib vddpi 0 pi_cm

.control
set wr_singlescale
set wr_vecnames
run
wrdata pi_sweep.txt v(ci) v(ci1) v(cq1) v(cib1) v(cqb1) v(ckpi) v(ckpib) v(vddc) i(Vddc) v(vddpi) i(Vddpi) v(sweep) v(en) v(xpi.sump) v(xpi.sumn) v(xpi.ampp) v(xpi.ampn) v(piq0) v(piq1) v(piq2) v(piq3) v(pit0) v(pit1) v(pit2) v(pit3) v(pit4) v(pit5) v(pit6)
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
