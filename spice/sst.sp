* Segmented SST driver, 16 slices per side
.subckt sst_inv a y vdd vss wn=1 wp=2 slices=1
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} m={slices} mult={slices}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} m={slices} mult={slices}
.ends sst_inv

.subckt sst_nor2 a b y vdd vss slices=1
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={slices} mult={slices}
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={slices} mult={slices}
Xpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m={slices} mult={slices}
Xpb y b x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m={slices} mult={slices}
.ends sst_nor2

* y = not (a and sa or b and sb), data next to the output on the nfet side
* The pull-up (one pfet, then two in parallel) is sized to the two-high nfet
* stack, so y rises and falls alike at tt.
.subckt sst_aoi a sa b sb y vdd vss slices=1
Xna y a xa vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98 m={slices} mult={slices}
Xnsa xa sa vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98 m={slices} mult={slices}
Xnb y b xb vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98 m={slices} mult={slices}
Xnsb xb sb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98 m={slices} mult={slices}
Xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 m={slices} mult={slices}
Xpsa mid sa vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 m={slices} mult={slices}
Xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 m={slices} mult={slices}
Xpsb y sb mid vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 m={slices} mult={slices}
.ends sst_aoi

* one slice, out follows d with sa high, p with sb high, and is parked low with both low
* ngspice drops an instance m= below the first subcircuit level, so the multiplier
* is passed down as the slices parameter and set on every device instead. The
* kit scales a device's mismatch by its mult alone, so each device takes mult
* too, and the ten main slices draw the mismatch of ten devices in parallel,
* not that of a single one.
.subckt sst_slice d sa p sb out vddc vdda vss slices=1
* Each pad's edge passes two nfet-driven and two pfet-driven stages in either
* direction. Their order differs, so the pads' skew tracks the corners only
* while the select gate and the second buffer together take as long as the
* first buffer and the output. Hence the small first buffer and the large second.
Xsel d sa p sb n1 vddc vss sst_aoi slices={slices} $ small, sixteen of these load each data input
Xbuf1 n1 n2 vddc vss sst_inv wn=0.7 wp=1.6 slices={slices} $ slow on purpose, see above
Xbuf2 n2 n3 vddc vss sst_inv wn=4 wp=11 slices={slices} $ fast into the output gates, pfet for equal edges
Xout n3 n4 vdda vss sst_inv wn=7 wp=24 slices={slices} $ about 120 ohm on at tt, so the poly sets most of the 800 ohm
Xr n4 out vss sky130_fd_pr__res_high_po w=1.41 l=1.75 m={slices} mult={slices} $ about 680 ohm with its head, wide for matching
.ends sst_slice

.subckt sst main mainb post postb s0 s1 s2 s3 s4 s5 en padp padn vddc vdda vss

* slice selects
Xenb en enb vddc vss sst_inv
Xenf enb self vddc vss sst_inv
Xsb0 s0 sb0 vddc vss sst_inv
Xsb1 s1 sb1 vddc vss sst_inv
Xsb2 s2 sb2 vddc vss sst_inv
Xsb3 s3 sb3 vddc vss sst_inv
Xsb4 s4 sb4 vddc vss sst_inv
Xsb5 s5 sb5 vddc vss sst_inv
Xsm0 s0 enb sm0 vddc vss sst_nor2
Xsm1 s1 enb sm1 vddc vss sst_nor2
Xsm2 s2 enb sm2 vddc vss sst_nor2
Xsm3 s3 enb sm3 vddc vss sst_nor2
Xsm4 s4 enb sm4 vddc vss sst_nor2
Xsm5 s5 enb sm5 vddc vss sst_nor2
Xsp0 sb0 enb sp0 vddc vss sst_nor2
Xsp1 sb1 enb sp1 vddc vss sst_nor2
Xsp2 sb2 enb sp2 vddc vss sst_nor2
Xsp3 sb3 enb sp3 vddc vss sst_nor2
Xsp4 sb4 enb sp4 vddc vss sst_nor2
Xsp5 sb5 enb sp5 vddc vss sst_nor2

* padp slices
Xp0 main sm0 postb sp0 padp vddc vdda vss sst_slice
Xp1 main sm1 postb sp1 padp vddc vdda vss sst_slice
Xp2 main sm2 postb sp2 padp vddc vdda vss sst_slice
Xp3 main sm3 postb sp3 padp vddc vdda vss sst_slice
Xp4 main sm4 postb sp4 padp vddc vdda vss sst_slice
Xp5 main sm5 postb sp5 padp vddc vdda vss sst_slice
Xpm main self vss vss padp vddc vdda vss sst_slice slices=10

* padn slices
Xn0 mainb sm0 post sp0 padn vddc vdda vss sst_slice
Xn1 mainb sm1 post sp1 padn vddc vdda vss sst_slice
Xn2 mainb sm2 post sp2 padn vddc vdda vss sst_slice
Xn3 mainb sm3 post sp3 padn vddc vdda vss sst_slice
Xn4 mainb sm4 post sp4 padn vddc vdda vss sst_slice
Xn5 mainb sm5 post sp5 padn vddc vdda vss sst_slice
Xnm mainb self vss vss padn vddc vdda vss sst_slice slices=10
.ends sst
