Interpolator bench: phase, INL, span errors and duty over the 32 codes

.param per=800p
.param edge=50p
.param start=100p
.param hold={5*per}

* supply
Vddc vddc 0 {vdd}

* clocks through 50 ohm
* The complements are written as inverted pulses on the same delays, so their edges
* fall on exactly the same time points.
Vci src_ci 0 PULSE(0 {vdd} {start} {edge} {edge} {per/2-edge} {per})
Vcq src_cq 0 PULSE(0 {vdd} {start+per/4} {edge} {edge} {per/2-edge} {per})
Vcib src_cib 0 PULSE({vdd} 0 {start} {edge} {edge} {per/2-edge} {per})
Vcqb src_cqb 0 PULSE({vdd} 0 {start+per/4} {edge} {edge} {per/2-edge} {per})
Rci src_ci ci 50
Rcq src_cq cq 50
Rcib src_cib cib 50
Rcqb src_cqb cqb 50

* bias
Iref vddc iref 50u
Xbias iref ib1 ib2 ib3 vddc 0 bias
* ib2 and ib3 each feed a diode like the one inside pi
XD2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code sweep
* Code c is applied from (c + 1) slots, so code 0 has two slots to settle the bias.
Vpiq0 piq0 0 PWL(0 {vdd}
+ {9*hold} {vdd} {9*hold+edge} 0)
Vpiq1 piq1 0 PWL(0 0
+ {9*hold} 0 {9*hold+edge} {vdd}
+ {17*hold} {vdd} {17*hold+edge} 0)
Vpiq2 piq2 0 PWL(0 0
+ {17*hold} 0 {17*hold+edge} {vdd}
+ {25*hold} {vdd} {25*hold+edge} 0)
Vpiq3 piq3 0 PWL(0 0
+ {25*hold} 0 {25*hold+edge} {vdd})
Vpit0 pit0 0 PWL(0 0
+ {2*hold} 0 {2*hold+edge} {vdd}
+ {9*hold} {vdd} {9*hold+edge} 0
+ {10*hold} 0 {10*hold+edge} {vdd}
+ {17*hold} {vdd} {17*hold+edge} 0
+ {18*hold} 0 {18*hold+edge} {vdd}
+ {25*hold} {vdd} {25*hold+edge} 0
+ {26*hold} 0 {26*hold+edge} {vdd})
Vpit1 pit1 0 PWL(0 0
+ {3*hold} 0 {3*hold+edge} {vdd}
+ {9*hold} {vdd} {9*hold+edge} 0
+ {11*hold} 0 {11*hold+edge} {vdd}
+ {17*hold} {vdd} {17*hold+edge} 0
+ {19*hold} 0 {19*hold+edge} {vdd}
+ {25*hold} {vdd} {25*hold+edge} 0
+ {27*hold} 0 {27*hold+edge} {vdd})
Vpit2 pit2 0 PWL(0 0
+ {4*hold} 0 {4*hold+edge} {vdd}
+ {9*hold} {vdd} {9*hold+edge} 0
+ {12*hold} 0 {12*hold+edge} {vdd}
+ {17*hold} {vdd} {17*hold+edge} 0
+ {20*hold} 0 {20*hold+edge} {vdd}
+ {25*hold} {vdd} {25*hold+edge} 0
+ {28*hold} 0 {28*hold+edge} {vdd})
Vpit3 pit3 0 PWL(0 0
+ {5*hold} 0 {5*hold+edge} {vdd}
+ {9*hold} {vdd} {9*hold+edge} 0
+ {13*hold} 0 {13*hold+edge} {vdd}
+ {17*hold} {vdd} {17*hold+edge} 0
+ {21*hold} 0 {21*hold+edge} {vdd}
+ {25*hold} {vdd} {25*hold+edge} 0
+ {29*hold} 0 {29*hold+edge} {vdd})
Vpit4 pit4 0 PWL(0 0
+ {6*hold} 0 {6*hold+edge} {vdd}
+ {9*hold} {vdd} {9*hold+edge} 0
+ {14*hold} 0 {14*hold+edge} {vdd}
+ {17*hold} {vdd} {17*hold+edge} 0
+ {22*hold} 0 {22*hold+edge} {vdd}
+ {25*hold} {vdd} {25*hold+edge} 0
+ {30*hold} 0 {30*hold+edge} {vdd})
Vpit5 pit5 0 PWL(0 0
+ {7*hold} 0 {7*hold+edge} {vdd}
+ {9*hold} {vdd} {9*hold+edge} 0
+ {15*hold} 0 {15*hold+edge} {vdd}
+ {17*hold} {vdd} {17*hold+edge} 0
+ {23*hold} 0 {23*hold+edge} {vdd}
+ {25*hold} {vdd} {25*hold+edge} 0
+ {31*hold} 0 {31*hold+edge} {vdd})
Vpit6 pit6 0 PWL(0 0
+ {8*hold} 0 {8*hold+edge} {vdd}
+ {9*hold} {vdd} {9*hold+edge} 0
+ {16*hold} 0 {16*hold+edge} {vdd}
+ {17*hold} {vdd} {17*hold+edge} 0
+ {24*hold} 0 {24*hold+edge} {vdd}
+ {25*hold} {vdd} {25*hold+edge} 0
+ {32*hold} 0 {32*hold+edge} {vdd})
Ven en 0 {vdd}

* interpolator
Xpi ci cq cib cqb piq0 piq1 piq2 piq3 pit0 pit1 pit2 pit3 pit4 pit5 pit6 en ib1 ckpi ckpib vddc 0 pi

* load
Cckpi ckpi 0 80f
Cckpib ckpib 0 80f

* measure
* No maximum step is given, because with one ngspice stopped at a clock breakpoint
* with 'timestep too small'. KLU and a 5 ps step run the sweep four times faster
* than the default solver at 2 ps, with every phase within 0.1 ps at ss.
.options klu
.tran 5p {33*hold}
.control
set wr_singlescale
set wr_vecnames
run
wrdata pi_sweep.txt v(ci) v(ckpi) v(ckpib) v(vddc) i(Vddc) v(piq0) v(piq1) v(piq2) v(piq3) v(pit0) v(pit1) v(pit2) v(pit3) v(pit4) v(pit5) v(pit6)
.endc
.end
