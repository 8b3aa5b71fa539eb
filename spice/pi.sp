* Phase interpolator, 32 steps per period

.subckt pi_inv a y vddc vss wn=0.42 wp=1 l=0.15
XMP y a vddc vddc sky130_fd_pr__pfet_01v8 W={wp} L={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pi_inv

.subckt pi_tsinv a en enb y top bottom vddc vss wn=0.5 wp=1 l=0.15
XPA pa a top vddc sky130_fd_pr__pfet_01v8 W={wp} L={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPE y enb pa vddc sky130_fd_pr__pfet_01v8 W={wp} L={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNE y en na vss sky130_fd_pr__nfet_01v8 W={wn} L={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNA na a bottom vss sky130_fd_pr__nfet_01v8 W={wn} L={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pi_tsinv

.subckt pi_nand3 a b c y vddc vss wn=1.5 wp=1
XPA y a vddc vddc sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB y b vddc vddc sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC y c vddc vddc sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA y a n1 vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB n1 b n2 vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC n2 c vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pi_nand3

* One mixer: quadrant select, slope control, eight weighted units and the
* sharpening inverter. Only the rising edge of out is used.
.subckt pi_core p0 p1 p2 p3 piq0 piq1 piq2 piq3 piq0b piq1b piq2b piq3b
+ pit0 pit1 pit2 pit3 pit4 pit5 pit6 pit0b pit1b pit2b pit3b pit4b pit5b pit6b
+ pbias nbias out vddc vss

* early and late phase select
* Each phase drives one clocked stack (12/6, the clock load of the two 6/3 stacks
* it replaces), whose inner nodes are shared by the two selects that take that
* phase, early k and late k - 1. Only one of them is enabled at a time, and at a
* quadrant change both sides of the step pass the same clocked devices, so their
* mismatch no longer steps the phase there. The enable devices load no clock and
* are wide (12/6), so their own mismatch moves a quadrant by little.
XCK0P ck0_pa p0 vddc vddc sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCK0N ck0_na p0 vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCK1P ck1_pa p1 vddc vddc sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCK1N ck1_na p1 vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCK2P ck2_pa p2 vddc vddc sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCK2N ck2_na p2 vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCK3P ck3_pa p3 vddc vddc sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCK3N ck3_na p3 vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xearly0P early_select piq0b ck0_pa vddc sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xearly0N early_select piq0 ck0_na vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xearly1P early_select piq1b ck1_pa vddc sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xearly1N early_select piq1 ck1_na vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xearly2P early_select piq2b ck2_pa vddc sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xearly2N early_select piq2 ck2_na vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xearly3P early_select piq3b ck3_pa vddc sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xearly3N early_select piq3 ck3_na vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlate0P late_select piq0b ck1_pa vddc sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xlate0N late_select piq0 ck1_na vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlate1P late_select piq1b ck2_pa vddc sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xlate1N late_select piq1 ck2_na vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlate2P late_select piq2b ck3_pa vddc sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xlate2N late_select piq2 ck3_na vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlate3P late_select piq3b ck0_pa vddc sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xlate3N late_select piq3 ck0_na vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* slope control
* The plain inverter beside each starved one carries most of the rising current,
* so the ramp speeds up and slows down with the process as the mixing units do.
XSearlyP early_top pbias vddc vddc sky130_fd_pr__pfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 uA of the rising ramp, the part that holds in the cold
XSearlyPI early early_select early_top vddc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSearlyNI early early_select early_bottom vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSearlyN early_bottom nbias vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ fast fall, so the mix node is reset before the next edge
XKearlyP early early_select vddc vddc sky130_fd_pr__pfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ short, to keep the select's load small
XKearlyN early early_select vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSlateP late_top pbias vddc vddc sky130_fd_pr__pfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSlatePI late late_select late_top vddc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSlateNI late late_select late_bottom vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSlateN late_bottom nbias vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKlateP late late_select vddc vddc sky130_fd_pr__pfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XKlateN late late_select vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* weighted mixing
* Unit j takes the late phase while pit[j] is high. Unit 7 always takes the early
* phase, and its late twin is held off so both phases see eight gates.
* Early and late units fight while only one phase has risen, which shrinks the
* first and last steps of a quadrant, so the units are graded: the outer ones
* are widest. Unit j sets the step from code j to j + 1, unit 7 the step into
* the next quadrant. L = 0.25 for matching.
Xmix_early0 early pit0b pit0 mix vddc vss vddc vss pi_tsinv wn=1.27 wp=3.17 l=0.25
Xmix_late0 late pit0 pit0b mix vddc vss vddc vss pi_tsinv wn=1.27 wp=3.17 l=0.25
Xmix_early1 early pit1b pit1 mix vddc vss vddc vss pi_tsinv wn=1.0 wp=2.5 l=0.25
Xmix_late1 late pit1 pit1b mix vddc vss vddc vss pi_tsinv wn=1.0 wp=2.5 l=0.25
Xmix_early2 early pit2b pit2 mix vddc vss vddc vss pi_tsinv wn=0.74 wp=1.85 l=0.25
Xmix_late2 late pit2 pit2b mix vddc vss vddc vss pi_tsinv wn=0.74 wp=1.85 l=0.25
Xmix_early3 early pit3b pit3 mix vddc vss vddc vss pi_tsinv wn=0.61 wp=1.53 l=0.25
Xmix_late3 late pit3 pit3b mix vddc vss vddc vss pi_tsinv wn=0.61 wp=1.53 l=0.25
Xmix_early4 early pit4b pit4 mix vddc vss vddc vss pi_tsinv wn=0.56 wp=1.41 l=0.25
Xmix_late4 late pit4 pit4b mix vddc vss vddc vss pi_tsinv wn=0.56 wp=1.41 l=0.25
Xmix_early5 early pit5b pit5 mix vddc vss vddc vss pi_tsinv wn=0.59 wp=1.47 l=0.25
Xmix_late5 late pit5 pit5b mix vddc vss vddc vss pi_tsinv wn=0.59 wp=1.47 l=0.25
Xmix_early6 early pit6b pit6 mix vddc vss vddc vss pi_tsinv wn=0.71 wp=1.78 l=0.25
Xmix_late6 late pit6 pit6b mix vddc vss vddc vss pi_tsinv wn=0.71 wp=1.78 l=0.25
Xmix_early7 early vddc vss mix vddc vss vddc vss pi_tsinv wn=1.23 wp=3.07 l=0.25
Xmix_late7 late vss vddc mix vddc vss vddc vss pi_tsinv wn=1.23 wp=3.07 l=0.25

* sharpening
Xsharp mix out vddc vss pi_inv wn=2 wp=5 $ squares the slow mix ramp at ss
.ends pi_core

* Edge pulse: low for three inverter delays after each rising edge of a, while en is high.
* The delay chain is skewed so that it answers a rising a slowly and a falling a fast.
* The pulse keeps the width that flips the output pair, and the gate re-arms within
* the short low time of a drawn mixer's output.
.subckt pi_pulse a en set_n set vddc vss
Xdelay1 a d1 vddc vss pi_inv wn=0.6 wp=2.5
Xdelay2 d1 d2 vddc vss pi_inv wn=2 wp=1
Xdelay3 d2 d3 vddc vss pi_inv wn=0.6 wp=2.5
Xgate a d3 en set_n vddc vss pi_nand3 wn=1.5 wp=1
Xset set_n set vddc vss pi_inv wn=1 wp=2.5
.ends pi_pulse

.subckt pi ci cq cib cqb piq0 piq1 piq2 piq3 pit0 pit1 pit2 pit3 pit4 pit5 pit6 en ibias ckpi ckpib vddc vss

* bias mirrors
XBN ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 uA from bias
XBM pbias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP pbias pbias vddc vddc sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bias decoupling
* About 1 pF on pbias and 0.5 pF on ibias, so the little charge that a quadrant
* change still couples in moves the starving gates by a few mV.
XCP vddc pbias vddc vddc sky130_fd_pr__pfet_01v8 W=30 L=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
XCN vss ibias vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* control complements
* Each complement runs across both mixers on about 90 fF of drawn wire. With a
* minimum inverter the extracted mixers lost an edge after every code change at ss.
Xinv_piq0 piq0 piq0b vddc vss pi_inv wn=2 wp=5
Xinv_piq1 piq1 piq1b vddc vss pi_inv wn=2 wp=5
Xinv_piq2 piq2 piq2b vddc vss pi_inv wn=2 wp=5
Xinv_piq3 piq3 piq3b vddc vss pi_inv wn=2 wp=5
Xinv_pit0 pit0 pit0b vddc vss pi_inv wn=2 wp=5
Xinv_pit1 pit1 pit1b vddc vss pi_inv wn=2 wp=5
Xinv_pit2 pit2 pit2b vddc vss pi_inv wn=2 wp=5
Xinv_pit3 pit3 pit3b vddc vss pi_inv wn=2 wp=5
Xinv_pit4 pit4 pit4b vddc vss pi_inv wn=2 wp=5
Xinv_pit5 pit5 pit5b vddc vss pi_inv wn=2 wp=5
Xinv_pit6 pit6 pit6b vddc vss pi_inv wn=2 wp=5
Xinv_en en enb vddc vss pi_inv

* mixers
* Core B takes the phases half a period on, so its edge is core A's moved by
* exactly 400 ps at every code.
XcoreA ci cq cib cqb piq0 piq1 piq2 piq3 piq0b piq1b piq2b piq3b
+ pit0 pit1 pit2 pit3 pit4 pit5 pit6 pit0b pit1b pit2b pit3b pit4b pit5b pit6b
+ pbias ibias outa vddc vss pi_core
XcoreB cib cqb ci cq piq0 piq1 piq2 piq3 piq0b piq1b piq2b piq3b
+ pit0 pit1 pit2 pit3 pit4 pit5 pit6 pit0b pit1b pit2b pit3b pit4b pit5b pit6b
+ pbias ibias outb vddc vss pi_core

* edge pulses
XpulseA outa en seta_n seta vddc vss pi_pulse
XpulseB outb en setb_n setb vddc vss pi_pulse

* output pair
* Core A's pulse pulls hold high and holdb low, core B's the reverse, and the weak
* cross-coupled pair keeps the state between pulses.
XUA hold seta_n vddc vddc sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDA holdb seta vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XUB holdb setb_n vddc vddc sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDB hold setb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xhold hold holdb vddc vss pi_inv wn=0.42 wp=1
Xholdb holdb hold vddc vss pi_inv wn=0.42 wp=1

* idle state
* Each node carries one idle device and one held-off twin, so the loads match.
XIN hold enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ckpi low while en is low
XIP hold vddc vddc vddc sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINb holdb vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPb holdb en vddc vddc sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drivers
Xpre hold pre vddc vss pi_inv wn=1.5 wp=3.75
Xdrv pre ckpi vddc vss pi_inv wn=4 wp=10 $ 80 fF load
Xpreb holdb preb vddc vss pi_inv wn=1.5 wp=3.75
Xdrvb preb ckpib vddc vss pi_inv wn=4 wp=10
Xkeep ckpi ckpib vddc vss pi_inv wn=0.42 wp=1
Xkeepb ckpib ckpi vddc vss pi_inv wn=0.42 wp=1
.ends pi
