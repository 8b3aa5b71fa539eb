* 10:2 serialiser, even bits on se and odd bits on so, d0 first
.subckt ser10_inv a y vddc vss wn=1 wp=2
XMP y a vddc vddc sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ser10_inv

* Static master-slave flop, q follows d at the rising edge of ckp (ckb is its complement)
.subckt ser10_dff d q ckp ckb vddc vss wm=0.6 ws=0.8 wq=1

* master, open while ckp low
XTMN d ckb a vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTMP d ckp a vddc sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmaster a b vddc vss ser10_inv wn={wm} wp={2*wm}
XKMP1 kp b vddc vddc sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKMP2 a ckb kp vddc sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKMN2 a ckp kn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKMN1 kn b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* slave, open while ckp high
XSMN b ckp s vss sky130_fd_pr__nfet_01v8 W={ws} L=0.15 ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XSMP b ckb s vddc sky130_fd_pr__pfet_01v8 W={ws} L=0.15 ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
Xslave s q vddc vss ser10_inv wn={wq} wp={2*wq}
XLMP1 lp q vddc vddc sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLMP2 s ckp lp vddc sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLMN2 s ckb ln vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLMN1 ln q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ser10_dff

.subckt ser10_tg a y on onb vddc vss w=0.5
XMN a on y vss sky130_fd_pr__nfet_01v8 W={w} L=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
XMP a onb y vddc sky130_fd_pr__pfet_01v8 W={w} L=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends ser10_tg

.subckt ser10 ck ld d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 se so vddc vss

* clock phases
Xck0 ck ckb vddc vss ser10_inv wn=4 wp=8 $ 40 fF of flop clock gates
Xck1 ckb ckp vddc vss ser10_inv wn=5 wp=10

* load select buffer
Xld0 ld ldb vddc vss ser10_inv wn=3 wp=6 $ ten TG gate pairs plus the next stage
Xld1 ldb ldp vddc vss ser10_inv wn=3 wp=6

* even chain
Xload_e0 d0 ex0 ldp ldb vddc vss ser10_tg w=1 $ drives the larger master of the output flop
Xshift_e0 eq1 ex0 ldb ldp vddc vss ser10_tg w=1
Xflop_e0 ex0 eq0 ckp ckb vddc vss ser10_dff wm=1 ws=1.5 wq=2 $ output flop, drives the se stages
Xload_e1 d2 ex1 ldp ldb vddc vss ser10_tg
Xshift_e1 eq2 ex1 ldb ldp vddc vss ser10_tg
Xflop_e1 ex1 eq1 ckp ckb vddc vss ser10_dff
Xload_e2 d4 ex2 ldp ldb vddc vss ser10_tg
Xshift_e2 eq3 ex2 ldb ldp vddc vss ser10_tg
Xflop_e2 ex2 eq2 ckp ckb vddc vss ser10_dff
Xload_e3 d6 ex3 ldp ldb vddc vss ser10_tg
Xshift_e3 eq4 ex3 ldb ldp vddc vss ser10_tg
Xflop_e3 ex3 eq3 ckp ckb vddc vss ser10_dff
Xload_e4 d8 ex4 ldp ldb vddc vss ser10_tg
Xshift_e4 vss ex4 ldb ldp vddc vss ser10_tg
Xflop_e4 ex4 eq4 ckp ckb vddc vss ser10_dff

* odd chain
Xload_o0 d1 ox0 ldp ldb vddc vss ser10_tg w=1
Xshift_o0 oq1 ox0 ldb ldp vddc vss ser10_tg w=1
Xflop_o0 ox0 oq0 ckp ckb vddc vss ser10_dff wm=1 ws=1.5 wq=2
Xload_o1 d3 ox1 ldp ldb vddc vss ser10_tg
Xshift_o1 oq2 ox1 ldb ldp vddc vss ser10_tg
Xflop_o1 ox1 oq1 ckp ckb vddc vss ser10_dff
Xload_o2 d5 ox2 ldp ldb vddc vss ser10_tg
Xshift_o2 oq3 ox2 ldb ldp vddc vss ser10_tg
Xflop_o2 ox2 oq2 ckp ckb vddc vss ser10_dff
Xload_o3 d7 ox3 ldp ldb vddc vss ser10_tg
Xshift_o3 oq4 ox3 ldb ldp vddc vss ser10_tg
Xflop_o3 ox3 oq3 ckp ckb vddc vss ser10_dff
Xload_o4 d9 ox4 ldp ldb vddc vss ser10_tg
Xshift_o4 vss ox4 ldb ldp vddc vss ser10_tg
Xflop_o4 ox4 oq4 ckp ckb vddc vss ser10_dff

* output drivers
Xdrive_se0 eq0 se_pre vddc vss ser10_inv wn=5 wp=10
Xdrive_se1 se_pre se vddc vss ser10_inv wn=12 wp=24 $ 150 fF of retime inputs and wire
Xdrive_so0 oq0 so_pre vddc vss ser10_inv wn=5 wp=10
Xdrive_so1 so_pre so vddc vss ser10_inv wn=12 wp=24
.ends ser10
