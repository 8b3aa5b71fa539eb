# Three-segment NRZ modulator driver

This IP drives the three segments of a travelling-wave modulator electrode at 2.5 Gb/s NRZ, in SKY130 at 1.8 V. A 20-bit word comes in at 125 MHz and leaves on three pairs of electrode pads. Every segment has its own phase interpolator, so each launch can be placed in 25 ps steps, and the launches are set 100 ps apart, the optical delay between segments, so the three electrical waves follow the light down the device. Clocking is half rate: the bench supplies 1.25 GHz quadrature clocks and a 50 uA reference current.

Every block is a transistor-level SPICE subcircuit on the SKY130 PDK and is simulated in ngspice 45. The channel of each segment (pad, 1 nH bond wire, 50 ohm per side electrode line with 4 dB of loss at 1.25 GHz and its termination) is our own scikit-rf model.

```
 d[9:0] from the logic                                 per segment k = 1..3
 ──> ser10 ──SE, SO (1.25 Gb/s each)──┬──> retime ──> mux2 (main, post) ──> sst ──> pad ──> bond wire ──> electrode k
       ^ LD, CKI                      │       ^ CKPIk                           ^ post_k
   div5 <── CKI                       │       pi <── I, Q, IB, QB, code k, bias
   ckin <── I, Q, IB, QB (bench)      └──> bbpd (CKI against CKPIk) ──> bb_k
```

| Cell | File | Function |
|---|---|---|
| `ckin` | `spice/ckin.sp` | receives the four clock phases and drives matched branches to `div5`, `ser10` and the segments |
| `div5` | `spice/div5.sp` | divides CKI by five into the 250 MHz word clock and the load strobe |
| `ser10` | `spice/ser10.sp` | 10:2 shift register, `d[0]` first, SE with the even bits and SO with the odd bits |
| `bias` | `spice/bias.sp` | cascoded mirrors from the 50 uA reference to the three interpolators |
| `pi` | `spice/pi.sp` | 32-step interpolator: quadrant select, eight-unit weighted mixing, gated output buffer |
| `retime` | `spice/retime.sp` | samples SE and SO on CKPI and makes the main and one-UI post streams |
| `mux2` | `spice/mux2.sp` | 2:1 mux selected by CKPI, four a segment |
| `sst` | `spice/sst.sp` | 16 source-series-terminated slices a side, six of which can carry the inverted post tap |
| `bbpd` | `spice/bbpd.sp` | sense-amplifier flop that samples the local CKI with CKPI |
| `pad` | `spice/pad.sp` | pad metal and ESD diodes, about 200 fF |

`spice/segment.sp` and `spice/lane.sp` connect the cells and hold the estimated wire loads. Every branch of a clock and of SE and SO to a segment has the same length and load.

## Results

All figures below come from transistor-level simulation of the schematics (no block is drawn yet), in the whole `signoff run signoff/lane.toml` that `.ci/run` makes on a clean clone of this revision (2026-12-20, about 30 minutes on 8 cores). The ngspice runs are deterministic, and two such runs gave the same figures. The lane's codes come from a sweep of the transistor interpolator at each corner, not from training, which is not built yet.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors, three electrode inputs | 0 | 0 | 0 | 0 | schematic, `lane` |
| PRBS7 bits compared at each electrode input | 266 | 266 | 266 | at least 127 | schematic, `lane` |
| Bang-bang reads wrong at three codes either side of the edge | 0 | 0 | 0 | 0 (project row) | schematic, `lane` |
| Swing on a run of like bits, main tap only (Vppd) | 1.79 | 1.56 | 2.06 | at least 0.8 at ss | schematic, `lane` |
| Launch error relative to segment 1 (UI) | 0.012 | 0.044 | 0.048 | at most 0.15 | schematic, `lane` |
| Power at the largest post setting (mW) | 98.4 | 80.9 | 121.9 | at most 230 at tt | schematic, `lane` |
| Codes of segments 1, 2, 3 (edge code) | 31, 3, 7 (8) | 26, 30, 2 (3) | 5, 9, 13 (13) | | schematic, `lane` |
| De-emphasis, post tap off (dB) | 0.003 | 0.001 | 0.007 | at most 0.2 | schematic, `driver` |
| De-emphasis, six slices (dB) | 12.00 | 11.97 | 12.00 | at least 6 | schematic, `driver` |
| S11 at each pad to 1.25 GHz (dB) | -26.5 | | | at most -10 at tt | schematic, `rl` |
| Interpolator INL (degrees) | | 2.41 | | at most 9 at ss, extracted | schematic, `pi` |
| Interpolator INL with mismatch, five seeds (degrees) | 5.3 to 7.8 | | | at most 9 | schematic, `pi` |
| Interpolator 4-code span error (ps) | 16 to 25 with mismatch | 10.5 | | 10 (goal) | schematic, `pi` |
| Serialiser t_ser, latest output (ps) | 274 | 348 | 209 | | schematic, `ser10` |
| Serialiser and divider loop slack (ps) | at least 400 | 300 | at least 400 | at least 150 (project row) | schematic, `ser10` |
| Retiming setup, hold (ps) | 12.5, -4.1 | 18.0, -3.3 | 9.4, -4.9 | setup at most 50 (project row) | schematic, `retime` |
| Model against transistors on eye height | | | | at most 20% | not built |
| Training time, stuck segment flagged, launch with mismatch | | | | 40 us, 1, 0.15 UI | not built |

