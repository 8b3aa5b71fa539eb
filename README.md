# Three-segment NRZ modulator driver

This IP drives the three segments of a travelling-wave modulator electrode at 2.5 Gb/s NRZ, in SKY130 at 1.8 V. A 20-bit word comes in at 125 MHz and leaves on three pairs of electrode pads. Every segment has its own phase interpolator, so each launch can be placed in 25 ps steps. A training sequencer in the logic finds where each segment's bang-bang flop sees the CKI edge and sets the launches 100 ps apart, the optical delay between segments, so the three electrical waves follow the light down the device. Clocking is half rate: the bench supplies 1.25 GHz quadrature clocks and a 50 uA reference current.

The same three segments also make an optical PAM4 transmitter at 2.5 GBd and 5 Gb/s. Segments 1 and 2 then carry the most significant bit and segment 3 the Gray-coded least significant bit from a second serialiser, so the light sums four equally spaced levels while every driver stays binary (see Optical PAM4 mode below).

Every analog block is a transistor-level SPICE subcircuit on the SKY130 PDK, simulated in ngspice 45. The logic is synthesisable SystemVerilog, run in Icarus under cocotb. The channel of each segment (pad, 1 nH bond wire, 50 ohm per side electrode line with 4 dB of loss at 1.25 GHz and its termination) is our own scikit-rf model, and the statistical eye and training model are Python in `model/`.

```
 tx_word[39:0] @125 MHz                                      per segment k = 1..3
 ──> tx_logic ──d[9:0]───> ser10 A ──SE, SO────────┬──> sel2 ──> retime ──> mux2 (main, post) ──> sst ──> pad ──> bond wire ──> electrode k
      │  │     ──d_b[9:0]─> ser10 B ──SE_B, SO_B────┘     ^ sel: vss (k = 1, 2), pam4 (k = 3)
      │  │                  ^ LD, CKS, CKSB (held unless pam4)     ^ CKPIk                  ^ post_k
      │  └ ckw ── div5 <── CKI                              pi <── I, Q, IB, QB, code k, bias
      │           ckin <── I, Q, IB, QB (bench)             bbpd (CKI against CKPIk) ──> bb_k
      └── regs, train_seq, prbs7_gen, gearboxes, prbs7_chk <── bb_k, far-end sampler (bench)
```

| Cell | File | Function |
|---|---|---|
| `ckin` | `spice/ckin.sp` | receives the four clock phases and drives matched branches to `div5`, the two serialisers and the segments; serialiser B's branch is held unless `pam4` is set |
| `div5` | `spice/div5.sp` | divides CKI by five into the 250 MHz word clock and the load strobe |
| `ser10` | `spice/ser10.sp` | 10:2 shift register, `d[0]` first, SE with the even bits and SO with the odd bits; two instances on the same LD, A on `d` and B on `d_b` |
| `sel2` | `spice/sel2.sp` | static 2:1 select at each segment's SE and SO inputs, serialiser A or B |
| `bias` | `spice/bias.sp` | cascoded mirrors from the 50 uA reference to the three interpolators |
| `pi` | `spice/pi.sp` | 32-step interpolator: two matched mixers (quadrant select, slope control, eight weighted units), edge pulses and a pulse-driven output pair |
| `retime` | `spice/retime.sp` | samples SE and SO on CKPI and makes the main and one-UI post streams |
| `mux2` | `spice/mux2.sp` | 2:1 mux selected by CKPI, four a segment |
| `sst` | `spice/sst.sp` | 16 source-series-terminated slices a side, six of which can carry the inverted post tap |
| `bbpd` | `spice/bbpd.sp` | sense-amplifier flop that samples the local CKI with CKPI |
| `pad` | `spice/pad.sp` | pad metal and ESD diodes, about 200 fF |

`spice/segment.sp` and `spice/lane.sp` connect the cells and hold the estimated wire loads. Every branch of a clock and of either serialiser's SE and SO to a segment has the same length and load.

| Logic module | File | Function |
|---|---|---|
| `tx_logic` | `rtl/tx_logic.sv` | top level; makes the 125 MHz logic clock as CKW divided by two; takes `tx_word[39:0]` and `chk_word[39:0]`, of which NRZ mode uses bits 19:0, and drives `d[9:0]` to serialiser A, `d_b[9:0]` to serialiser B (zero in NRZ mode) and the static `pam4` select from a flop |
| `clock_divider` | `rtl/clock_divider.sv` | the divide-by-two flop and the clock buffer after it, the kit's cells in synthesis |
| `regs` | `rtl/regs.sv` | register block below |
| `prbs7_gen` | `rtl/prbs7_gen.sv` | PRBS7 (x^7 + x^6 + 1), bit 0 first, 20 bits a cycle in NRZ mode and 40 in PAM4 mode |
| `gearbox` | `rtl/gearbox.sv` | 20 bits at 125 MHz to 10 at 250 MHz, `word[9:0]` first, `d[0]` sent first, one for each serialiser; in PAM4 mode A's bit i is the MSB of symbol i (`word[2i]`) and B's the MSB xor the LSB (`word[2i+1]`) |
| `prbs7_chk` | `rtl/prbs7_chk.sv` | locks on seven received bits, then counts every wrong bit once, three logic cycles after its word; 20-bit words in NRZ mode and 40-bit words in PAM4 mode, locking afresh after a change of mode |
| `bb_sync` | `rtl/bb_sync.sv` | two-flop synchroniser for each `bb_k` |
| `pi_decode` | `rtl/pi_decode.sv` | code to a one-hot quadrant `piq_k[3:0]` and a thermometer weight `pit_k[6:0]`, filled from `pit_k[0]` up in the even quadrants and from `pit_k[6]` down in the odd ones, as `spice/pi.sp` reads them |
| `post_decode` | `rtl/post_decode.sv` | POST value to the thermometer `post_k[5:0]` of the slices that `spice/sst.sp` inverts |
| `train_seq` | `rtl/train_seq.sv` | sweep, vote, edge search and targets, with a 40 us watchdog |

## Registers

Registers are 16 bits wide, written and read on the 125 MHz logic clock.

| Address | Register | Fields | Reset |
|---|---|---|---|
| 0 | `CTRL` | bit 0 `train_start` (pulse), bit 1 `prbs_en`, bit 2 `idle`, bit 3 `chk_clear` (pulse), bit 4 `pam4` | 0 |
| 1 | `STATUS` | bit 0 `train_busy`, bit 1 `train_done`, bits 4:2 `fail[2:0]`, bit 5 `timeout` (read only) | 0 |
| 2 to 4 | `CODE1` to `CODE3` | interpolator code, 0 to 31, written by training or by hand | 0 |
| 5 to 7 | `POST1` to `POST3` | inverted post-tap slices, 0 to 6 (a larger write stores 6) | 0 |
| 8 | `TRAIN` | bits 4:0 centre offset, bits 8:5 spacing, bits 14:9 votes | 28, 4, 16 |
| 9 | `BB` | synchronised `bb[2:0]` (read only) | |
| 10 | `ERRORS` | checker errors, saturating, cleared by `chk_clear` (read only) | 0 |

