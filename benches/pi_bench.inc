* Interpolator bench: clocks, clock input, bias and code sweep

.param per=800p
.param edge=50p
.param start=100p

* code sweep
* The codes go up from 0 to 31 one step at a time, each held for periods, after
* settle periods of code 0 for the bias. Each quadrant boundary is crossed back
* down and up again in two short visits of dip periods (8 7 8, 16 15 16 and
* 24 23 24), and the sweep ends with 31 0 31. The controls switch at change
* after a ci rising edge, and the downward steps shift later than that, so a
* second clock phase is tried in every run.
* With three periods a code, a code whose edge falls on its change kept no
* settled edge. Codes 8, 16 and 24 are held longer, because an earlier cell took
* about four periods to settle after a quadrant change at ss.
.param change=700p
.param periods=4
.param quadrant=6
.param settle=5
.param dip=2
.param shift=400p
* extra periods of code 0 after the marker, for the enable run
.param hold0=0
.param iref=50u

* step times
.param s0={start-per+change+settle*per}
.param s1={s0+(periods+hold0)*per}
.param s2={s1+periods*per}
.param s3={s2+periods*per}
.param s4={s3+periods*per}
.param s5={s4+periods*per}
.param s6={s5+periods*per}
.param s7={s6+periods*per}
.param s8={s7+periods*per}
.param down8={s8+quadrant*per+shift}
.param back8={s8+(quadrant+dip)*per}
.param s9={back8+dip*per}
.param s10={s9+periods*per}
.param s11={s10+periods*per}
.param s12={s11+periods*per}
.param s13={s12+periods*per}
.param s14={s13+periods*per}
.param s15={s14+periods*per}
.param s16={s15+periods*per}
.param down16={s16+quadrant*per+shift}
.param back16={s16+(quadrant+dip)*per}
.param s17={back16+dip*per}
.param s18={s17+periods*per}
.param s19={s18+periods*per}
.param s20={s19+periods*per}
.param s21={s20+periods*per}
.param s22={s21+periods*per}
.param s23={s22+periods*per}
.param s24={s23+periods*per}
.param down24={s24+quadrant*per+shift}
.param back24={s24+(quadrant+dip)*per}
.param s25={back24+dip*per}
.param s26={s25+periods*per}
.param s27={s26+periods*per}
.param s28={s27+periods*per}
.param s29={s28+periods*per}
.param s30={s29+periods*per}
.param s31={s30+periods*per}
.param wrap={s31+periods*per}
.param down0={wrap+dip*per+shift}
.param stop={wrap+2*dip*per+shift}

* supplies
* The interpolator and its bias have a supply of their own, for their power.
Vddc vddc 0 {vdd}
Vddpi vddpi 0 {vdd}

* clocks through 50 ohm
* The complements are written as inverted pulses on the same delays, so their edges
* fall on exactly the same time points. Phases are taken from these sources.
Vci ci 0 PULSE(0 {vdd} {start} {edge} {edge} {per/2-edge} {per})
Vcq cq 0 PULSE(0 {vdd} {start+per/4} {edge} {edge} {per/2-edge} {per})
Vcib cib 0 PULSE({vdd} 0 {start} {edge} {edge} {per/2-edge} {per})
Vcqb cqb 0 PULSE({vdd} 0 {start+per/4} {edge} {edge} {per/2-edge} {per})
Rci ci cki 50
Rcq cq ckq 50
Rcib cib ckib 50
Rcqb cqb ckqb 50

* clock input
* The interpolator sits on segment 1's branch. Every branch carries its wire as
* in lane.sp; the cells that the lane hangs on the other branches are left out,
* because they reach segment 1 only through the clock input's first stages, which
* are all here.
* pam4 low, so serialiser B's branch is held as in the NRZ lane
Xckin cki ckq ckib ckqb 0 ckd cks cksb ci1 cq1 cib1 cqb1 ci2 cq2 cib2 cqb2 ci3 cq3 cib3 cqb3 vddc 0 ckin
Cwckd ckd 0 30f
Cwcks cks 0 30f
Cwcksb cksb 0 30f
Cwci1 ci1 0 30f
Cwcq1 cq1 0 30f
Cwcib1 cib1 0 30f
Cwcqb1 cqb1 0 30f
Cwci2 ci2 0 30f
Cwcq2 cq2 0 30f
Cwcib2 cib2 0 30f
Cwcqb2 cqb2 0 30f
Cwci3 ci3 0 30f
Cwcq3 cq3 0 30f
Cwcib3 cib3 0 30f
Cwcqb3 cqb3 0 30f

