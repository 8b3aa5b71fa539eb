* Three-segment lane: clock input, divider, serialiser, bias and three segments
.subckt lane cki ckq ckib ckqb iref rst_div
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ckw
+ piq0_1 piq1_1 piq2_1 piq3_1 pit0_1 pit1_1 pit2_1 pit3_1 pit4_1 pit5_1 pit6_1 post0_1 post1_1 post2_1 post3_1 post4_1 post5_1 en_1
+ piq0_2 piq1_2 piq2_2 piq3_2 pit0_2 pit1_2 pit2_2 pit3_2 pit4_2 pit5_2 pit6_2 post0_2 post1_2 post2_2 post3_2 post4_2 post5_2 en_2
+ piq0_3 piq1_3 piq2_3 piq3_3 pit0_3 pit1_3 pit2_3 pit3_3 pit4_3 pit5_3 pit6_3 post0_3 post1_3 post2_3 post3_3 post4_3 post5_3 en_3
+ bb_1 bb_2 bb_3 padp_1 padn_1 padp_2 padn_2 padp_3 padn_3
+ vddc_ckin vddc_serialiser vddc_interpolators vddc_retime vddc_predrivers vdda vss

* Every block group has a supply pin of its own so that the testbench can
* measure its power. The vddc_ pins all take the vddc level.

* clock input and branches
Xckin cki ckq ckib ckqb ckd cks ci_1 cq_1 cib_1 cqb_1 ci_2 cq_2 cib_2 cqb_2
+ ci_3 cq_3 cib_3 cqb_3 vddc_ckin vss ckin

* word clock and load strobe
Xdiv5 ckd rst_div ckw ld vddc_serialiser vss div5

* serialiser
Xser10 cks ld d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 se so vddc_serialiser vss ser10

* interpolator bias
Xbias iref ib_1 ib_2 ib_3 vddc_interpolators vss bias

* segments
Xseg1 ci_1 cq_1 cib_1 cqb_1 se so ib_1
+ piq0_1 piq1_1 piq2_1 piq3_1 pit0_1 pit1_1 pit2_1 pit3_1 pit4_1 pit5_1 pit6_1
+ post0_1 post1_1 post2_1 post3_1 post4_1 post5_1 en_1 bb_1 padp_1 padn_1
+ vddc_interpolators vddc_retime vddc_predrivers vdda vss segment
Xseg2 ci_2 cq_2 cib_2 cqb_2 se so ib_2
+ piq0_2 piq1_2 piq2_2 piq3_2 pit0_2 pit1_2 pit2_2 pit3_2 pit4_2 pit5_2 pit6_2
+ post0_2 post1_2 post2_2 post3_2 post4_2 post5_2 en_2 bb_2 padp_2 padn_2
+ vddc_interpolators vddc_retime vddc_predrivers vdda vss segment
Xseg3 ci_3 cq_3 cib_3 cqb_3 se so ib_3
+ piq0_3 piq1_3 piq2_3 piq3_3 pit0_3 pit1_3 pit2_3 pit3_3 pit4_3 pit5_3 pit6_3
+ post0_3 post1_3 post2_3 post3_3 post4_3 post5_3 en_3 bb_3 padp_3 padn_3
+ vddc_interpolators vddc_retime vddc_predrivers vdda vss segment

* wire loads
* Every branch to a segment has the same length, about 300 um, so no skew is designed in.
Cwckd ckd vss 30f
Cwcks cks vss 30f
Cwci_1 ci_1 vss 30f
Cwcq_1 cq_1 vss 30f
Cwcib_1 cib_1 vss 30f
Cwcqb_1 cqb_1 vss 30f
Cwci_2 ci_2 vss 30f
Cwcq_2 cq_2 vss 30f
Cwcib_2 cib_2 vss 30f
Cwcqb_2 cqb_2 vss 30f
Cwci_3 ci_3 vss 30f
Cwcq_3 cq_3 vss 30f
Cwcib_3 cib_3 vss 30f
Cwcqb_3 cqb_3 vss 30f
* SE and SO: one 100 um trunk and three equal branches
Cwse se vss 100f
Cwso so vss 100f
Cwld ld vss 15f
Cwckw ckw vss 20f
Cwib_1 ib_1 vss 20f
Cwib_2 ib_2 vss 20f
Cwib_3 ib_3 vss 20f
Cwd0 d0 vss 8f
Cwd1 d1 vss 8f
Cwd2 d2 vss 8f
Cwd3 d3 vss 8f
Cwd4 d4 vss 8f
Cwd5 d5 vss 8f
Cwd6 d6 vss 8f
Cwd7 d7 vss 8f
Cwd8 d8 vss 8f
Cwd9 d9 vss 8f
.ends lane
