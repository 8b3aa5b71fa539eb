# Three-segment NRZ modulator driver

The IP drives the three segments of a travelling-wave modulator electrode at 2.5 Gb/s NRZ, in SKY130 at 1.8 V. In NRZ mode a 20-bit word comes in at 125 MHz, is serialised once for all three segments, and leaves on three pairs of electrode pads. Every segment has its own CMOS phase interpolator, so its launch can be placed in 25 ps steps over the whole 800 ps clock period. After reset a training sequencer in the logic finds where each segment's bang-bang flop sees the clock's edge and sets the launches 100 ps apart, the optical delay between segments, so the three electrical waves follow the light down the modulator. Each segment ends in a segmented source-series-terminated driver with a one-UI post tap.

In its optical PAM4 mode the same three segments make an optical DAC at 2.5 GBd and 5 Gb/s. Segments 1 and 2 carry the most significant bit and segment 3 the Gray-coded least significant bit from a second serialiser, so the light, which sums the three segments along the modulator, takes four equally spaced levels while every driver stays binary.

Every analog block is a hand-written transistor-level subcircuit, the interpolator is drawn and extracted, and the logic is synthesisable SystemVerilog that goes through the kit's stock OpenROAD flow. The figures below come from simulation only. Each says whether it comes from the model, the schematics, the extracted interpolator or the routed logic, and which run made it. No silicon has been measured.

## Block diagram

```
 tx_word[39:0] @125 MHz                                      per segment k = 1..3
 ──> tx_logic ──d[9:0]───> ser10 A ──SE, SO────────┬──> sel2 ──> retime ──> mux2 (main, post) ──> sst ──> pad ──> bond wire ──> electrode k
      │  │     ──d_b[9:0]─> ser10 B ──SE_B, SO_B────┘     ^ sel: vss (k = 1, 2), pam4 (k = 3)
      │  │                  ^ LD, CKS, CKSB (held unless pam4)     ^ CKPIk                  ^ post_k
      │  └ ckw ── div5 <── CKI                              pi <── I, Q, IB, QB, code k, bias
      │           ckin <── I, Q, IB, QB                     bbpd (CKI against CKPIk) ──> bb_k
      └── regs, train_seq, prbs7_gen, gearboxes, prbs7_chk <── bb_k, far-end samples
```

Clocking is half rate. Four 1.25 GHz quadrature clocks (I, Q, IB, QB) come in at `ckin`, which drives matched branches to the divider, the two serialisers and each segment. `div5` makes the 250 MHz word clock CKW and the serialisers' load strobe. Serialiser A (`ser10`) loads the 10-bit word `d` and shifts out two half-rate streams, SE with the even bits and SO with the odd bits, `d[0]` first. Serialiser B, the same cell, does the same with `d_b` in PAM4 mode, and its clock branch is held in NRZ mode. In each segment a static select (`sel2`) takes A's or B's streams, A's in segments 1 and 2 always and in segment 3 unless `pam4` is set, the interpolator makes CKPIk from the four phases at the trained code, the retiming flops take SE and SO on CKPIk, and four 2:1 muxes make the full-rate main and post streams for the driver. Odd bits leave on CKPI's rising edge and even bits on its falling edge. The interpolator takes that falling edge from a second, matched mixer, so both follow the code.

| Block | Function |
|---|---|
| `ckin` | receives the four clock phases, drives matched branches to `div5`, the two serialisers and the three segments; serialiser B's branch is held unless `pam4` is set |
| `div5` | divides CKI by five into CKW and the load strobe |
| `ser10` | 10:2 shift register, two instances: A shared by the three segments in NRZ mode, B for segment 3 in PAM4 mode |
| `sel2` | static 2:1 select of SE and SO at each segment's retiming inputs |
| `bias` | cascoded mirrors from the 50 uA reference to the three interpolators |
| `pi` | 32-step interpolator (25 ps a step), two matched mixers and a pulse-driven output pair, drawn |
| `retime` | samples SE and SO on CKPI, makes the main and one-UI post streams |
| `mux2` | 2:1 mux selected by CKPI, four a segment |
| `sst` | 16 source-series-terminated slices a side, about 800 ohm each, six of which can carry the inverted post tap |
| `bbpd` | sense-amplifier flop that samples the local CKI with CKPI |
| `pad` | pad metal and ESD diodes, about 200 fF |
| `tx_logic` | registers, training sequencer, PRBS7 generator and checker, two 20 to 10 gearboxes, code and post decoders |

## Pins

