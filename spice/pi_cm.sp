* Current-mode phase interpolator, 32 steps per period

.subckt picm_inv a y vddc vss wn=0.42 wp=1
XMP y a vddc vddc sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends picm_inv

.subckt picm_nor2 a b y vddc vss wn=0.42 wp=1
XPA m a vddc vddc sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB y b m vddc sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB y b vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends picm_nor2

* One unit current, steered into the tail of one of the four pairs. Each switch
* is on while both inputs of its NOR are low, and exactly one is at any code.
.subckt picm_unit a0 b0 a1 b1 a2 b2 a3 b3 tail0 tail1 tail2 tail3 ibias vddc vss w=4
XS ud ibias vss vss sky130_fd_pr__nfet_01v8 W={w} L=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} $ L = 1 for matching; 6.25 uA per um from the 50 uA diode
Xg0 a0 b0 g0 vddc vss picm_nor2
Xg1 a1 b1 g1 vddc vss picm_nor2
Xg2 a2 b2 g2 vddc vss picm_nor2
Xg3 a3 b3 g3 vddc vss picm_nor2
XW0 tail0 g0 ud vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW1 tail1 g1 ud vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW2 tail2 g2 ud vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW3 tail3 g3 ud vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends picm_unit

* Pair whose tail current goes to outn while p is high and to outp while pb is high
.subckt picm_pair p pb tail outp outn vss
XA outn p tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short for a fast switch, wide enough for a whole 300 uA tail
XB outp pb tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends picm_pair

.subckt pi_cm ci cq cib cqb piq0 piq1 piq2 piq3 pit0 pit1 pit2 pit3 pit4 pit5 pit6 en ibias ckpi ckpib vddc vss

* bias
XBN ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 uA from bias
XCN vss ibias vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 0.5 pF, so a code step does not kick the units

* code decode
Xinv_pit0 pit0 pitb0 vddc vss picm_inv
Xinv_pit1 pit1 pitb1 vddc vss picm_inv
Xinv_pit2 pit2 pitb2 vddc vss picm_inv
Xinv_pit3 pit3 pitb3 vddc vss picm_inv
Xinv_pit4 pit4 pitb4 vddc vss picm_inv
Xinv_pit5 pit5 pitb5 vddc vss picm_inv
Xinv_pit6 pit6 pitb6 vddc vss picm_inv
Xinv_piq0 piq0 piqb0 vddc vss picm_inv
Xinv_piq1 piq1 piqb1 vddc vss picm_inv
Xinv_piq2 piq2 piqb2 vddc vss picm_inv
Xinv_piq3 piq3 piqb3 vddc vss picm_inv
Xinv_en en enb vddc vss picm_inv

* bus selects, low while the bus carries that phase
* Bus x carries I in quadrants 0 and 3 and IB in 1 and 2, bus y Q in 0 and 1
* and QB in 2 and 3.
Xsx0 piq0 piq3 sx0b vddc vss picm_nor2
Xsx2 piq1 piq2 sx2b vddc vss picm_nor2
Xsy1 piq0 piq1 sy1b vddc vss picm_nor2
Xsy3 piq2 piq3 sy3b vddc vss picm_nor2

* unit currents, 300 uA in all
* Unit j sits on bus y while pit[j] is high and on bus x while it is low, and
* unit 7 on the phase of the quadrant, so every code step moves one unit. The
* widths follow the cell's own phase curve at tt, taken a fifth of the way
* towards its curve at ss, so that the span errors at ss and ff come out alike.
Xu0 pit0 sx0b pitb0 sy1b pit0 sx2b pitb0 sy3b tail0 tail1 tail2 tail3 ibias vddc vss picm_unit w=5.73
Xu1 pit1 sx0b pitb1 sy1b pit1 sx2b pitb1 sy3b tail0 tail1 tail2 tail3 ibias vddc vss picm_unit w=4.92
Xu2 pit2 sx0b pitb2 sy1b pit2 sx2b pitb2 sy3b tail0 tail1 tail2 tail3 ibias vddc vss picm_unit w=4.86
Xu3 pit3 sx0b pitb3 sy1b pit3 sx2b pitb3 sy3b tail0 tail1 tail2 tail3 ibias vddc vss picm_unit w=5.15
Xu4 pit4 sx0b pitb4 sy1b pit4 sx2b pitb4 sy3b tail0 tail1 tail2 tail3 ibias vddc vss picm_unit w=5.81
Xu5 pit5 sx0b pitb5 sy1b pit5 sx2b pitb5 sy3b tail0 tail1 tail2 tail3 ibias vddc vss picm_unit w=6.45
Xu6 pit6 sx0b pitb6 sy1b pit6 sx2b pitb6 sy3b tail0 tail1 tail2 tail3 ibias vddc vss picm_unit w=7.09
Xu7 piqb0 vss piqb1 vss piqb2 vss piqb3 vss tail0 tail1 tail2 tail3 ibias vddc vss picm_unit w=8.01