* bias
Iref vddpi iref {iref}
Xbias iref ib1 ib2 ib3 vddpi 0 bias
Cwib1 ib1 0 20f
Cwib2 ib2 0 20f
Cwib3 ib3 0 20f
* ib2 and ib3 each feed a diode like the one inside pi
XD2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* controls
Vpiq0 piq0 0 PWL(0 {vdd}
+ {s8} {vdd} {s8+edge} 0
+ {down8} 0 {down8+edge} {vdd}
+ {back8} {vdd} {back8+edge} 0
+ {wrap} 0 {wrap+edge} {vdd}
+ {down0} {vdd} {down0+edge} 0)
Vpiq1 piq1 0 PWL(0 0
+ {s8} 0 {s8+edge} {vdd}
+ {down8} {vdd} {down8+edge} 0
+ {back8} 0 {back8+edge} {vdd}
+ {s16} {vdd} {s16+edge} 0
+ {down16} 0 {down16+edge} {vdd}
+ {back16} {vdd} {back16+edge} 0)
Vpiq2 piq2 0 PWL(0 0
+ {s16} 0 {s16+edge} {vdd}
+ {down16} {vdd} {down16+edge} 0
+ {back16} 0 {back16+edge} {vdd}
+ {s24} {vdd} {s24+edge} 0
+ {down24} 0 {down24+edge} {vdd}
+ {back24} {vdd} {back24+edge} 0)
Vpiq3 piq3 0 PWL(0 0
+ {s24} 0 {s24+edge} {vdd}
+ {down24} {vdd} {down24+edge} 0
+ {back24} 0 {back24+edge} {vdd}
+ {wrap} {vdd} {wrap+edge} 0
+ {down0} 0 {down0+edge} {vdd})
* The weight counts up through the even quadrants and down from the top through
* the odd ones, so it holds across a quadrant boundary.
Vpit0 pit0 0 PWL(0 0
+ {s1} 0 {s1+edge} {vdd}
+ {s9} {vdd} {s9+edge} 0
+ {s17} 0 {s17+edge} {vdd}
+ {s25} {vdd} {s25+edge} 0)
Vpit1 pit1 0 PWL(0 0
+ {s2} 0 {s2+edge} {vdd}
+ {s10} {vdd} {s10+edge} 0
+ {s18} 0 {s18+edge} {vdd}
+ {s26} {vdd} {s26+edge} 0)
Vpit2 pit2 0 PWL(0 0
+ {s3} 0 {s3+edge} {vdd}
+ {s11} {vdd} {s11+edge} 0
+ {s19} 0 {s19+edge} {vdd}
+ {s27} {vdd} {s27+edge} 0)
Vpit3 pit3 0 PWL(0 0
+ {s4} 0 {s4+edge} {vdd}
+ {s12} {vdd} {s12+edge} 0
+ {s20} 0 {s20+edge} {vdd}
+ {s28} {vdd} {s28+edge} 0)
Vpit4 pit4 0 PWL(0 0
+ {s5} 0 {s5+edge} {vdd}
+ {s13} {vdd} {s13+edge} 0
+ {s21} 0 {s21+edge} {vdd}
+ {s29} {vdd} {s29+edge} 0)
Vpit5 pit5 0 PWL(0 0
+ {s6} 0 {s6+edge} {vdd}
+ {s14} {vdd} {s14+edge} 0
+ {s22} 0 {s22+edge} {vdd}
+ {s30} {vdd} {s30+edge} 0)
Vpit6 pit6 0 PWL(0 0
+ {s7} 0 {s7+edge} {vdd}
+ {s15} {vdd} {s15+edge} 0
+ {s23} 0 {s23+edge} {vdd}
+ {s31} {vdd} {s31+edge} 0)
* The enable rises after two periods of code 0.
Ven en 0 PWL(0 0 {start+2*per} 0 {start+2*per+edge} {vdd})

* sweep marker, high once the bias has settled
Vsweep sweep 0 PWL(0 0 {s0} 0 {s0+edge} {vdd})

* retiming data, steady
* SE low and SO high make every mux switch at every CKPI edge.
Vse se_src 0 0
Rse se_src se 50
Vso so_src 0 {vdd}
Rso so_src so 50
Cwse se 0 100f
Cwso so 0 100f