| Pin | Dir | Function |
|---|---|---|
| `cki ckq ckib ckqb` | in | 1.25 GHz quadrature clocks, rail to rail |
| `iref` | in | 50 uA reference current into the IP |
| `rst_n` | in | logic reset, asynchronous assertion, released through a two-flop synchroniser on CKW |
| `rst_div` | in | holds `div5` in its reset state |
| `tx_word[39:0]` | in | data word on the logic clock, `tx_word[0]` sent first; NRZ mode sends bits 19:0, and PAM4 mode sends 20 symbols with symbol i's MSB in `tx_word[2i]` and its LSB in `tx_word[2i+1]` |
| `clk_logic` | out | 125 MHz logic clock (CKW divided by two) for the logic outside |
| `reg_write reg_addr[3:0] reg_wdata[15:0]` | in | register write on the logic clock |
| `reg_rdata[15:0]` | out | register read, combinational from `reg_addr` |
| `chk_word[39:0] chk_valid` | in | far-end samples into the PRBS7 checker, bits 19:0 in NRZ mode, 40 decoded bits in PAM4 mode (MSB of symbol 0 first) |
| `padp_k padn_k` | out | electrode pads of segment k |
| `vddc_ckin vddc_serialiser vddc_interpolators vddc_retime vddc_predrivers` | supply | clocks and logic-level circuits, 1.71 to 1.89 V, one level on five pins so that each block group's power can be measured |
| `vdda` | supply | SST output stages, 1.71 to 1.89 V |
| `vss` | supply | ground |

Between the logic and the analog part run `d[9:0]` and `ckw` (the word and its clock), `d_b[9:0]` (the word of the second serialiser, zero in NRZ mode), `pam4` (the static mode select), `piq_k[3:0]` and `pit_k[6:0]` (the decoded code of segment k), `post_k[5:0]` (the slices of segment k that carry the post tap), `en_k` (segment k on) and `bb_k` (the bang-bang flop of segment k).

## Registers

Registers are 16 bits wide and written and read on the logic clock.

| Address | Register | Fields | Reset |
|---|---|---|---|
| 0 | `CTRL` | bit 0 `train_start` (pulse), bit 1 `prbs_en`, bit 2 `idle`, bit 3 `chk_clear` (pulse), bit 4 `pam4` | 0 |
| 1 | `STATUS` | bit 0 `train_busy`, bit 1 `train_done`, bits 4:2 `fail[2:0]`, bit 5 `timeout` (read only) | 0 |
| 2 to 4 | `CODE1` to `CODE3` | interpolator code, 0 to 31, written by training or by hand | 0 |
| 5 to 7 | `POST1` to `POST3` | inverted post-tap slices, 0 to 6 (a larger write stores 6) | 0 |
| 8 | `TRAIN` | bits 4:0 centre offset, bits 8:5 spacing, bits 14:9 votes | 28, 4, 16 |
| 9 | `BB` | synchronised `bb[2:0]` (read only) | |
| 10 | `ERRORS` | checker errors, saturating at 65535, cleared by `chk_clear` (read only) | 0 |

## Operation

**Reset.** Hold `rst_n` low while the clocks run, and release `rst_div` so that `div5` starts CKW. The logic leaves reset two CKW edges after `rst_n` rises, and the logic clock starts on the CKW edge after that. After reset every segment is on (`en_k` high) at code 0 with the post tap off, and the PRBS generator is off, so `tx_word` goes out.

**Training.** A write of `train_start` sweeps each segment in turn through codes 0 to 31. After each step the sequencer waits four logic cycles and takes `votes` synchronised samples of `bb_k`, and the majority is 1 when more than half of them are 1. The 32 majorities are searched circularly. The edge code e_k is the code of the single 0-to-1 pair, which marks the CKI rising edge at that segment, and the segment fails (`fail[k-1]`) unless there is exactly one 0-to-1 pair and one 1-to-0 pair, 12 to 20 codes apart. A passing segment gets the code t_k = e_k + centre + spacing (k - 2) modulo 32. The reset values put segments 1, 2 and 3 at 600, 700 and 800 ps after the CKI edge, inside the retiming window common to the slow and fast corners (366 to 1000 ps), and 100 ps apart. Training takes 32 x 20 x 8 ns = 5.1 us a segment at 16 votes, 15.4 us for three, whether a segment fails or not. `train_busy` is set meanwhile, and `train_done` at the end. A watchdog ends training after 40 us with `timeout` set and `train_done` clear, which only a votes field above 48 can reach. A failed segment keeps its code, and a code can also be written by hand in `CODE1` to `CODE3` while no data is in use.

For example, a segment whose flop reads 1 from code 22 to code 7 has its 0-to-1 pair at e = 22 and its 1-to-0 pair at code 8, 18 codes later, so it passes. Segment 1 then gets 22 + 28 - 4 = 46, that is code 14.

