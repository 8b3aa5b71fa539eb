* Full-rate 2:1 mux on CKPI, y = s ? a : b
.subckt mux2 a b s sb y vddc vss

* select gates
XTAN a s z vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTAP a sb z vddc sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XTBN b sb z vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTBP b s z vddc sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* restoring buffer
* The two stages are ratioed against each other, not each to its own
* threshold: a strong first pull-down makes up for the slow pass of a high
* through the gates, which keeps rise and fall delays within a few ps.
XB1P zb z vddc vddc sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB1N zb z vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB2P y zb vddc vddc sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 75 fF of SST input and wire with 45 ps edges
XB2N y zb vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends mux2
