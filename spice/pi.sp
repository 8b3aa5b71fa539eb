* Phase interpolator, 32 steps per period

.subckt pi_inv a y vddc vss wn=0.42 wp=1
XMP y a vddc vddc sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pi_inv


.subckt pi_tsinv a en enb y top bottom vddc vss wn=0.5 wp=1 l=0.15
XPA pa a top vddc sky130_fd_pr__pfet_01v8 W={wp} L={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPE y enb pa vddc sky130_fd_pr__pfet_01v8 W={wp} L={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNE y en na vss sky130_fd_pr__nfet_01v8 W={wn} L={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNA na a bottom vss sky130_fd_pr__nfet_01v8 W={wn} L={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pi_tsinv

.subckt pi ci cq cib cqb piq0 piq1 piq2 piq3 pit0 pit1 pit2 pit3 pit4 pit5 pit6 en ibias ckpi ckpib vddc vss

* bias mirrors
XBN ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 uA from bias
XBM pbias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP pbias pbias vddc vddc sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* control complements
Xinv_piq0 piq0 piq0b vddc vss pi_inv
Xinv_piq1 piq1 piq1b vddc vss pi_inv
Xinv_piq2 piq2 piq2b vddc vss pi_inv
Xinv_piq3 piq3 piq3b vddc vss pi_inv
Xinv_pit0 pit0 pit0b vddc vss pi_inv
Xinv_pit1 pit1 pit1b vddc vss pi_inv
Xinv_pit2 pit2 pit2b vddc vss pi_inv
Xinv_pit3 pit3 pit3b vddc vss pi_inv
Xinv_pit4 pit4 pit4b vddc vss pi_inv
Xinv_pit5 pit5 pit5b vddc vss pi_inv
Xinv_pit6 pit6 pit6b vddc vss pi_inv

* early and late phase select
Xearly0 ci piq0 piq0b early_select vddc vss vddc vss pi_tsinv wn=0.84 wp=1.68
Xearly1 cq piq1 piq1b early_select vddc vss vddc vss pi_tsinv wn=0.84 wp=1.68
Xearly2 cib piq2 piq2b early_select vddc vss vddc vss pi_tsinv wn=0.84 wp=1.68
Xearly3 cqb piq3 piq3b early_select vddc vss vddc vss pi_tsinv wn=0.84 wp=1.68
Xlate0 cq piq0 piq0b late_select vddc vss vddc vss pi_tsinv wn=0.84 wp=1.68
Xlate1 cib piq1 piq1b late_select vddc vss vddc vss pi_tsinv wn=0.84 wp=1.68
Xlate2 cqb piq2 piq2b late_select vddc vss vddc vss pi_tsinv wn=0.84 wp=1.68
Xlate3 ci piq3 piq3b late_select vddc vss vddc vss pi_tsinv wn=0.84 wp=1.68

* slope control
* A weak plain inverter beside each starved one pulls the node to the rail, so its
* level never drifts with the P to N current ratio as a pure current ramp would.
XSearlyP early_top pbias vddc vddc sky130_fd_pr__pfet_01v8 W=12.5 L=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ set for equal rise and fall delay, so ckpi duty is near 50%
XSearlyPI early early_select early_top vddc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSearlyNI early early_select early_bottom vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSearlyN early_bottom ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 100 uA, edges near 250 ps into the eight unit gates
XKearlyP early early_select vddc vddc sky130_fd_pr__pfet_01v8 W=1.1 L=0.6 ad=0.319 as=0.319 pd=2.78 ps=2.78
XKearlyN early early_select vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about a fifth of the starved current
XSlateP late_top pbias vddc vddc sky130_fd_pr__pfet_01v8 W=12.5 L=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XSlatePI late late_select late_top vddc sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSlateNI late late_select late_bottom vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSlateN late_bottom ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKlateP late late_select vddc vddc sky130_fd_pr__pfet_01v8 W=1.1 L=0.6 ad=0.319 as=0.319 pd=2.78 ps=2.78
XKlateN late late_select vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* weighted mixing
* Unit j takes the late phase while pit[j] is high. Unit 7 always takes the early
* phase, and its late twin is held off so both phases see eight gates.
Xmix_early0 early pit0b pit0 mix vddc vss vddc vss pi_tsinv wn=0.5 wp=1.25 l=0.15
Xmix_late0 late pit0 pit0b mix vddc vss vddc vss pi_tsinv wn=0.5 wp=1.25 l=0.15
Xmix_early1 early pit1b pit1 mix vddc vss vddc vss pi_tsinv wn=0.5 wp=1.25 l=0.15
Xmix_late1 late pit1 pit1b mix vddc vss vddc vss pi_tsinv wn=0.5 wp=1.25 l=0.15
Xmix_early2 early pit2b pit2 mix vddc vss vddc vss pi_tsinv wn=0.5 wp=1.25 l=0.15
Xmix_late2 late pit2 pit2b mix vddc vss vddc vss pi_tsinv wn=0.5 wp=1.25 l=0.15
Xmix_early3 early pit3b pit3 mix vddc vss vddc vss pi_tsinv wn=0.5 wp=1.25 l=0.15
Xmix_late3 late pit3 pit3b mix vddc vss vddc vss pi_tsinv wn=0.5 wp=1.25 l=0.15
Xmix_early4 early pit4b pit4 mix vddc vss vddc vss pi_tsinv wn=0.5 wp=1.25 l=0.15
Xmix_late4 late pit4 pit4b mix vddc vss vddc vss pi_tsinv wn=0.5 wp=1.25 l=0.15
Xmix_early5 early pit5b pit5 mix vddc vss vddc vss pi_tsinv wn=0.5 wp=1.25 l=0.15
Xmix_late5 late pit5 pit5b mix vddc vss vddc vss pi_tsinv wn=0.5 wp=1.25 l=0.15
Xmix_early6 early pit6b pit6 mix vddc vss vddc vss pi_tsinv wn=0.5 wp=1.25 l=0.15
Xmix_late6 late pit6 pit6b mix vddc vss vddc vss pi_tsinv wn=0.5 wp=1.25 l=0.15
Xmix_early7 early vddc vss mix vddc vss vddc vss pi_tsinv wn=0.5 wp=1.25 l=0.15
Xmix_late7 late vss vddc mix vddc vss vddc vss pi_tsinv wn=0.5 wp=1.25 l=0.15

* output buffer and enable
Xsharp mix mixb vddc vss pi_inv wn=1 wp=2.5
XGP1 gated mixb vddc vddc sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XGP2 gated en vddc vddc sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XGN1 gated mixb gate_mid vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGN2 gate_mid en vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The pass gate stands in for the extra inverter of the ckpib branch, so both outputs
* switch together, and the weak cross-coupled pair pulls them into line.
XTN tg vddc gated vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP tg vss gated vddc sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdrvp tg ckpi vddc vss pi_inv wn=4 wp=10 $ 80 fF load
Xpre gated pre vddc vss pi_inv wn=1.5 wp=3.75
Xdrvn pre ckpib vddc vss pi_inv wn=4 wp=10
Xkeep1 ckpi ckpib vddc vss pi_inv wn=0.42 wp=1
Xkeep2 ckpib ckpi vddc vss pi_inv wn=0.42 wp=1
.ends pi