**Data.** With `prbs_en` set, the logic sends PRBS7 (x^7 + x^6 + 1, 20 bits a cycle, bit 0 first) in place of `tx_word`. The checker takes 20-bit words of far-end samples on `chk_word` when `chk_valid` is high, locks on the first seven bits after reset or `chk_clear`, and then counts every wrong bit once. A word's errors reach `ERRORS` three logic cycles after the word. In PAM4 mode (`pam4` set) a word holds 20 symbols, symbol i with its MSB in bit 2i and its LSB in bit 2i + 1, and the generator gives 40 bits a cycle in that order. The first serialiser sends the MSBs and the second the MSB xor the LSB, so adjacent light levels differ in one bit and a symbol one level off counts one error. The checker then takes 40 decoded bits a word, in the same order, and any change of `pam4` makes it lock afresh on the next valid word, while `ERRORS` keeps its count until `chk_clear`.

**Idle and wake.** `idle` gates each segment's CKPI and parks every slice of both pads low, so each pad stays back-terminated at 50 ohm and draws no static current. The codes are held, so clearing `idle` brings the segments back on their trained launches without training again.

**Post tap.** `POSTk` sets how many of the 16 slices on each side carry the inverted post tap, one UI late. With n slices the de-emphasis is 20 log(16 / (16 - 2n)), 12 dB at the largest setting of 6.

**Pads.** The two pads of an electrode switch together, so the common mode stays put at each transition. Each slice's select gate and predrivers are sized so that its rising and falling delays match over the corners. The lane reads the distance between the two pads' crossings of their own mid levels at the electrode inputs (`pad_skew_ps`) as 5.13, 6.40 and 4.11 ps at tt, ss and ff, against 10 ps, and the differential spends a median of 3.2 to 4.4 ps of each transition within 10% of zero (`zero_dwell_ps`), in the clean-clone `.ci/run` of commit 6ef3c36. Before the predrivers were balanced the pads parted by about 55 ps at tt. With device mismatch at ss the `driver` bench's five locked seeds read -6.67 to 7.24 ps (row `pad_skew_mismatch_ss`, at most 10 ps as a magnitude; schematic driver, `signoff sim signoff/lane.toml driver --corner ss --samples 5` on the tree of the commit that adds the row).

## Electrical characteristics

Conditions: tt is typical transistors at 1.8 V and 27 C, ss is slow transistors at 1.71 V and 95 C with resistors and capacitors high, and ff is fast transistors at 1.89 V and -40 C with them low. Rows with samples are run with device mismatch at fixed seeds and show the worst sample and the range. The logic bench and the flow run once, with no transistor corner. The flow's own corners are the kit's Liberty `ss_100C_1v60` (slow) and `ff_n40C_1v95` (fast).

Sources: "transistors" is transistor-level simulation of the hand-written netlists with estimated wire loads and of the interpolator's extracted netlist, "schematic" the hand-written netlists alone, "extracted" the interpolator's extracted netlist alone, and "model" the Python model with parameters from block simulations of those netlists at that corner. "Routed logic" is the logic after the OpenROAD flow, timed with the parasitics that OpenRCX extracts.