`en_k` is the complement of `idle`. In idle CKPIk is gated and every slice of both pads is parked low, so each pad stays back-terminated and the codes are held.

## Training

A write of `train_start` sweeps each segment in turn through codes 0 to 31. After each step the sequencer waits 4 logic cycles and takes `votes` synchronised samples of `bb_k`. The majority is 1 when more than half the votes are 1. The 32 majorities are searched circularly, and the edge code e_k is the code of the one 0-to-1 pair, which marks the CKI rising edge at that segment. A segment fails (`fail[k-1]`) unless there is exactly one 0-to-1 pair and one 1-to-0 pair, 12 to 20 codes apart. The target is t_k = e_k + centre + spacing (k - 2) mod 32, which with the reset values puts segments 1, 2 and 3 at 600, 700 and 800 ps after the CKI edge, inside the retiming window common to ss and ff (366 to 1000 ps). Training takes 32 x 20 x 8 ns = 5.1 us a segment, 15.4 us for three, and a watchdog ends it with `timeout` after 40 us.

Odd bits leave on CKPI's rising edge, which training aligns, and even bits on its falling edge (`mux2` gives main = ckpi ? mx : my). The interpolator takes that falling edge from a second, matched mixer, so the even bits follow the code as the odd ones do.

## Model

The model takes its parameters from three block decks simulated at the corner (`sim/blocks.py`). In a mismatch sample each deck holds three independent instances of a segment's blocks, so the segments differ. In a nominal run the three segments are identical, so each deck holds segment 1's blocks alone on their real loads, the clock input still drives every branch, and the readers give segment 1's parameters to all three. A run is a sample when the header that signoff writes sets `MC_MM_SWITCH` to 1 and `SIGNOFF_SEED` holds the sample's number. A nominal run has 0 and an empty seed, and the bench stops on anything else.

| Deck | Cells | Parameters |
|---|---|---|
| interpolator | `ckin`, `bias`, one or three `pi` on their real CKPI loads, one or three `bbpd` | CKPI rising and falling edge per code, local CKI edge, settling after the enable |
| bang-bang | `ckin`, one or three `bbpd` with a CKPI that slides 4 ps a period past CKI | offset of each flop |
| output path | one or three of `retime`, four `mux2`, `sst`, pads and channel, post tap off | step response at each electrode input, delay from the CKPI edge per bit parity and direction, wake of the driver |

The interpolator deck runs as four decks side by side, one for each quadrant (codes 8q to 8q + 7), because a single run through all 32 codes was the longest step of the model and of the lane bench. Each starts on its quadrant's first code with the enable rising at 0.6 ns, holds it until 5.4 ns and holds each later code for three periods. The reader joins the four records into one curve of 32 codes, pools the CKI edges of all four, and takes the settling after the enable from code 0. The four decks have the same instances in the same order, so a mismatch sample draws the same devices in each (seed 1 reads the same launch error as before the split, within 0.0001 UI).

`model/eye.py` builds each electrode's waveform by superposing the step response over one period of PRBS7 at the launch edges of its code, and takes the inner eye opening at the best phase with no noise, the same figure the far-end sampler takes from the transistors. The optical eye sums the three segments with their optical delays. The launch of each segment is its interpolator edge plus its path delay, for each bit parity and direction. Both are timed where CKPI crosses CKPIB, because the retiming flops and muxes switch on the pair, and the interpolator's output pair holds each of its nodes high for less than half the period while the output path deck's bench buffer makes a nearly symmetric pair. The bang-bang flop is clocked by CKPI alone, so its model takes CKPI's own half-supply crossing. `model/bangbang.py` turns the interpolator curve, the local CKI edge and the flop's offset into the probability that the flop reads 1 at a code, with 2 ps rms of random jitter on each clock edge (2.8 ps between the two). That jitter is an assumption, because ngspice's devices are silent in transient. The model's error rate adds the thermal noise of the 50 ohm source over the step's bandwidth (about 76 uV) and is an estimate only.

The training itself is the RTL. `sim/logicsim.py` runs `tx_logic` in Icarus under cocotb, with each `bb_k` drawn from the model at the code that the pins select. The model reads the code back from the `piq` and `pit` pins and refuses a pattern that is not one-hot and a thermometer filled in its quadrant's direction. The same run records the pins and the gearbox words that the transistor lane is driven from.

## Interpolator

Each interpolator holds two identical mixers. Mixer A works on I, Q, IB and QB, and mixer B on IB, QB, I and Q, so at every code mixer B's output is mixer A's half a period later. Within a mixer, two selects put one phase on each of two buses (bus x carries I or IB, bus y Q or QB), two slope stages turn them into ramps, and eight tri-state units share the mix node. Going up through an even quadrant the thermometer weight moves units 0 to 6 from bus x to bus y, and going up through an odd quadrant it moves them back, which is why the logic fills `pit_k` from the top in the odd quadrants. Unit 7 sits on bus x in the even quadrants and on bus y in the odd ones. At a quadrant step the bus that changes phase carries no unit, so every code step, quadrant steps and the wrap from 31 to 0 included, moves exactly one unit and never turns an edge back when the quadrant lines switch together. Unit 7 is switched by a NOR of two quadrant lines and an inverter pair that turns it off fast and on through a 0.5 um device, so it leaves a bus before that bus changes phase and joins one once its ramp follows the new phase. The units are graded in width, because early and late units fight while only one phase has risen, and unit j sets step j of every quadrant. Only the rising edge of each mixer is used. A short pulse at that edge drives a pair of output nodes held by weak keepers, so CKPI rises on mixer A and falls on mixer B, and its duty does not depend on how either mixer shares its rising and falling edges.

