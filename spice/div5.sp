* Divide-by-five word clock and load strobe
.subckt div5_inv a y vddc vss wn=1 wp=2
XMP y a vddc vddc sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends div5_inv

.subckt div5_nor2 a b y vddc vss
XMPA top a vddc vddc sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB y b top vddc sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA y a vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNB y b vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends div5_nor2

.subckt div5_nor3 a b c y vddc vss
XMPA top a vddc vddc sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
XMPB mid b top vddc sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPC y c mid vddc sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNA y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB y b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC y c vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends div5_nor3

.subckt div5_nand2 a b y vddc vss
XMPA y a vddc vddc sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB y b vddc vddc sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA y a mid vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends div5_nand2

* Static master-slave flop, q follows d at the rising edge of ckp (ckb is its complement)
.subckt div5_dff d q ckp ckb vddc vss

* master, open while ckp low
XTMN d ckb a vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTMP d ckp a vddc sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmaster a b vddc vss div5_inv wn=0.6 wp=1.2
XKMP1 kp b vddc vddc sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKMP2 a ckb kp vddc sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKMN2 a ckp kn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKMN1 kn b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* slave, open while ckp high
XSMN b ckp s vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSMP b ckb s vddc sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xslave s q vddc vss div5_inv wn=1 wp=2
XLMP1 lp q vddc vddc sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLMP2 s ckp lp vddc sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLMN2 s ckb ln vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLMN1 ln q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends div5_dff

.subckt div5 ck rst ckw ld vddc vss

* clock phases
Xck0 ck ckb vddc vss div5_inv wn=1.5 wp=3
Xck1 ckb ckp vddc vss div5_inv wn=2 wp=4

* five-state counter
* The states of q0 q1 q2 run 000, 100, 110, 011, 001 and every unused state joins them within
* two edges. A synchronous reset holds 000, because the clocks run whenever rst is high.
Xn0 q1 q2 rst d0 vddc vss div5_nor3
Xf0 d0 q0 ckp ckb vddc vss div5_dff
Xi0 q0 q0n vddc vss div5_inv wn=0.5 wp=1
Xn1 q0n rst d1 vddc vss div5_nor2
Xf1 d1 q1 ckp ckb vddc vss div5_dff
Xi1 q1 q1n vddc vss div5_inv wn=0.5 wp=1
Xn2 q1n rst d2 vddc vss div5_nor2
Xf2 d2 q2 ckp ckb vddc vss div5_dff

* load strobe
* The flop holds ld inverted and is cleared in state 011, so ld is high in state 001 and
* the fourth edge after ckw rises loads the word.
Xnl q1 q2 dl vddc vss div5_nand2
Xfl dl ldn ckp ckb vddc vss div5_dff

* outputs
Xw0 q0 w1 vddc vss div5_inv wn=1 wp=2
Xw1 w1 ckw vddc vss div5_inv wn=3 wp=6
Xl0 ldn ld vddc vss div5_inv wn=3 wp=6
.ends div5