<!-- generated by scripts/datasheet_tables.py: electrical -->
| Row | Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|---|
| PRBS7 bit errors over the three electrode inputs at typical (transistors) | `prbs_errors_tt` | 0 |  |  | at most 0 bits | transistors, extracted interpolator |
| PRBS7 bits compared at each electrode input at typical, the least of the three (transistors) | `prbs_bits_tt` | 179 |  |  | at least 127 bits | transistors, extracted interpolator |
| PRBS7 bit errors at 2.5 Gb/s over the three electrode inputs (transistors, extracted interpolator) | `prbs_errors` | 0 | 0 | 0 | at most 0 bits | transistors, extracted interpolator |
| PRBS7 bits compared at each electrode input, the least of the three (transistors, extracted interpolator) | `prbs_bits` | 179 | 179 | 179 | at least 127 bits | transistors, extracted interpolator |
| differential peak-to-peak at each electrode input on a run of like bits, main tap only, the least of the three (transistors) | `swing` |  | 1.564 |  | at least 0.8 V | transistors, extracted interpolator |
| launch error of segments 2 and 3 from their targets relative to segment 1 after training, on rising and falling crossings of the same bits, the largest magnitude (transistors) | `launch` | 0.03234 | 0.01471 | 0.04934 | at most 0.15 UI | transistors, extracted interpolator |
| analog and clock supply power of the IP while carrying PRBS7 at the largest post-tap setting (transistors) | `power` | 122.7 |  |  | at most 230 mW | transistors, extracted interpolator |
| model against transistors on eye height at each electrode input, the largest error | `eye_agreement` | 0.01 | 0 | 0.01 | at most 20 % | model against transistors |
| post-tap de-emphasis with every slice on the main tap, magnitude (transistors) | `deemph_off` | 0 | 0 | 0 | at most 0.2 dB | schematic |
| post-tap de-emphasis at the largest post-tap setting (transistors) | `deemph_max` | 12 | 12 | 12.01 | at least 6 dB | schematic |
| return loss at each pad up to 1.25 GHz, untrimmed, the worst of both pads, both data states and idle (transistors) | `s11` | -26.49 |  |  | at most -10 dB | schematic |
| interpolator INL in degrees of the 800 ps period (extracted) | `pi_inl` |  | 2.708 |  | at most 9 deg | extracted |
| interpolator INL with device mismatch, fixed seeds | `pi_inl_mismatch` | 5.142 (4.017 to 5.142, 5 samples) |  |  | at most 9 deg | extracted |
| training from reset to done (model, blocks simulated at the corner) | `train_time` | 15.41 | 15.41 | 15.41 | at most 40 us | model, blocks simulated |
| 1 when a segment whose bang-bang flop never changes state is reported failed (model) | `train_stuck` | 1 | 1 | 1 | at least 1 flag | model, blocks simulated |
| launch error after training with device mismatch, fixed seeds (model, blocks simulated) | `launch_mismatch` | 0.08728 (0.02709 to 0.08728, 5 samples) |  |  | at most 0.15 UI | model, blocks simulated |
| launch error after training with device mismatch at the slow corner, fixed seeds (model, blocks simulated) | `launch_mismatch_ss` |  | 0.123 (0.03039 to 0.123, 5 samples) |  | at most 0.15 UI | model, blocks simulated |
| wake from idle with held codes to error-free data (model) | `wake` | 0.01026 | 0.0114 | 0.009987 | at most 1 us (stretch) | model, blocks simulated |
| failed checks of the logic's self-checking bench around the model, the case where calibration can't succeed included | `logic_bench` | 0 (one run) |  |  | at most 0 tests | RTL |
| output bits unknown after reset in Icarus | `logic_reset` | 0 (one run) |  |  | at most 0 bits | RTL |
| setup slack of the routed logic at the kit's slow corner with a 5% derate | `flow_setup_slow` | 0.1582 (one run) |  |  | at least 0 ns | routed logic |
| hold slack of the routed logic at the kit's slow corner with a 5% derate | `flow_hold_slow` | 0.3807 (one run) |  |  | at least 0 ns | routed logic |
| setup slack of the routed logic at the kit's fast corner with a 5% derate | `flow_setup_fast` | 1.352 (one run) |  |  | at least 0 ns | routed logic |
| hold slack of the routed logic at the kit's fast corner with a 5% derate | `flow_hold_fast` | 0.1444 (one run) |  |  | at least 0 ns | routed logic |
| detailed-route violations of the routed logic | `flow_route` | 0 (one run) |  |  | at most 0 violations | routed logic |
| shortest period at which div5 and ser10 still serialise correctly, taken from the 800 ps period (schematic) | `ser10_slack` | 400 | 300 | 400 | at least 150 ps | schematic |
| largest distance of a segment's CQ, CIB or CQB rising edge from its quarter of the period after CI, every branch on an equal load, so the twelve segment branches stay matched (schematic) | `ckin_branch_quadrature` | 0.45 | 0.6 | 0.7 | at most 10 ps | schematic |
| largest distance of CQ, CIB or CQB's rising edge from its quarter of the period after CI, at the interpolator's inputs on the lane's loads | `ckin_quadrature` | 1.44 | 0.93 | 1.2 | at most 10 ps | extracted |
| setup time of the retiming flops, the worse of the two (schematic) | `retime_window` | 12.5 | 17.95 | 9.398 | at most 50 ps | schematic |
| hold time of the retiming flops, the worse of the two (schematic) | `retime_hold` | -4.079 | -3.264 | -4.899 | at least -100 and at most 50 ps | schematic |
| transistor bang-bang flops read 0 three codes below and 1 three codes above the edge code, in the lane (transistors) | `bang_bang_read` | 0 | 0 | 0 | at most 0 reads | transistors, extracted interpolator |
| model against transistors on the launch of segments 2 and 3 relative to segment 1, worst over parity and direction, on the trained codes | `launch_model` | 1.09 | 1.07 | 0.32 | at most 10 ps | model against transistors |
| model against transistors on the odd-even skew at each electrode input, the largest difference over the three, on the trained codes | `odd_even_model` | 1.04 | 1.22 | 1.09 | at most 3 ps | model against transistors |
| largest mean distance between the two pads' crossings of their own mid levels at an electrode input, over the three electrodes and both data directions, post tap off (transistors) | `pad_skew` | 5.13 | 6.4 | 4.11 | at most 10 ps | transistors, extracted interpolator |
| model against transistors on the optical eye height, NRZ, trained codes | `optical_agreement` | 0.01 | 0 | 0.01 | at most 20 % | model against transistors |
| level separation mismatch ratio of the optical PAM4 eye, segments 1 and 2 on the MSB and segment 3 on the Gray-coded LSB, as IEEE 802.3 clause 120D defines it, no compliance claimed (model) | `pam4_rlm_model` | 1 | 1 | 1 | at least 0.95 ratio | model, blocks simulated |
| interpolator INL with device mismatch at the slow corner, fixed seeds | `pi_inl_mismatch_ss` |  | 4.786 (3.621 to 4.786, 5 samples) |  | at most 9 deg | extracted |
| interpolator INL at slow transistors, 1.71 V and -40 C, the crossing the range allows with the least margin (extracted) | `pi_inl_cold` |  | 4.462 |  | at most 9 deg | extracted |
| CKPI periods outside 800 ps plus or minus two steps while the code steps across every quadrant boundary both ways (code pins from ideal sources switched together, extracted) | `pi_missed_edges` | 2 | 1 | 0 | at most 0 periods | extracted |
| CKPI periods outside 800 ps plus or minus two steps, with device mismatch at the slow corner, fixed seeds (extracted) | `pi_missed_edges_mismatch_ss` |  | 1 (0 to 1, 5 samples) |  | at most 0 periods | extracted |
| largest error of a 4-code span of the interpolator, the launch budget's term (extracted) | `pi_span4` | 12.45 | 6.92 | 21.06 | at most 8 ps | extracted |
| largest error of a 4-code span with device mismatch at the slow corner, fixed seeds (extracted) | `pi_span4_mismatch_ss` |  | 17.67 (8.61 to 17.67, 5 samples) |  | at most 8 ps | extracted |
| largest error of an 8-code span of the interpolator, the launch budget's term (extracted) | `pi_span8` | 2.61 | 3.94 | 2.1 | at most 8 ps | extracted |
| largest error of an 8-code span with device mismatch at the slow corner, fixed seeds (extracted) | `pi_span8_mismatch_ss` |  | 14.63 (6.29 to 14.63, 5 samples) |  | at most 8 ps | extracted |
| largest error of a single code step of the interpolator, the quantisation term of the launch budget (extracted) | `pi_dnl` | 10.54 | 6.98 | 11.25 | at most 8 ps | extracted |
| largest error of a single code step with device mismatch at the slow corner, fixed seeds (extracted) | `pi_dnl_mismatch_ss` |  | 13.07 (7.04 to 13.07, 5 samples) |  | at most 8 ps | extracted |
| range of CKPI's duty over the 32 codes, in percent of the period, which moves the even-bit launches (extracted) | `pi_duty_range` | 0.43 | 1.06 | 0.33 | at most 0.6 % | extracted |
| range of CKPI's duty over the 32 codes with device mismatch at the slow corner, fixed seeds (extracted) | `pi_duty_range_mismatch_ss` |  | 2.44 (1.43 to 2.44, 5 samples) |  | at most 0.6 % | extracted |
| launch error after training at typical without mismatch (model, blocks simulated) | `launch_trained_tt` | 0.02961 |  |  | at most 0.15 UI | model, blocks simulated |
| PRBS7 bit errors of the optical PAM4 sum, three slicers at the midpoints of the levels, decoded and checked by the RTL checker (transistors) | `pam4_errors` | 0 |  |  | at most 0 bits | transistors, extracted interpolator |
| bits compared in the optical PAM4 sum, two a symbol (transistors) | `pam4_bits` | 266 |  |  | at least 254 bits | transistors, extracted interpolator |
| level separation mismatch ratio of the optical PAM4 sum, as defined for PAM4 transmitters in IEEE 802.3 clause 120D, no compliance claimed (transistors) | `pam4_rlm` | 1 |  |  | at least 0.95 ratio | transistors, extracted interpolator |
| model against transistors on the smallest of the three optical PAM4 eyes, trained codes | `pam4_agreement` | 0 |  |  | at most 20 % | model against transistors |
| interpolator INL in degrees of the 800 ps period, on the extracted layout | `inl_extracted` |  | 2.708 |  | at most 9 deg | extracted |