The interpolator is drawn by `layout/pi.py` (19704 um2), a klayout.db script that places the kit's transistors as columns of P over N on shared rails and wires them (`make layout` writes `build/gds/pi.gds`). The two mixers are one cell placed twice, with the output stage between them, so both mixer outputs run similar lengths. The eight mixing units of each bus are drawn as one strip with shared drains, which keeps each mix node to about 14 fF of drawn capacitance. Bus x's clocks and selects enter from the left and bus y's from the right, so the four clock lines carry about 34 fF each, and unit 7's enables rise on metal 4 straight from the control row to both mixers (24 to 29 fF). `signoff/pi.toml`, of kind analog, checks the cell with the kit's KLayout deck and Magic's full rules, matches the extracted netlist against `spice/pi.sp` and simulates the `pi` bench on the extracted netlist at ss, with the bias mirrors taken from their schematic. A planted slip in the script (the y halves of units 0 to 6 given the x halves' enable polarity) must fail LVS. `doc/plots/pi_layout.png` is drawn by `scripts/plot_layout.py`.

The current-mode interpolator (`spice/pi_cm.sp`) is drawn too, by `layout/pi_cm.py` (15267 um2, `doc/plots/pi_cm_layout.png`), with its 32 switches in one block under the four pairs and its output chain in the middle of its row. `make pi-cm-drawn` checks it with the kit's decks, LVS against `spice/pi_cm.sp`, extraction and its own planted slip (`sweeps/pi_cm_drawn.toml`, outside CI), all of which pass, and runs the `pi` bench on its extracted netlist. It is not yet the lane's cell. Its third attempt, with the preamplifier and converter at 400 uA each and the summing capacitors cut by the drawn wiring, reads 0, 1 and 0 missed edges, 2.71, 3.64 and 4.12 degrees and 4-code spans of 7.87, 12.49 and 14.61 ps at tt, ss and ff on its extracted netlist, fewer missed edges, less INL and shorter 4-code spans than the two-mixer cell at tt and ff, but its 8-code span at ss reads 9.67 ps against the 8 ps that the two-mixer cell meets, and in the lane at ss the model's launch and odd-even skew miss the transistors' by 15.1 and 15.8 ps and the pads part by 13.5 ps, rows that the two-mixer cell meets (design notes, The current-mode interpolator drawn; `signoff/pending`, `pi_current_mode`).

The lane simulates the interpolator's extracted netlist. `signoff/lane.toml` gives `pi` its layout key, so every lane bench, the model's block decks and the lane's `pi` rows use the netlist that Magic extracts from `build/gds/pi.gds`, with wiring capacitance, while the other blocks are schematics with estimated wire loads.

The interpolator is characterised on its own clock input, because an interpolator that mixes edges is only as linear as the clocks that reach it. The `pi` bench feeds the four bench clocks through 50 ohm into `ckin`, puts the cell on segment 1's branch with the lane's 30 fF of wire on every branch, and loads CKPI and CKPIB with `retime`, four `mux2`, the bang-bang flop and its dummy, with the wires of `segment.sp`, in both configurations. The cells that the lane hangs on the other branches are left out, because they reach segment 1 only through the clock input's first stages: a deck with the other two branches each driving an interpolator on its loads gave the same steps to 0.1 ps at three times the cost. The bench prints the quadrature at the cell's inputs (`ckin_quadrature`), steps across every quadrant boundary both ways and counts every CKPI period outside 800 ps plus or minus two steps, and prints the largest single-step error (`dnl_ps`), the span errors, the duty's range over the codes and the mix nodes' swing. On the old bench, 50 ohm sources with 50 ps edges straight into the cell, the drawn cell read 4.2 degrees at ss, while on the clock input's 4/8 branch it read 11.7 degrees and its steps bunched at the end of every quadrant. The branch's slow rising edge shortened the time the two ramps stay high together, so at the middle codes the mix node was reset before it had fallen (`make pi-drive` writes the inner nodes on both drives, and the design notes give the figures). Each branch is now 6/12 then 16/32: the output stage drives the drawn input with 43 ps edges, and the first stage is wide for matching, because on the worst seed it moved the phase curve more than any group of devices inside the cell. The clock input costs 5.2 mW more at tt than with the 4/8 branch.

On the extracted cell, in the clean-clone `.ci/run` of commit 6b6cd2d (the clock input gained serialiser B's branch and three dummy stages, so the fixed seeds draw other devices than before):

| Figure | tt | ss | ff | ss, 1.71 V, -40 C | ss, five seeds | tt, five seeds |
|---|---|---|---|---|---|---|
| INL (degrees) | 4.23 | 2.71 | 6.61 | 4.46 | 3.62 to 4.79 | 4.02 to 5.14 |
| quadrature at the cell's inputs (ps) | 1.44 | 0.93 | 1.20 | 1.64 | 0.76 to 2.37 | 1.21 to 2.52 |
| periods outside the window | 2 | 1 | 0 | 2 | 0 to 1 | 1 to 2 |
| largest single-step error (ps) | 10.54 | 6.98 | 11.25 | 8.21 | 7.04 to 13.07 | 9.97 to 11.17 |
| 4-code span error (ps) | 12.45 | 6.92 | 21.06 | 16.44 | 8.61 to 17.67 | 12.84 to 16.00 |
| 8-code span error (ps) | 2.61 | 3.94 | 2.10 | 2.81 | 6.29 to 14.63 | 3.65 to 8.03 |
| duty range over the codes (% of the period) | 0.43 | 1.06 | 0.33 | 1.37 | 1.43 to 2.44 | 0.65 to 1.70 |
| mix node, highest and lowest (parts of the supply) | 0.897, 0.038 | 0.873, 0.160 | 0.931, 0.004 | 0.789, 0.019 | | |

The INL rows are met everywhere. The step, span, duty and missed-edge rows still miss (`signoff/pending`), and the design notes keep every attempt, those on this bench and the earlier ones on stiff clocks. On ideal code sources the periods outside the window are 851 to 855 ps long, at a step up across a quadrant boundary that lands while unit 7 has left one bus and not yet joined the other. When logic cells drive the code pins, a quadrant step can lose a whole edge, and the step from 31 to 0 fails this way at ff. `make lane-step` runs the lane with one segment stepped one code at a time across a quadrant boundary and back under PRBS7, outside CI.

## Optical PAM4 mode

With `pam4` set (`CTRL` bit 4) the three equal segments make an optical DAC. Light that passes segment 1 at t meets segment k at t + (k - 1) x 100 ps, so the modulation it carries is v_1(t) + v_2(t + 100 ps) + v_3(t + 200 ps), the three electrode inputs summed along the light with equal weight. `model/optical.py` computes that sum, and the model and the far-end analysis both call it. Segments 1 and 2 carry the MSB stream from serialiser A and segment 3 the Gray-coded LSB (MSB xor LSB) from serialiser B, so the light sums 0, 1, 2 or 3 segment swings, four equally spaced levels at 2.5 GBd and 5 Gb/s, and adjacent levels differ in one bit. The trained 100 ps spacing is what lines the three swings up in the light.

| Data bits (MSB, LSB) | Serialiser A, segments 1 and 2 | Serialiser B, segment 3 | Level in the light |
|---|---|---|---|
| 00 | 0 | 0 | 0 (three swings low) |
| 01 | 0 | 1 | 1 |
| 11 | 1 | 0 | 2 |
| 10 | 1 | 1 | 3 (three swings high) |

Serialiser B is a second `ser10` on the same LD with its own CKI branch. The branches of A and B are the same gated buffer in `ckin` (its first stage, then a NAND2 with the 16/32 inverter's drive), with A's enable tied high and B's on `pam4`, so they match in delay and load and B's clock is held in NRZ mode. Every segment has the same static select (`sel2`) at its retiming inputs. Segments 1 and 2 are tied to A and segment 3 follows `pam4`, so both trunks drive three selects on about 100 fF of wire. In NRZ mode A feeds all three segments as before, B's word flops are held at zero, and every NRZ row is met as before. The select adds about 70, 90 and 50 ps to the data path at tt, ss and ff (a scratch deck of the select on its loads), inside the retiming window. Training, the interpolators, the retiming, the post tap, the drivers and the 100 ps targets are the same in both modes. The logic takes a 40-bit word in PAM4 mode, symbol i with its MSB in `tx_word[2i]` and its LSB in `tx_word[2i+1]`, and splits it into the two 20-bit streams for two gearboxes. The PRBS7 generator and checker run on the 40-bit word.

At tt the lane bench also runs the whole transistor lane in PAM4 mode, on its own front part and training (`--pam4-at tt`). The RTL (`logicsim.pam4_record`) sets the trained codes with the post tap off, sets `pam4` and PRBS7, and records both serialisers' words and the pins. One deck drives the lane with them. The far end sums the three electrode inputs along the light, aligns on electrode 1 against stream A, places three slicers at the midpoints of the four level means at the one phase that maximises the smallest eye, decodes each symbol and feeds the bits to the RTL checker in PAM4 mode. A difference between the checker's count and the slicers' adds to the errors. It prints the three eye heights, the smallest as `pam4_eye_v`, the level means and `pam4_rlm`, the level separation mismatch ratio as IEEE 802.3 clause 120D defines it for PAM4 transmitters (no compliance is claimed). In CI the PAM4 deck runs at tt only. `make pam4-corners` runs the same deck at ss and ff outside CI, through `benches/pam4.py`, which is the lane bench's front part and the PAM4 deck alone. The model's PAM4 eye comes from the same pulse responses at every corner (`model` bench).

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Trained codes of segments 1, 2, 3 | 25, 29, 1 | 16, 20, 24 | 0, 4, 8 | | model and RTL |
| Bit errors of the optical sum, three slicers, RTL checker | 0 | 0 | 0 | 0 at tt (project row) | transistors, `pam4` |
| Symbols, bits compared | 133, 266 | 134, 268 | 133, 266 | at least 254 bits at tt (project row) | transistors, `pam4` |
| Three eyes, lowest first (V) | 1.79, 1.79, 1.79 | 1.564, 1.564, 1.564 | 2.056, 2.055, 2.055 | | transistors, `pam4` |
| Level means (V) | -2.686, -0.895, 0.895, 2.686 | -2.347, -0.782, 0.782, 2.347 | -3.091, -1.030, 1.031, 3.091 | | transistors, `pam4` |
| RLM | 1.0000 | 1.0000 | 0.9998 | at least 0.95 at tt (project row) | transistors, `pam4` |
| RLM | 1.000 | 1.000 | 1.000 | at least 0.95 (project row) | model, `model` |
| Model against transistors on the smallest eye (%) | 0.00 | 0.00 | 0.02 | at most 20 at tt (project row) | model and transistors, `pam4` |
| Power with the post tap off (mW) | 101.4 | 86.3 | 113.6 | | transistors, `pam4` |
| Energy a bit at 5 Gb/s (pJ) | 20.3 | 17.3 | 22.7 | | transistors, `pam4` |

The tt column comes from the clean-clone `.ci/run` of commit 6ef3c36, and the ss and ff columns from `make pam4-corners` on the tree of commit d66a7bb (the same deck, outside CI), which still had the SST slice from before its predrivers were balanced, so their power is about 2 mW low against the present slice. `make pam4-corners` was not run again. Each deck compares 133 or 134 symbols after 8 start symbols with no error, which proves the data path in PAM4 mode, not an error rate. The three segments of a run without mismatch are identical, so their swings match and the RLM reads 1 to within 0.0002. A swing mismatch between the segments lowers it: the model with device mismatch reads 0.987 to 0.997 over the five seeds at tt and at ss, and no transistor PAM4 run has mismatch. The eyes at the electrode inputs are nearly square, so each of the three optical eyes is nearly the whole step between two levels, and the model agrees within 0.1%. `doc/plots/eyes_pam4_tt.png` shows the optical eye of the CI run at tt, drawn by `scripts/plot_pam4_eye.py` (`make plots`).

### Power and energy a bit in both modes

| Mode | Bit rate | Power at tt, post tap off (mW) | Energy a bit (pJ) | Source |
|---|---|---|---|---|
| NRZ | 2.5 Gb/s | 99.0 | 39.6 | transistors, `lane` (`power_post_off_mw`) |
| NRZ, largest post setting | 2.5 Gb/s | 122.7 | 49.1 | transistors, `lane` (`power_mw`, row `power`) |
| PAM4 | 5 Gb/s | 101.4 | 20.3 | transistors, `pam4` (`pam4_power_mw`) |

PAM4 carries twice the bits at the same symbol rate. At tt it costs 2.4 mW more than NRZ with the post tap off, of which 1.1 mW is serialiser B's clock and shift register and 0.6 mW its clock branch, so its energy a bit is about half of NRZ's. The output stages draw the same 49.2 mW in both modes, because stream A, stream B and the NRZ data are each PRBS7 and change state on about half the bits.

### What training buys in the light

With segment 3 two codes (50 ps) off its trained code, the launch error rises from 0.033 UI to 0.112 UI late and 0.149 UI early, but the NRZ optical eye at the electrode inputs hardly moves: 5.372 V and 396.8 ps trained, 5.372 V and 395.3 ps late, 5.372 V and 398.8 ps early on transistors at tt (`make optical-offsets`, tree of commit 7f558e0), and within 0.001 V and 2 ps in the model at every corner. At the electrode input each step rises in about 80 ps and is flat for the rest of the 400 ps UI, so the three flat tops still overlap with one segment 50 ps off, and the sum stays open until two of the three segments have crossed. The eyes are drawn in `doc/plots/eyes_optical_tt.png` (`make optical-plot`). The lane prints `optical_eye_v` and `optical_width_ps` at every corner in NRZ mode, and `optical_agreement` holds the model against the transistors within 20% on the height.

## Logic implementation

The logic goes through the kit's stock OpenROAD flow (`$FLOW_HOME`, sky130hd) by `flow/run.sh`, with the design settings in `flow/config.mk` and the constraints in `flow/tx_logic.sdc`. The flow repairs the slow and fast corners together (`CORNERS = slow fast`, with `sky130_fd_sc_hd__ss_100C_1v60` and `sky130_fd_sc_hd__ff_n40C_1v95`), and the routed result is then timed with the parasitics that OpenRCX extracts with the platform's rules, one corner a session. With both corners loaded in one session, OpenSTA gives the divided logic clock the slow corner's latency at the fast corner too, so the flow's own final report lists hold and setup misses that no single corner has (for example -0.63 ns of hold at fast on a register write, against the slow corner's 0.98 ns clock-to-output of the divider, in the flow's final report of the `flow` bench run with `signoff sim` on the tree of commit 9da2308).

The SDC defines CKW at 4 ns on its port, the logic clock as CKW divided by two on the buffer after the divider's flop, and that clock forwarded on the `clk_logic` port. Every path has a 5% derate, early and late. The word leaves on `d` 0.4 to 2.0 ns after CKW's edge, which leaves the serialiser's load strobe 1.2 ns of setup and hold. The register, word and checker ports each give a quarter of the logic period to the logic outside. The reset and `bb` are asynchronous and keep a 4 ns bound. Two exceptions carry comments: the `word` register loads only at the CKW edges on which the logic clock rises, so paths into it from the logic clock have a multicycle of two, and the reset's release from its synchroniser has no removal check against the logic clock, because the divider is held in reset on that edge.

The `flow` bench runs it and prints the worst setup and hold slack at each corner and the detailed router's violations. A missing report or an unparsed line fails it. In the clean-clone `.ci/run` of commit 593b34c the routed logic had 2402 instances (275 flops) and 20080 um2 of cells in a 42040 um2 core, setup and hold slack of 0.236 and 0.398 ns at the slow corner and 1.398 and 0.101 ns at the fast one, and no route violation, the same figures as a run of the flow on its own outside CI. The bench took 4.6 minutes of that run on two cores (`FLOW_CORES`, default 2). `make flow` runs the same script into `build/flow`.

## Results

The figures below come from the latest clean-clone `.ci/run`, of commit 6ef3c36 on 2026-12-24 with an empty HOME and alone on the machine (`nproc` 8, 23.5 GB available). It passed 654 tests and exited 0 in 75.5 minutes and 330.7 CPU minutes. `signoff/pi.toml` ended SIGNOFF PASS beside the lane. `signoff/lane.toml` ended SIGNOFF OPEN: every row met except the interpolator's step, span, duty and missed-edge rows, each listed in `signoff/pending`, and all five planted faults were caught. This is the first run with the SST slice whose predrivers are balanced so that the two pads of an electrode switch together (design notes, driver). The interpolator's, serialiser's and retiming figures equal those of the run before, of commit 6241087, because no cell of their benches changed. The lane's and the model's figures moved by the slice's added delay and power. The datasheet (`doc/datasheet.md`) gives every row with its limit and source, the power by block and supply in both modes, and the launch budget at ss with mismatch, from this run. The lane and the model use the codes that the RTL training found on the model at each corner, and the lane's word flops carry the gearbox words of that same Icarus run. Transistors means transistor-level simulation of the hand-written netlists with estimated wire loads and of the interpolator's extracted netlist. Schematic means the hand-written netlists alone, and extracted the interpolator's extracted netlist alone, driven by the clock input's schematic. Model means the Python model with parameters from block simulations of those same netlists at that corner.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors, three electrode inputs | 0 | 0 | 0 | 0 | transistors, `lane` |
| PRBS7 bits compared at each electrode input | 179 | 179 | 179 | at least 127 | transistors, `lane` |
| RTL checker against the far-end sampler, differences | 0 | 0 | 0 | counted as errors | transistors and RTL, `lane` |
| Bang-bang reads wrong three codes either side of the trained edge | 0 | 0 | 0 | 0 (project row) | transistors, `lane` |
| Swing on a run of like bits, main tap only (Vppd) | 1.79 | 1.56 | 2.06 | at least 0.8 at ss | transistors, `lane` |
| Launch error after training, worst over segment, parity and direction (UI) | 0.032 | 0.015 | 0.049 | at most 0.15 | transistors, `lane` |
| Power at the largest post setting (mW) | 122.7 | 103.3 | 147.4 | at most 230 at tt | transistors, `lane` |
| of which the three output stages, on `vdda` (mW) | 71.5 | 56.7 | 92.0 | | transistors, `lane` |
| Power with the post tap off (mW) | 99.0 | 86.1 | 113.4 | | transistors, `lane` |
| Eye height at the electrode inputs, least (V) | 1.79 | 1.56 | 2.06 | | transistors, `lane` |
| Optical NRZ eye, the three electrode inputs summed along the light, height (V) and width (ps) | 5.371, 396.6 | 4.693, 395.7 | 6.175, 395.8 | | transistors, `lane` |
| Model against transistors on the optical eye height (%) | 0.01 | 0.00 | 0.01 | at most 20 (project row) | model and transistors, `lane` |
| Odd-even skew at electrodes 1, 2, 3 (ps) | 0.8, 2.2, 4.5 | 0.0, -3.3, -2.3 | 3.5, 4.1, 3.7 |
| Skew between the two pads of an electrode input, worst (ps) | 5.13 | 6.40 | 4.11 | at most 10 (project row) | transistors, `lane` |
| Differential within 10% of zero at a transition, median, worst electrode (ps) | 3.80 | 4.41 | 3.22 | | transistors, `lane` | | transistors, `lane` |
| Model against transistors on eye height (%) | 0.01 | 0.00 | 0.01 | at most 20 | model and transistors, `lane` |
| Model against transistors on launch (ps) | 1.09 | 1.07 | 0.32 | at most 10 (project row) | model and transistors, `lane` |
| Model against transistors on the odd-even skew (ps) | 1.04 | 1.22 | 1.09 | at most 3 (project row) | model and transistors, `lane` |
| Edge code, trained codes of segments 1, 2, 3 | 1; 25, 29, 1 | 24; 16, 20, 24 | 8; 0, 4, 8 | | model and RTL, `lane` |
| Training time from reset (us) | 15.41 | 15.41 | 15.41 | at most 40 | model and RTL, `model` |
| Stuck flop flagged, others trained | 1 | 1 | 1 | 1 | model and RTL, `model` |
| Launch error after training (UI) | 0.030 | 0.017 | 0.049 | at most 0.15 | model, `model` |
| Launch error with mismatch, five seeds (UI) | 0.027 to 0.087 | 0.030 to 0.123 | | at most 0.15 | model, `model` |
| Wake from idle with held codes (us) | 0.010 | 0.011 | 0.010 | 1 (stretch) | model and RTL, `model` |
| De-emphasis, post tap off (dB) | 0.000 | 0.000 | 0.000 | at most 0.2 | schematic, `driver` |
| De-emphasis, six slices (dB) | 12.00 | 12.00 | 12.01 | at least 6 | schematic, `driver` |
| S11 at each pad to 1.25 GHz (dB) | -26.5 | | | at most -10 at tt | schematic, `rl` |
| Interpolator INL on its clock input (degrees) | 4.23 | 2.71 | 6.61 | at most 9 at ss | extracted, `pi` |
| Interpolator INL with mismatch, five seeds (degrees) | 4.02 to 5.14 | 3.62 to 4.79 | | at most 9 | extracted, `pi` |
| Interpolator INL at ss, 1.71 V and -40 C (degrees) | | 4.46 | | at most 9 (project row) | extracted, `pi` |
| Quadrature at the interpolator's inputs (ps) | 1.44 | 0.93 | 1.20 | at most 10 (project row) | extracted, `pi` |
| Quadrature of the twelve branches on equal loads (ps) | 0.45 | 0.60 | 0.70 | at most 10 (project row) | schematic, `ser10` |
| Interpolator single-step and 4-code span error (ps) | 10.5, 12.5 | 7.0, 6.9 | 11.3, 21.1 | 8 (project rows, open) | extracted, `pi` |
| Serialiser and divider loop slack (ps) | 400 | 300 | 400 | at least 150 (project row) | schematic, `ser10` |
| Retiming setup, hold (ps) | 12.5, -4.1 | 18.0, -3.3 | 9.4, -4.9 | setup at most 50, hold -100 to 50 (project rows) | schematic, `retime` |
| Logic bench failures, unknown outputs after reset | 0, 0 | | | 0, 0 | RTL, `logic` |
| Setup, hold slack of the routed logic at the kit's slow corner (ns) | 0.158, 0.381 (one run) | | | at least 0 | routed logic, `flow` |
| Setup, hold slack of the routed logic at the kit's fast corner (ns) | 1.352, 0.144 (one run) | | | at least 0 | routed logic, `flow` |
| Detailed-route violations of the logic | 0 (one run) | | | 0 | routed logic, `flow` |
| PAM4 bit errors of the optical sum, bits compared | 0, 266 | | | 0, at least 254 at tt (project rows) | transistors, `pam4` |
| PAM4 RLM | 1.0000 | | | at least 0.95 at tt (project row) | transistors, `pam4` |
| PAM4 RLM | 1.000 | 1.000 | 1.000 | at least 0.95 (project row) | model, `model` |
| Model against transistors on the smallest PAM4 eye (%) | 0.00 | | | at most 20 at tt (project row) | model and transistors, `pam4` |

The lane deck with the post tap off checks 133 bits of PRBS7 at every electrode input after 8 start bits, and the deck at the largest post setting, which is there for the power figure, checks 46, so 179 bits a corner. That proves the data path, not a low error rate. The model's error-rate estimate, with the jitter and noise given under Model, is far below anything a simulation could count. The eye at an electrode input is nearly the whole swing, because it is the near end of a matched line, so the eye agreement says little about timing. The launch agreement compares the model's launch of segments 2 and 3 against segment 1 with the transistors', class by class, and the odd-even agreement each electrode's own skew.

The eyes of this run at the three corners are in `doc/plots/eyes_tt.png`, `eyes_ss.png` and `eyes_ff.png`, the optical PAM4 eye at tt in `doc/plots/eyes_pam4_tt.png`, the optical NRZ eye at tt beside the two offset runs in `doc/plots/eyes_optical_tt.png`, the training trace at tt in `doc/plots/training_tt.png`, the model's bathtub at tt in `doc/plots/bathtub_tt.png` and the channel's loss in `doc/plots/channel_loss.png`, all drawn by `make plots`. The datasheet's tables are written from the run's folders by `scripts/datasheet_tables.py`.

The lane's supplies are split by block group (`vddc_ckin`, `vddc_serialiser`, `vddc_interpolators`, `vddc_retime`, `vddc_predrivers` and `vdda`), all at the corner's supply, so the deck at the largest post setting prints the power of each group beside the total. At tt the output stages take 71.5 of the 122.7 mW, the clock input 13.3 mW, the interpolators 16.0 mW and the predrivers 15.1 mW, and the IP spends 49.1 pJ a bit. The predrivers took 13.1 mW before they were balanced for the pads' skew. The clock input's branches, sized for the drawn interpolator and for matching, cost 5.2 mW more than 4/8 branches would, and serialiser B's held branch, its flops and the six selects about 1.1 mW in NRZ mode. The power in the PAM4 mode and the energy a bit of both modes are under Optical PAM4 mode above.

Even bits leave on CKPI's falling edge, which comes from the second mixer's rising edge. The lane prints the odd-even skew of each electrode as `odd_even_skew_K_ps` (odd-bit crossings less even-bit crossings), and the model's as `model_odd_even_skew_K_ps`. The two agree within 1.3 ps at every corner, because the model times launches where CKPI crosses CKPIB, as the retiming and muxes switch, instead of at CKPI's own half-supply crossing, which put the model's odd bits 21 to 24 ps late. With device mismatch the duty still moves with the code, by up to 2.94% (23.5 ps) over the codes in one of five seeds at ss in the `pi` bench, and the lane has no mismatch run.

The lane also reads each electrode input pad by pad. `pad_skew_ps` is the largest mean distance between the two pads' crossings of their own mid levels, over the three electrodes and both data directions, and `zero_dwell_ps` the largest median time a transition of the differential spends within 10% of its amplitude around zero. For example, a pair whose rising pad crosses 55 ps before its falling pad holds both pads high for about that long at every transition, so the common mode jumps and the differential lingers near zero. That was the driver before its predrivers were balanced (about 55 ps and 17 ps at tt on the `driver` bench). The clean-clone run reads 5.13, 6.40 and 4.11 ps of skew and 3.80, 4.41 and 3.22 ps of dwell at tt, ss and ff. At 1.71 V and -40 C the lane reads 30.5, 12.1 and 6.1 ps of skew at ss, tt and ff (`make cold-lane`, `doc/crossed_corners.md`), because there the interpolator's CKPI and CKPIB cross below half supply and the muxes pass a high before a low. That stands in `signoff/pending` (`pad_skew_cold`). With device mismatch the pads part further: the row `pad_skew_mismatch_ss` holds the `driver` bench's skew over the five locked seeds at ss within 10 ps as a magnitude. Each driver device now sets the kit's `mult` beside `m`, since the kit scales mismatch by 1/sqrt(l w mult) and a ten-slice device with `m` alone drew one slice's mismatch; the five seeds then read -6.67, 1.27, 7.24, -3.80 and -3.81 ps (schematic driver, `signoff sim signoff/lane.toml driver --corner ss --samples 5`, against -7.80 to 14.61 ps before).

Four planted faults are run by the lane's sign-off, each as a patch on a copy of the project: swapped post-tap inputs of the SST slices (`deemph_max` must fail), a weight decoder one step off in the logic (`logic_bench` must fail), the LSB sent to serialiser B without its Gray coding in PAM4 mode (`logic_bench` must fail, on its Gray-mapping, mode-change and symbol-error cases), and segment 1's Q and QB clock buffers fed from each other's clock in `ckin`, which turns that interpolator's phase curve backwards (the `ser10` bench's `ckin_branch_quadrature` must fail, because that segment's CQ then rises three quarters of a period after CI, 400 ps off). The fifth, in the interpolator's layout script, must fail LVS in `signoff/pi.toml`.

### CPU time

CI may get a machine with two cores, where a run must end within 120 minutes. Two cores hold 240 CPU minutes in that time at perfect packing, and one tree's CPU time has moved by a third from one clean-clone run to the next here, so a whole run may spend at most 160 CPU minutes. `.ci/run` times each of its steps and prints the table below from the CPU seconds that every bench run prints (`cpu_s`, `scripts/cpu_table.py`), so the rows add up to the run's total. The row of signoff's own work is the rest of a configuration's time: netlisting, DRC, LVS and extraction, and the deck benches' post scripts. The clean-clone run of commit 5c1c534 spent 315.8 CPU minutes and 70.8 minutes on 8 cores (`nproc` 8), against the specification's aim of 30 minutes and those 160 CPU minutes, so `ci_time` stays in `signoff/pending`.

| Part | Runs | CPU minutes |
|---|---|---|
| `lane`, with the PAM4 deck at tt | tt, ss, ff | 113.6 |
| `model`, nominal and ten mismatch samples | tt, ss, ff; five seeds at tt and at ss | 123.3 |
| `pi` | tt, ss, ff, ss at -40 C, five seeds at tt and at ss | 47.3 |
| `flow` | once | 9.5 |
| `ser10`, `driver`, `retime`, `rl`, `logic` | every corner | 9.4 |
| faults: `ser10` three times, `driver` three times, `logic` twice | | 6.8 |
| signoff's own work and post scripts in `signoff/lane.toml` | | 0.7 |
| `signoff/pi.toml`: the `pi` bench at ss, and DRC, LVS and extraction | | 3.5 |
| tests | | 1.9 |
| system packages, build and layout | | 0.0 |
| total | | 315.8 |

The latest clean-clone run, of commit 4dfc6b4 on 2026-12-25 with an empty HOME (`nproc` 8, 23.5 GB available, three lane benches at a time), passed 711 tests and exited 0 in 57.4 minutes and 247.9 CPU minutes: the lane 76.7, the model 100.7, the `pi` runs 41.3 (now 16, with the cold points at tt and ff that `pi_inl_cold`, `pi_missed_edges_cold` and `pi_duty_cold` read) and 2.2 in `signoff/pi.toml`, the flow 8.6, the short benches and the faults 16.0, signoff's own work 0.8 and the tests 1.8. Its open `pi` rows read the figures that `signoff/pending` records; the drawn current-mode interpolator (`make pi-cm-drawn`) runs outside CI. The two cold points at tt and ff add two `pi` runs of 3.32 and 2.93 CPU minutes, and no cut pays for them yet. It stays above the 30 minutes and the 160 CPU minutes, so `ci_time` stays pending. The run of commit a44746c, whose decks are the same, took 93.7 minutes and 281.2 CPU minutes while other runs shared the host and left room for two lane benches at a time, and the run of commit 45950b9 took 65.4 minutes and 290.8 CPU minutes.

| Part, run of commit 4dfc6b4 | Runs | CPU minutes |
|---|---|---|
| `lane`, with the PAM4 deck at tt | tt, ss, ff | 76.7 |
| `model`, nominal and ten mismatch samples | tt, ss, ff; five seeds at tt and at ss | 100.7 |
| `pi` | tt, ss, ff, each at 1.71 V and -40 C too, five seeds at tt and at ss | 41.3 |
| `flow` | once | 8.6 |
| `ser10`, `driver`, `retime`, `rl`, `logic` | every corner, and `driver` over five seeds at ss | 9.7 |
| faults: `ser10` three times, `driver` three times, `logic` twice | | 6.3 |
| signoff's own work and post scripts in `signoff/lane.toml` | | 0.6 |
| `signoff/pi.toml`: the `pi` bench at ss, and DRC, LVS and extraction | | 2.4 |
| tests | | 1.8 |
| system packages, build and layout | | 0.0 |
| total | | 247.9 |

The run of commit 6ef3c36 spent 330.7 CPU minutes and 75.5 minutes on the decks of commit 5c1c534: 103.2 in the lane (41.2, 24.1 and 38.0 at tt, ss and ff), 138.5 in the model (129.1 in the ten samples) and 54.9 in the `pi` runs. The commits between the two runs change no deck and no cell, only the `pi` bench's post script, its reader in `sim/pisweep.py`, tests and documents, so the 14.9 minutes between them are this host's spread from run to run.

The run of commit 6241087 spent 320.8 CPU minutes on the same decks, 9.9 fewer, although the balanced slice adds no device and no deck. The mismatch samples took 9.7 minutes more and the `pi` runs, which hold no slice, 5.1 more, while the lane took 5.1 fewer. A sample spends most of its time in interpolator decks without the slice, so the difference is mostly the run-to-run spread of this host. The run of commit 6b6cd2d spent 321 CPU minutes with the PAM4 deck in a bench of its own, and a run of the tree in between, with device bypass in every deck, 232.5 before it stopped at ff. The CPU time of the same decks moves by a third between runs here, so the table says where the time goes more than what a cut saved. In the run of commit 6ef3c36 the ten mismatch samples of the model took 39% of the run and the lane 31%. A sample spends 86% of its time in its four interpolator decks, each 22 ns of three segments on their loads, at about 7 CPU s a simulated ns (design notes, "Sign-off time", with every deck kind at tt and ss).

The cuts of this tree keep every figure to its printed digits: the lane decks include the four kit cells that the logic side uses instead of the whole library (14 s off each lane deck's set-up), and the PAM4 deck runs in the lane bench at tt, on its front part and training. Device bypass took 14 to 15% off the interpolator and lane decks with every crossing within 0.3 ps at tt, but at ff the interpolator never settled after its enable, so it was dropped. `.ci/run` takes the lane's job count from `scripts/signoff_jobs.sh`, from `nproc` and the memory that the lane decks (3.5 GB) and the mismatch quadrant decks (2.0 GB) measure: 3 benches at a time on 8 cores with 24 GB, 2 on 2 cores, with `signoff/pi.toml` one job at a time beside them. With 3 benches instead of 4 the run took 72.2 minutes instead of 64.4.

Every row that is still open, and every part of the specification not built yet, is listed in `signoff/pending`.

## Folders

| Folder | What it holds |
|---|---|
| `spice/` | the hand-written subcircuits, one block a file, and the segment and lane that connect them |
| `rtl/` | the synthesisable SystemVerilog of the logic |
| `layout/` | the klayout.db script of each drawn block |
| `model/` | the model as equations: channel fit, eye by superposition, bang-bang flop, interpolator phase against code, optical sum and PRBS7 |
| `sim/` | what runs simulators and measures their waveforms: the block decks and their readers (`blocks.py`), the RTL under cocotb (`logicsim.py`), the far-end sampler and power readers (`farend.py`) and the `pi` bench's sweep reader (`pisweep.py`) |
| `benches/` | the ngspice decks and the scripts of each bench that signoff runs |
| `signoff/` | the sign-off configurations, the locked limits and `pending` |
| `sweeps/` | configurations of the longer runs outside CI, which make targets start |
| `flow/` | the OpenROAD flow script, its settings and the constraints |
| `scripts/` | plots, the datasheet tables and the CI job count |
| `tests/` | the tests, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | the datasheet, design notes, design review, crossed corners and plots |

## Running it

The project needs the `signoff` command, the sign-off tool of this flow. It is not part of this repository. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`, which is not a sign-off.

On a fresh machine with the SKY130 PDK (`$PDK_ROOT`) and `signoff`, two commands do all the set-up. Each installs the Debian packages it needs (ngspice and Icarus Verilog, where they are missing) and the Python packages.

| Command | What it does |
|---|---|
| `make lane` | runs the whole transistor lane at typical, with its block decks, training and the PAM4 deck (about 43 CPU minutes, 25 minutes on four cores) |
| `make test` | runs the tests |

Other targets: `make bench BENCH=pi CORNER=ss` runs one bench at one corner, `make flow` runs the logic through the OpenROAD flow into `build/flow` (`$FLOW_HOME` must hold the flow), `make build` makes the generated channel netlist again and compares it with the committed one, `make layout` draws the interpolator into `build/gds/pi.gds` and the current-mode one into `build/gds/pi_cm.gds` (with `$PYTHON_EXE`, which has the `klayout` module), `make signoff` runs the whole sign-off of `signoff/lane.toml` and `signoff/pi.toml` (every bench at every corner and the planted faults, as many benches at a time as `scripts/signoff_jobs.sh` finds cores and memory for, because a lane deck holds about 3.5 GB), `make crossed` runs the short benches and the model bench at the crossed corners and rewrites `doc/crossed_corners.md`, `make pi-drive` runs the interpolator on its clock input beside one on 50 ohm sources at codes 0 to 8 and prints the crossings of their selects, ramps and mix nodes, `make pam4-corners` runs the PAM4 bench at ss and ff into `build/pam4`, `make cold-lane` runs the whole lane at ss, tt and ff at 1.71 V and -40 C into `build/cold_lane` and prints its launch, odd-even and pad figures, `make pi-cm` runs the current-mode interpolator (`spice/pi_cm.sp`, not yet in the lane) on the `pi` bench at the eight points of the cold-end table, with the reference at 40 and 60 uA, over five seeds at ss, with code 0 held after the enable, with two and three periods a code and at 1.78 and 1.82 V, one run a folder under `build/pi_cm`, and writes `doc/pi_cm_table.md`, `make pi-cm-drawn` draws the current-mode interpolator, runs its DRC, LVS, extraction and planted slip and the `pi` bench on its extracted netlist at tt, ss and ff and at 1.71 V and -40 C on each, into `build/pi_cm_drawn`, `make optical-offsets` runs the lane's main deck at tt with segment 3 two codes late and two codes early and `make optical-plot` draws their optical eyes, and `make plots` redraws the plots in `doc/plots/`. `.ci/run` installs what it needs, runs the tests, the build and the layout, then the whole sign-off of every configuration in `signoff/` side by side, and prints the open items. Magic and Netgen must be on the path for the interpolator's DRC and LVS.

The Python packages are numpy, scipy, scikit-rf, matplotlib, pytest and cocotb (`requirements.txt`).

## Benches

| Bench | Kind | What it runs | Figures |
|---|---|---|---|
| `lane` | `benches/lane.py` | the model's block decks and the word clock run, training of the RTL on the model, then a short bang-bang deck and the whole lane with the recorded pins and gearbox words through ten kit flip-flops, pads and channels, as two decks side by side (post tap off, largest post setting), and at tt the lane in PAM4 mode on both serialisers' words from the RTL, its optical sum sliced at three levels and checked by the RTL checker | `bits`, `errors`, `bang_bang_errors`, `swing_vppd`, `launch_error_ui`, `power_mw`, `eye_error_pct`, `launch_model_ps`, `odd_even_model_ps`, `pad_skew_ps`, `zero_dwell_ps`, `optical_eye_v`, `optical_width_ps`, `optical_error_pct`, `power_post_off_mw`, codes, eye heights, odd-even skews of the model and the transistors, and at tt `pam4_errors`, `pam4_bits`, `pam4_eye_K_v`, `pam4_eye_v`, `pam4_rlm`, `pam4_eye_error_pct`, `pam4_power_mw`, `pam4_energy_pj` |
| `model` | `benches/model_bench.py` | the block decks, the model, training of the RTL on it, a training with one flop stuck, and wake | `train_us`, `stuck_flagged`, `launch_error_ui`, `wake_us`, offsets, path delays, eye heights, `optical_eye_v` and `optical_width_ps` (trained and with segment 3 two codes late and early), `pam4_eye_v`, `pam4_rlm` |
| `logic` | `benches/logic.py` | the RTL in Icarus around the bang-bang model: training cases, watchdog, pins, gearbox, registers, PRBS7 | `failures`, `reset_unknown` |
| `flow` | `benches/flow.py` | the logic through the kit's stock OpenROAD flow (`flow/run.sh`), then timed one corner a session | `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_fast_ns`, `route_violations` |
| `pi` | `benches/pi.sp` | the interpolator on segment 1's branch of `ckin`, with the lane's wire and CKPI loads, through its 32 codes, crossing every quadrant boundary both ways | `quadrature_error_ps` (at the cell's inputs), `inl_deg`, `span3_ps`, `span4_ps`, `span7_ps`, `span8_ps`, `dnl_ps`, `duty_pct`, `duty_range_pct`, `pair_cross_pct` (the largest distance from half supply of a crossing of CKPI with CKPIB, in percent of the supply), `missed_edges` (CKPI periods outside 800 ps plus or minus two steps), `mix_high_frac` and `mix_low_frac` (the mix nodes' swing for their worst code, in parts of the supply), `power_mw` (interpolator and bias), `load_power_mw` (clock input and loads) |
| `ser10` | `benches/ser10.sp` | clock input, divider and both serialisers with a period scan, serialiser B run and then held | `t_ser_ps`, `t_ser_min_ps`, `loop_slack_ps`, `quadrature_error_ps` (a segment's CQ, CIB or CQB edge against its quarter of the period after CI, every branch on an equal 50 fF), `ser10b_errors`, `ser10b_held_edges` |
| `retime` | `benches/retime.sp` | retiming flops with the data edge swept against CKPI | `setup_ps`, `hold_ps`, `clk_to_mux_ps` |
| `driver` | `benches/driver.sp` | retime, muxes, SST, pads and channel, post tap off and at six slices | `deemph_off_db`, `deemph_max_db`, `pad_skew_ps` and `zero_dwell_ps` (post tap off) |
| `rl` | `benches/rl.sp` | ac at each pad, data high, data low and idle | `s11_db` |

The lane bench runs the same block decks as the model bench, and trains the RTL on the model in Icarus (`sim/logicsim.py`). That run then writes CODEk to three codes below and three above each edge code, sets the trained codes with POST 0 and PRBS7 on, and then POST 6. It records the pins that the logic drives at each step and the gearbox words. A short deck of the whole lane holds the lower codes, then the upper ones, and each transistor bang-bang flop must read 0 and then 1. It runs after the first of the two data decks ends, so that no more than two lane decks are in memory at once. A mismatch counts as an error. The two data decks drive the code, post and enable pins from the record, and the word flops carry the recorded words. The far-end sampler (`sim/farend.py`) aligns once on electrode 1 and checks electrodes 2 and 3 at the same bit index, 100 and 200 ps later, so a segment one UI off shows as errors. Its decisions at each electrode also go through the RTL checker, and a difference between the two counts adds to the errors. Swing, launch error and eye height come from the post-off deck and power from the other. The lane decks, the block decks and the `pi` sweep use KLU (`.options klu`), which halved the lane decks' CPU time with every figure unchanged and cut the block decks' by a third. The `pi` sweep also runs at a 10 ps step, where its INL moved by at most 0.14 degrees against 5 ps.

A transistor run proves no low error rate: the lane compares a few hundred bits, and ngspice's devices have no noise in transient.
