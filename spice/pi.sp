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

.subckt pi_nor2 a b y vddc vss wn=0.42 wp=2
XPA m a vddc vddc sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB y b m vddc sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB y b vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pi_nor2

* OR of two controls and its complement. With won below wstrong both turn on
* through a weak device and off through a strong one.
.subckt pi_slowon a b y yb vddc vss won=0.5 wstrong=4
Xnor a b y_n vddc vss pi_nor2 wn={wstrong/2} wp={2*wstrong}
Xon y_n y vddc vss pi_inv wn={wstrong} wp={won}
Xonb y yb vddc vss pi_inv wn={won} wp={wstrong}
.ends pi_slowon

* One mixer: phase select onto two buses, slope control, eight weighted units and
* the sharpening inverter. Bus x carries p0 or p2 and bus y p1 or p3. Going up
* through a quadrant the weight moves from x to y, through the next from y to x,
* so a bus changes phase only where it carries no unit, and every code step moves
* exactly one unit. Only the rising edge of out is used.
.subckt pi_core p0 p1 p2 p3
+ pit0 pit1 pit2 pit3 pit4 pit5 pit6 pit0b pit1b pit2b pit3b pit4b pit5b pit6b
+ sx0 sx0b sx2 sx2b sy1 sy1b sy3 sy3b qx qxb qy qyb pbias nbias out vddc vss

* phase select
Xsel0 p0 sx0 sx0b x_select vddc vss vddc vss pi_tsinv wn=6 wp=12
Xsel2 p2 sx2 sx2b x_select vddc vss vddc vss pi_tsinv wn=6 wp=12
Xsel1 p1 sy1 sy1b y_select vddc vss vddc vss pi_tsinv wn=6 wp=12
Xsel3 p3 sy3 sy3b y_select vddc vss vddc vss pi_tsinv wn=6 wp=12

* slope control
* The plain inverter beside each starved one carries most of the rising current,
* so the ramp speeds up and slows down with the process as the mixing units do.
XSxP x_top pbias vddc vddc sky130_fd_pr__pfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 uA of the rising ramp, the part that holds in the cold
XSxPI x x_select x_top vddc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSxNI x x_select x_bottom vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSxN x_bottom nbias vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ fast fall, so the mix node is reset before the next edge
XKxP x x_select vddc vddc sky130_fd_pr__pfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ short, to keep the select's load small
XKxN x x_select vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSyP y_top pbias vddc vddc sky130_fd_pr__pfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSyPI y y_select y_top vddc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSyNI y y_select y_bottom vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSyN y_bottom nbias vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKyP y y_select vddc vddc sky130_fd_pr__pfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XKyN y y_select vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* weighted mixing
* Unit j sits on bus y while pit[j] is high. Unit 7 sits on the even quadrants'
* bus x and the odd quadrants' bus y, so it moves at each quadrant step. Early
* and late units fight while only one phase has risen, which shrinks the first
* and last steps of a quadrant, so the units are graded: the outer ones are
* widest. The step at position j of every quadrant is unit j's. L = 0.25 for
* matching.
Xmix_x0 x pit0b pit0 mix vddc vss vddc vss pi_tsinv wn=1.19 wp=2.97 l=0.25
Xmix_y0 y pit0 pit0b mix vddc vss vddc vss pi_tsinv wn=1.19 wp=2.97 l=0.25
Xmix_x1 x pit1b pit1 mix vddc vss vddc vss pi_tsinv wn=0.84 wp=2.1 l=0.25
Xmix_y1 y pit1 pit1b mix vddc vss vddc vss pi_tsinv wn=0.84 wp=2.1 l=0.25
Xmix_x2 x pit2b pit2 mix vddc vss vddc vss pi_tsinv wn=0.64 wp=1.6 l=0.25
Xmix_y2 y pit2 pit2b mix vddc vss vddc vss pi_tsinv wn=0.64 wp=1.6 l=0.25
Xmix_x3 x pit3b pit3 mix vddc vss vddc vss pi_tsinv wn=0.56 wp=1.4 l=0.25
Xmix_y3 y pit3 pit3b mix vddc vss vddc vss pi_tsinv wn=0.56 wp=1.4 l=0.25
Xmix_x4 x pit4b pit4 mix vddc vss vddc vss pi_tsinv wn=0.56 wp=1.41 l=0.25
Xmix_y4 y pit4 pit4b mix vddc vss vddc vss pi_tsinv wn=0.56 wp=1.41 l=0.25
Xmix_x5 x pit5b pit5 mix vddc vss vddc vss pi_tsinv wn=0.64 wp=1.6 l=0.25
Xmix_y5 y pit5 pit5b mix vddc vss vddc vss pi_tsinv wn=0.64 wp=1.6 l=0.25
Xmix_x6 x pit6b pit6 mix vddc vss vddc vss pi_tsinv wn=0.84 wp=2.09 l=0.25
Xmix_y6 y pit6 pit6b mix vddc vss vddc vss pi_tsinv wn=0.84 wp=2.09 l=0.25
Xmix_x7 x qx qxb mix vddc vss vddc vss pi_tsinv wn=1.31 wp=3.28 l=0.25
Xmix_y7 y qy qyb mix vddc vss vddc vss pi_tsinv wn=1.31 wp=3.28 l=0.25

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
Xinv_pit0 pit0 pit0b vddc vss pi_inv wn=2 wp=5
Xinv_pit1 pit1 pit1b vddc vss pi_inv wn=2 wp=5
Xinv_pit2 pit2 pit2b vddc vss pi_inv wn=2 wp=5
Xinv_pit3 pit3 pit3b vddc vss pi_inv wn=2 wp=5
Xinv_pit4 pit4 pit4b vddc vss pi_inv wn=2 wp=5
Xinv_pit5 pit5 pit5b vddc vss pi_inv wn=2 wp=5
Xinv_pit6 pit6 pit6b vddc vss pi_inv wn=2 wp=5
Xinv_en en enb vddc vss pi_inv

* bus selects
* At a quadrant step unit 7 leaves a bus before that bus changes phase and joins
* it once its ramp follows the new phase, so it never rides a wrong edge.
Xsx0 piq0 piq3 sx0 sx0b vddc vss pi_slowon won=8 wstrong=8
Xsx2 piq1 piq2 sx2 sx2b vddc vss pi_slowon won=8 wstrong=8
Xsy1 piq0 piq1 sy1 sy1b vddc vss pi_slowon won=8 wstrong=8
Xsy3 piq2 piq3 sy3 sy3b vddc vss pi_slowon won=8 wstrong=8
Xqx piq0 piq2 qx qxb vddc vss pi_slowon won=0.5 wstrong=4 $ joins about 300 ps after a code step at ss
Xqy piq1 piq3 qy qyb vddc vss pi_slowon won=0.5 wstrong=4

* mixers
* Core B takes the phases half a period on, so its edge is core A's moved by
* exactly 400 ps at every code.
XcoreA ci cq cib cqb
+ pit0 pit1 pit2 pit3 pit4 pit5 pit6 pit0b pit1b pit2b pit3b pit4b pit5b pit6b
+ sx0 sx0b sx2 sx2b sy1 sy1b sy3 sy3b qx qxb qy qyb pbias ibias outa vddc vss pi_core
XcoreB cib cqb ci cq
+ pit0 pit1 pit2 pit3 pit4 pit5 pit6 pit0b pit1b pit2b pit3b pit4b pit5b pit6b
+ sx0 sx0b sx2 sx2b sy1 sy1b sy3 sy3b qx qxb qy qyb pbias ibias outb vddc vss pi_core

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