Figures from clean-clone .ci/run of commit 6ef3c36.
<!-- end of generated table -->

The lane carries 133 bits of PRBS7 at every electrode input with the post tap off and 46 at the largest post setting, so 179 bits a corner. That proves the data path, not a low error rate, and ngspice's devices have no noise in transient. An error rate comes only from the model (the bathtub below) and is an estimate.

## Power

The lane's deck at the largest post setting (six slices of each side on the post tap) feeds each group of blocks from its own source, at the corner's supply, and the power of each is averaged over the same bits of PRBS7 as the total. At tt the IP takes 122.7 mW to carry 2.5 Gb/s, 49.1 pJ a bit, and the output stages take 58% of it. The serialiser row holds both serialisers, B's clock held in NRZ mode. Power in the PAM4 mode is under Optical PAM4 mode below. The clock input's branches are sized for the drawn interpolator's input and for matching (first stage 6/12, output stage 16/32), which costs 5.2 mW at tt against the 4/8 branch before. The bench's kit flip-flops and clock buffers that stand for the logic are on a supply of their own and are not counted.

<!-- generated by scripts/datasheet_tables.py: power -->
| Block | Supply | tt (mW) | ss (mW) | ff (mW) |
|---|---|---|---|---|
| clock input and distribution (`ckin`) | `vddc_ckin` | 13.3 | 12.2 | 14.3 |
| serialiser and divider (`ser10`, `div5`) | `vddc_serialiser` | 1.6 | 1.4 | 1.7 |
| interpolators and bias (three `pi`, `bias`) | `vddc_interpolators` | 16.0 | 14.2 | 17.5 |
| retiming, muxes and bang-bang flops (three segments) | `vddc_retime` | 5.2 | 4.8 | 5.5 |
| SST predrivers (three segments) | `vddc_predrivers` | 15.1 | 13.9 | 16.4 |
| SST output stages and pads (three segments) | `vdda` | 71.5 | 56.7 | 92.0 |
| sum | the five `vddc_` pins | 51.2 | 46.5 | 55.5 |
| sum | `vdda` | 71.5 | 56.7 | 92.0 |
| total (`power_mw`) | every pin | 122.7 | 103.3 | 147.4 |

