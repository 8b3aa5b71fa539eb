* Half-rate retiming of SE and SO on CKPI
.subckt retime_inv a y vddc vss wn=1 wp=2
XMP y a vddc vddc sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends retime_inv

* Static latch, transparent while g is high. m follows d, x is its complement.
.subckt retime_latch d m x g gb vddc vss

* input gate
XTN d g m vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTP d gb m vddc sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* forward inverter
XFP x m vddc vddc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x drives the next latch and an output inverter
XFN x m vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clocked keeper
XKP1 k1 x vddc vddc sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the input gate overwrites m quickly
XKP2 m g k1 vddc sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN2 m gb k2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN1 k2 x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends retime_latch

.subckt retime se so ck ckb my myb mx mxb py pyb px pxb vddc vss

* local clocks
* Each pin drives one inverter, so ckp and ckn see the same delay and the
* flops clock about one gate after the muxes switch, which keeps my and mx
* from changing under a mux that has not yet let go of them.
Xckn ck ckn vddc vss retime_inv wn=3 wp=6
Xckp ckb ckp vddc vss retime_inv wn=3 wp=6

* even flop e1
Xe1m se e1mm e1mx ckn ckp vddc vss retime_latch
Xe1s e1mx e1m e1x ckp ckn vddc vss retime_latch

* odd flop o1
Xo1m so o1mm o1mx ckn ckp vddc vss retime_latch
Xo1s o1mx o1m o1x ckp ckn vddc vss retime_latch

* latch inputs
* The latches take the complement of each bit, so mx and px come out one
* inverter after the pass gate opens at the falling edge.
Xo1n o1x o1n vddc vss retime_inv
Xe1n e1x e1n vddc vss retime_inv

* odd latch mx, open while ck low
Xmxl o1n mxm mxx ckn ckp vddc vss retime_latch

* post flop py
Xpym mxx pymm pymx ckn ckp vddc vss retime_latch
Xpys pymx pym pyx ckp ckn vddc vss retime_latch

* post latch px, open while ck low
Xpxl e1n pxm pxx ckn ckp vddc vss retime_latch

* output drivers
* Each output charges the inner node of a mux through its pass gate, so it is
* sized to keep the output from sagging when that gate opens.
Xmy e1m my vddc vss retime_inv wn=2 wp=4
Xmyb e1x myb vddc vss retime_inv wn=2 wp=4
Xmx mxm mx vddc vss retime_inv wn=2 wp=4
Xmxb mxx mxb vddc vss retime_inv wn=2 wp=4
Xpy pym py vddc vss retime_inv wn=2 wp=4
Xpyb pyx pyb vddc vss retime_inv wn=2 wp=4
Xpx pxm px vddc vss retime_inv wn=2 wp=4
Xpxb pxx pxb vddc vss retime_inv wn=2 wp=4
.ends retime
