* Electrode pad with ESD diodes
.subckt pad p vdda vss

* ESD clamps
* rs_int=0 drops the kit's sub-nanoohm series resistance, as the kit's own ESD
* diode wrappers do. With it, a transient against the channel's T line stalls at ff.
Xdn vss p sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=26 rs_int=0
Xdp p vdda sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=26 rs_int=0

* pad metal
Xmetal p vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8.2 $ stands in for the pad plate, 200 fF in all with the diodes at mid-rail
.ends pad