Figures from clean-clone .ci/run of commit 6ef3c36.
<!-- end of generated table -->

## Optical PAM4 mode

With `pam4` set, segments 1 and 2 carry serialiser A's MSB stream and segment 3 serialiser B's Gray-coded LSB stream (MSB xor LSB). The light sums the three electrode inputs along the modulator, v_1(t) + v_2(t + 100 ps) + v_3(t + 200 ps), so data bits 00, 01, 11 and 10 give levels 0, 1, 2 and 3 at 2.5 GBd, 5 Gb/s. Training, the interpolators, the retiming, the post tap and the drivers work as in NRZ mode, on the same 100 ps targets. The `pam4` bench drives the whole transistor lane in PAM4 mode from the RTL's PRBS7 symbols and reads the optical sum with three slicers at the midpoints of the level means, at the one phase that maximises the smallest eye. The decoded bits also go through the RTL checker. RLM is the level separation mismatch ratio as IEEE 802.3 clause 120D defines it for PAM4 transmitters, taken on the level means, and no compliance is claimed.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| bit errors, symbols compared | 0 of 133 | 0 of 134 | 0 of 133 | 0, at least 254 bits at tt | transistors, extracted interpolator |
| three eyes, lowest first (V) | 1.79, 1.79, 1.79 | 1.564, 1.564, 1.564 | 2.056, 2.055, 2.055 | | transistors, extracted interpolator |
| RLM | 1.0000 | 1.0000 | 0.9998 | at least 0.95 at tt | transistors, extracted interpolator |
| RLM | 1.000 | 1.000 | 1.000 | at least 0.95 | model, blocks simulated |
| model against transistors on the smallest eye (%) | 0.00 | 0.00 | 0.02 | at most 20 at tt | model against transistors |
| power with the post tap off (mW) | 101.4 | 86.3 | 113.6 | | transistors, extracted interpolator |
| energy a bit at 5 Gb/s (pJ) | 20.3 | 17.3 | 22.7 | | transistors, extracted interpolator |

The tt column is from the clean-clone `.ci/run` of commit 6ef3c36 and the ss and ff columns from `make pam4-corners` on the tree of commit d66a7bb, which CI leaves out to keep its time. That tree had the SST slice from before its predrivers were balanced, which cost about 2 mW less, and the target was not run again. The runs have no mismatch, so the three segments' swings match and the RLM reads 1 within 0.0002. The model with device mismatch reads 0.987 to 0.997 over the five seeds at tt and at ss. Each run compares about 130 symbols, which proves the data path in PAM4 mode, not an error rate.

| Mode | Bit rate | Power at tt (mW) | Energy a bit (pJ) |
|---|---|---|---|
| NRZ, post tap off | 2.5 Gb/s | 99.0 | 39.6 |
| NRZ, largest post setting | 2.5 Gb/s | 122.7 | 49.1 |
| PAM4, post tap off | 5 Gb/s | 101.4 | 20.3 |

In NRZ mode serialiser B's clock is held and its word is zero. Its branch, its held flops and the six selects cost about 1.1 mW at tt against the lane without them.

## Logic

| Figure | Value | Source |
|---|---|---|
| instances, of which flops | 3224, 342 in a `flow` run outside CI on the tree of commit 5563523 (the same RTL) | routed logic |
| cell area (um2) | 26041 in that run | routed logic |
| setup, hold slack at the slow corner, `ss_100C_1v60` (ns) | 0.158, 0.381 | routed logic |
| setup, hold slack at the fast corner, `ff_n40C_1v95` (ns) | 1.352, 0.144 | routed logic |
| detailed-route violations | 0 | routed logic |

