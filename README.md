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

RESULTS_TABLE

## Running it

The project needs the `signoff` command, the sign-off tool of this flow. It is not part of this repository. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`, which is not a sign-off.

On a fresh machine with ngspice, the SKY130 PDK (`$PDK_ROOT`) and `signoff`, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages and runs the whole transistor lane at typical (about 30 minutes of one core) |
| `make test` | installs the Python packages and runs the tests |

Other targets: `make bench BENCH=pi CORNER=ss` runs one bench at one corner, `make build` makes the generated channel netlist again and compares it with the committed one, `make signoff` runs the whole sign-off (every bench at every corner, about 40 minutes on 8 cores), and `make plots` redraws the plots in `doc/plots/` from the model and from the last typical lane run. `.ci/run` runs the tests, the build and the whole sign-off, and prints the open items.

The Python packages are numpy, scipy, scikit-rf, matplotlib and pytest (`requirements.txt`).

## Benches

| Bench | Kind | What it runs | Figures |
|---|---|---|---|
| `lane` | `benches/lane.py` | the interpolator sweep at the corner, the word clock timing, then the whole lane with PRBS7 through ten kit flip-flops, pads and channels | `bits`, `errors`, `bang_bang_errors`, `swing_vppd`, `launch_error_ui`, `power_mw`, codes, eye heights |
| `pi` | `benches/pi.sp` | the interpolator through its 32 codes | `inl_deg`, `span4_ps`, `span8_ps`, `dnl_ps`, `duty_pct` |
| `ser10` | `benches/ser10.sp` | clock input, divider and serialiser with a period scan | `t_ser_ps`, `t_ser_min_ps`, `loop_slack_ps` |
| `retime` | `benches/retime.sp` | retiming flops with the data edge swept against CKPI | `setup_ps`, `hold_ps`, `clk_to_mux_ps` |
| `driver` | `benches/driver.sp` | retime, muxes, SST, pads and channel, post tap off and at six slices | `deemph_off_db`, `deemph_max_db` |
| `rl` | `benches/rl.sp` | ac at each pad, data high, data low and idle | `s11_db` |

The lane bench finds its codes from a sweep of the transistor interpolator at the corner: the middle segment is placed at 680 ps after CKI, the middle of the retiming window common to ss and ff, and the outer segments at 580 and 780 ps. Before the data starts, each segment is set three codes below and then three above its edge code (the code nearest the CKI rising edge), and its transistor bang-bang flop must read 0 and then 1. A mismatch counts as an error. The far-end sampler (`model/farend.py`) aligns once on electrode 1 and checks electrodes 2 and 3 at the same bit index, 100 and 200 ps later, so a segment one UI off shows as errors. The first 40 bits are not checked. At least 127 bits are then checked with the post tap off and 127 more at the largest post setting, where the power is measured.

A transistor run proves no low error rate: the lane compares a few hundred bits, and ngspice's devices have no noise in transient.