* mixing pairs
* Every phase drives one gate of two pairs, so the clock input sees the same
* load at every code, and the gate-drain charge of each edge cancels on both
* summing nodes.
Xpair0 ci cib tail0 sump sumn vss picm_pair
Xpair1 cq cqb tail1 sump sumn vss picm_pair
Xpair2 cib ci tail2 sump sumn vss picm_pair
Xpair3 cqb cq tail3 sump sumn vss picm_pair

* summing loads
* The capacitors are nfet gates, not MIM. Their oxide thickens at ss while the
* poly sheet rises, so tau spreads over the corners less than with a MIM
* capacitor, which moves with the resistor.
XRp vddc sump vss sky130_fd_pr__res_high_po w=5.73 l=49.6 $ 2.8 kOhm, wide and long so the pair matches within 0.3 %
XRn vddc sumn vss sky130_fd_pr__res_high_po w=5.73 l=49.6
XCAPp vss sump vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 27 fF; with the preamplifier's gates and the drawn wiring's 18 fF, tau near 270 ps
XCAPn vss sumn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamplifier
* A linear stage ahead of the converter raises the crossing slope about four
* times, so the converter switches in the same few tens of ps at every code and
* its delay no longer follows the summing nodes' slope.
XA1 an sump pt vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6 um2, offset about 1.9 mV sigma
XA2 ap sumn pt vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XAT pt ibias vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 400 uA, so the loads can halve against the drawn wiring on ap and an
XRAp vddc ap vss sky130_fd_pr__res_high_po w=1.41 l=8.75 $ 2 kOhm, 0.4 V drop
XRAn vddc an vss sky130_fd_pr__res_high_po w=1.41 l=8.75

* converter
* The input pair's current is mirrored once to pull an output up and twice to
* pull the other output down, so the net current into ampp at a falling
* crossing is exactly that at a rising crossing reversed, and both outputs
* swing rail to rail.
XC1 x1 ap ct vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4.3 mV sigma, a quarter of it at the input
XC2 x2 an ct vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCT ct ibias vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 400 uA, so the mirrors and outputs keep pace with the drawn wiring
XD1 x1 x1 vddc vddc sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short, so the mirror poles sit near 25 ps
XD2 x2 x2 vddc vddc sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUP ampp x1 vddc vddc sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUN ampn x2 vddc vddc sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XFP fp x2 vddc vddc sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XFN fn x1 vddc vddc sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFP fp fp vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN fn fn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP ampp fp vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN ampn fn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* idle state, ckpi low
* Each output carries one idle device and one held-off twin, so the loads match.
XIN ampp enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP ampp vddc vddc vddc sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINb ampn vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIPb ampn en vddc vddc sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stages
* The two halves are tied at each stage by inverters of about half their
* width, which take the halves' edges to their average, so a threshold away
* from half supply moves both edges of a half alike.
Xap1 ampp a1 vddc vss picm_inv wn=0.84 wp=2
Xan1 ampn b1 vddc vss picm_inv wn=0.84 wp=2
Xtie1 a1 b1 vddc vss picm_inv wn=0.42 wp=1
Xtie1b b1 a1 vddc vss picm_inv wn=0.42 wp=1
Xap2 a1 a2 vddc vss picm_inv wn=2 wp=5
Xan2 b1 b2 vddc vss picm_inv wn=2 wp=5
Xtie2 a2 b2 vddc vss picm_inv wn=1 wp=2.5
Xtie2b b2 a2 vddc vss picm_inv wn=1 wp=2.5

* drivers
* CKPI also clocks the two bang-bang flops, so its driver is larger than
* CKPIB's. The cross-coupled pair holds the two outputs' crossing near half
* supply.
Xdrv b2 ckpi vddc vss picm_inv wn=6.5 wp=18.4
Xdrvb a2 ckpib vddc vss picm_inv wn=4 wp=11.6
Xkeep ckpi ckpib vddc vss picm_inv wn=1.5 wp=4.2
Xkeepb ckpib ckpi vddc vss picm_inv wn=1.5 wp=4.2
.ends pi_cm