The slacks and violations come from the `flow` bench in the same run as the tables above. The slack includes a 5% derate, early and late, on every cell and net.

The logic clock is CKW divided by two in a kit flop, so the logic has two clocks. The word crosses from the logic clock into CKW at the CKW edge on which the logic clock rises, which gives it a whole logic period. Each corner is timed in its own session, because the flow's multi-corner session gives the divided clock the slow corner's latency at the fast corner too.

## Plots

| Plot | What it shows | Drawn by |
|---|---|---|
| ![channel loss](plots/channel_loss.png) | loss of the electrode line model and its fit | `scripts/plot_channel.py` |
| ![eyes at tt](plots/eyes_tt.png) | eyes at the three electrode inputs at tt (transistors) | `scripts/plot_eyes.py` |
| ![eyes at ss](plots/eyes_ss.png) | the same at ss | `scripts/plot_eyes.py` |
| ![eyes at ff](plots/eyes_ff.png) | the same at ff | `scripts/plot_eyes.py` |
| ![bathtub at tt](plots/bathtub_tt.png) | error-rate estimate against sampling phase at each electrode input at tt (model) | `scripts/plot_bathtub.py` |
| ![training at tt](plots/training_tt.png) | training of the RTL on the model at tt, codes and majorities | `scripts/plot_training.py` |
| ![optical eyes at tt](plots/eyes_optical_tt.png) | NRZ optical eye (the three electrode inputs summed along the light) at tt, trained and with segment 3 two codes late and early (transistors) | `scripts/plot_optical_eyes.py` |
| ![PAM4 eye at tt](plots/eyes_pam4_tt.png) | optical PAM4 eye at tt with its three slicers (transistors) | `scripts/plot_pam4_eye.py` |
| ![interpolator layout](plots/pi_layout.png) | the interpolator's layout, 19704 um2, DRC and LVS clean in the same run | `scripts/plot_layout.py` |
| ![current-mode interpolator layout](plots/pi_cm_layout.png) | the current-mode interpolator's layout, 15267 um2, DRC and LVS clean (`make pi-cm-drawn`), not yet in the lane | `scripts/plot_layout.py` |

The bathtub assumes 2 ps rms of random jitter on each clock edge and the thermal noise of the 50 ohm source over the step's bandwidth (76 uV rms at tt). At tt it is 372, 370 and 368 ps wide at 1e-12 at electrodes 1, 2 and 3, of the 400 ps UI, now that the model times its launches where CKPI crosses CKPIB as the retiming does. Its error rate is an estimate from the model, far below anything a simulation could count. Every plot of a simulation was drawn by `make plots` from the runs of the clean-clone `.ci/run` of commit 6b6cd2d, except the optical eyes with segment 3 off its code, which come from `make optical-offsets` on the tree of commit 7f558e0 and were drawn beside the CI run's trained lane by `make optical-plot`. The channel's loss comes from the committed channel model.

## Launch budget at the slow corner with mismatch

The launch error of segment 2 or 3 against segment 1 is the sum of the terms below. The budget column is the architecture's, and the other is what the five fixed mismatch seeds at ss read on the `pi` bench, which drives the extracted interpolator through its own clock input with the lane's loads, in the clean-clone `.ci/run` of commit 6b6cd2d.

| Term | Budget (ps) | Five seeds at ss (ps) |
|---|---|---|
| edge quantisation, the largest real step, because two segments' CKI edges can straddle a code | 25 | 25 + 13.1 (`pi_dnl_mismatch_ss`) |
| span error of segment 2 or 3 over its 4- or 0-code span | 8 | 17.7 (`pi_span4_mismatch_ss`) |
| span error of segment 1 over its 8-code span | 8 | 14.6 (`pi_span8_mismatch_ss`) |
| random terms: branch skew, bang-bang offset, path (root sum of squares) | 12 | 12, with the quadrature at the cell's inputs under 2.4 ps |
| CKPI duty between segments | 5 | up to 19.5 (`pi_duty_range_mismatch_ss`, 2.44% over the codes) |
| worst-case sum (limit 60) | 58 | 102 |