The lane checks 266 bits at each electrode input at each corner, 133 with the post tap off and 133 at the largest post setting. That proves the data path, not a low error rate. The eyes at typical are in `doc/plots/eyes_tt.png` and the channel's loss in `doc/plots/channel_loss.png`.

Odd bits leave on CKPI's other edge, so the interpolator's duty error moves them against the even bits. The lane prints this as `odd_even_skew_K_ps` (odd-bit crossings less even-bit crossings, rising and falling taken apart). In the run above it reads -4.6, -20.3 and -7.8 ps at tt, 13.6, 3.7 and 13.3 ps at ss, and -50.9, -18.1 and -49.2 ps at ff, for electrodes 1, 2 and 3. The launch row averages all transitions and stays well within its limit, but the differences between segments, up to 33 ps at ff, exceed the 5 ps of duty error between segments that the launch budget allows. This stands open in `signoff/pending`.

Every row that is still open, and every part of the specification not built yet, is listed in `signoff/pending`.

## Running it

The project needs the `signoff` command, the sign-off tool of this flow. It is not part of this repository. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`, which is not a sign-off.

On a fresh machine with ngspice, the SKY130 PDK (`$PDK_ROOT`) and `signoff`, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages and runs the whole transistor lane at typical (about 25 minutes on two cores) |
| `make test` | installs the Python packages and runs the tests |

Other targets: `make bench BENCH=pi CORNER=ss` runs one bench at one corner, `make build` makes the generated channel netlist again and compares it with the committed one, `make signoff` runs the whole sign-off (every bench at every corner, about 30 minutes on 8 cores), and `make plots` redraws the plots in `doc/plots/` from the model and from the last typical lane run. `.ci/run` runs the tests, the build and the whole sign-off, and prints the open items.

The Python packages are numpy, scipy, scikit-rf, matplotlib and pytest (`requirements.txt`).

## Benches

| Bench | Kind | What it runs | Figures |
|---|---|---|---|
| `lane` | `benches/lane.py` | the interpolator sweep at the corner, the word clock timing, then the whole lane with PRBS7 through ten kit flip-flops, pads and channels, as two decks side by side (post tap off, largest post setting) | `bits`, `errors`, `bang_bang_errors`, `swing_vppd`, `launch_error_ui`, `power_mw`, codes, eye heights, odd-even skews |
| `pi` | `benches/pi.sp` | the interpolator through its 32 codes | `inl_deg`, `span4_ps`, `span8_ps`, `dnl_ps`, `duty_pct` |
| `ser10` | `benches/ser10.sp` | clock input, divider and serialiser with a period scan | `t_ser_ps`, `t_ser_min_ps`, `loop_slack_ps` |
| `retime` | `benches/retime.sp` | retiming flops with the data edge swept against CKPI | `setup_ps`, `hold_ps`, `clk_to_mux_ps` |
| `driver` | `benches/driver.sp` | retime, muxes, SST, pads and channel, post tap off and at six slices | `deemph_off_db`, `deemph_max_db` |
| `rl` | `benches/rl.sp` | ac at each pad, data high, data low and idle | `s11_db` |

The lane bench finds its codes from a sweep of the transistor interpolator at the corner. Segment 1 goes to the code nearest 580 ps after CKI, and segments 2 and 3 to the codes nearest 100 and 200 ps after the phase that segment 1 got, so the middle segment sits near 680 ps, the middle of the retiming window common to ss and ff (from t_ser at ss plus setup, 366 ps, to 800 ps plus t_ser at ff less hold, 1000 ps). Before the data starts, each segment is set three codes below and then three above its edge code (the code nearest the CKI rising edge), and its transistor bang-bang flop must read 0 and then 1. A mismatch counts as an error. The far-end sampler (`model/farend.py`) aligns once on electrode 1 and checks electrodes 2 and 3 at the same bit index, 100 and 200 ps later, so a segment one UI off shows as errors. The post tap off and the largest post setting run as two decks side by side, each with its own start. In each, the first 40 bits are not checked and at least 127 are checked after them. Swing, launch error and eye height come from the first deck and power from the second.

A transistor run proves no low error rate: the lane compares a few hundred bits, and ngspice's devices have no noise in transient.