Taken worst case, the measured terms do not close the budget, and the span, step and duty rows stand open in `signoff/pending`. The terms do not add at their worst at the trained codes: the model, trained by the RTL on block decks of the same extracted cell with the same seeds, reads a launch error of 0.030 to 0.123 UI (12 to 49 ps) at ss (`launch_mismatch_ss`) and 0.027 to 0.087 UI at tt (`launch_mismatch`) in the clean-clone `.ci/run` of commit 6ef3c36, against 0.025 to 0.117 and 0.018 to 0.088 UI before the SST slice's predrivers were balanced. The model's path decks hold the slice, whose new sizes change both the path's delay and its mismatch draws. The clock input gained serialiser B's branch and three dummy stages, so the fixed seeds now draw other devices than in the run of commit b82e8e5, where the same rows read 0.029 to 0.092 and 0.033 to 0.087 UI. A case that puts two CKI edges 1 ps apart across the largest step of the worst seed's curve reads 0.064 UI (`tests/test_eye.py`). The term that pays for mismatch is the clock branch's matching. Traced on the worst seed, the branch's first stage moved the phase curve more than any group of devices inside the interpolator, and with the branch at 6/12 and 16/32 the duty spread over the five seeds fell from 38 to 23 ps and the quadrature from 5.2 to 1.5 ps (design notes).

## Known limits and open items

Every item below is listed in `signoff/pending`, which CI prints, and none is hidden by an eased limit.

**A quadrant step can still push a CKPI period out of the window.** The `pi` bench drives the cell through its clock input with the lane's loads, steps across every quadrant boundary both ways and counts every CKPI period outside 800 ps plus or minus two steps: 2, 1 and 0 at tt, ss and ff on the extracted cell, and 0 to 1 over five seeds at ss (`pi_missed_edges`). Every code step moves one mixing unit, but at a step up across a quadrant boundary unit 7 leaves one bus before it joins the other, and an edge that falls in that gap runs on seven units. On the bench's ideal code sources that period reads 851 to 855 ps. When logic cells drive the code pins, the rising quadrant line lags the falling one, and a quadrant step can lose a whole CKPI edge. The step from code 31 to 0 fails this way at ff. Change codes only while no data is in use. Training waits after each step, and the lane's data decks start on settled codes.

**The interpolator's span, step and duty errors are over their goals.** The extracted cell on its clock input reads 4-code span errors of 12.5, 6.9 and 21.1 ps at tt, ss and ff, single-step errors of 10.5, 7.0 and 11.3 ps and a duty range of 0.43, 1.06 and 0.33% of the period, against 8 ps, 8 ps and 0.6%, and over five seeds at ss 8.6 to 17.7 ps, 6.3 to 14.6 ps of 8-code span error, 7.0 to 13.1 ps and 1.43 to 2.44%. The mixing leans to the early phase at the fast corner and to the late one at the slow corner, so the units' grading trades one against the other. The launch rows hold at every corner (above). The attempts and their figures are in the design notes.

**Crossed corners.** The crossings of process, supply, temperature and passives that the range allows (`make crossed`) were run on the interpolator on its clock input at revision b82e8e5 (`doc/crossed_corners.md`). Every row that holds at the sign-off corners holds there, and the interpolator's span, step, duty and missed-edge rows miss as they do at the sign-off corners. The lowest INL margin is at ff, 1.71 V and -40 C (8.56 degrees). The whole lane at ss, tt and ff at 1.71 V and -40 C (`make cold-lane`, tree of commit cabc6ee) carried every bit with no error, with launch errors of 0.028, 0.019 and 0.069 UI. The model follows the transistors there within 2.1 ps on launch, but misses the odd-even skew by 5.97 and 3.21 ps at ss and tt against 3 (`model_cold`). The pads of an electrode part by 30.5 and 12.1 ps at ss and tt there, against 10 at the sign-off corners, because the interpolator's output pair crosses below half supply in the cold and the muxes' transmission gates then pass a high early (`pad_skew_cold`).

**Short transistor runs.** The lane checks 179 bits of PRBS7 at each electrode input a corner, with no device noise and no mismatch, so it proves the data path, not an error rate. The return loss is simulated at tt only, as the specification sets it.

**The logic's parasitics.** The routed logic is timed with the parasitics that OpenRCX extracts with the flow platform's one set of rules, at both corners.

**CI time.** The clean-clone `.ci/run` of commit 6ef3c36 took 75.5 minutes on 8 cores and 330.7 CPU minutes, against the 30 minutes that the specification aims at and the 160 CPU minutes that keep a 2-core machine within 120 minutes when a run costs a third more than another (`ci_time`, with the table of CPU minutes by bench in the README). The ten mismatch samples of the model take 129 of those minutes and the lane 103, and the cuts so far keep every figure but pay for little.

**PAM4 on transistors at tt only in CI.** The PAM4 deck runs at tt in CI and at ss and ff as `make pam4-corners`, recorded above. No PAM4 run has mismatch, so the RLM near 1 says the segments' swings match without mismatch, not with it.

**Training does not show in the optical eye at the electrode inputs.** With segment 3 two codes off its trained code the launch error rises to 0.112 and 0.149 UI, but the NRZ optical eye's height and width move by under 0.001 V and 2 ps, because the electrode steps are flat for most of the UI (`doc/plots/eyes_optical_tt.png`, `make optical-offsets` on the tree of commit 7f558e0).
