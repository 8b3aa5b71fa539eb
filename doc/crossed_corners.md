# Crossed corners

The lane is signed off at three corners: tt (1.8 V, 27 C), ss (1.71 V, 95 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low). The specification allows any supply from 1.71 to 1.89 V and any temperature from -40 to 95 C, so slow transistors can also meet the cold end, and fast transistors can meet the hot end at low supply. The kit's resistor and capacitor corner can also fall against the transistor corner. We run each block's shortest testbench once at four such crossings, outside CI. The crossings are `ss_cold` (ss transistors at -40 C), `ff_hot_low_vdd` (ff transistors at 1.71 V and 95 C), `ss_rc_low` (ss transistors with resistors and capacitors low) and `ff_rc_high` (ff transistors with resistors and capacitors high). Each keeps the rest of its sign-off corner, and the results table lists them in full.

## Running

`make crossed` runs the tests of the table script, then one `signoff sim` per corner on the benches `ser10`, `retime`, `pi`, `driver`, `rl` and `model`, with `--samples 0 -j 2` and its own folder `build/crossed/CORNER`. The configuration `sweeps/crossed.toml` includes `signoff/lane.toml`, so the benches, cells and rows are the ones CI runs, and only the four corners are its own. `scripts/crossed_table.py` then reads each folder's `spec/values.csv` for the figures that have a row, and the bench logs for the others, and rewrites the results below. The target took 39 minutes on two cores on 2026-12-22, most of it in the model bench.

Every figure is from transistor-level simulation in ngspice, of the schematics and of the interpolator's extracted netlist (the configuration gives `pi` its layout, as CI does). Mismatch is left out, so each bench runs once at each corner, and a row with `at` (such as `pi_inl_cold`) is judged on its own runs, not in this table.

| Bench | Cells | Figures |
|---|---|---|
| `ser10` | `ckin`, `div5`, `ser10` | latest and earliest output delay (t_ser), loop slack |
| `retime` | `retime`, `mux2` | setup, hold, clock to mux output |
| `pi` | `pi` (extracted) on `ckin` with the lane's loads, `bias` | INL, quadrature at its inputs, 4- and 8-code span errors, largest step error, duty error and its range over the codes, CKPI periods outside the window |
| `driver` | `retime`, `mux2`, `sst`, `pad`, channel | de-emphasis with the post tap off and at six slices |
| `rl` | `sst`, `pad` | S11 at each pad up to 1.25 GHz |
| `model` | every cell, one instance of each segment's blocks (no mismatch) | bang-bang offsets, training time, stuck flag, launch error (model) |

The bang-bang flops (`bbpd`) are covered by the `model` bench, whose block decks hold a flop with a clock sliding past CKI (its offset), an interpolator on its real loads driven by `ckin`, and an output path, and which then trains the RTL on the model built from them. Its figures come from the model, with parameters from transistor simulation at the crossing.

A figure is "met" or "missed" against the project's row or the specification's limit. The return loss limit is set at typical and the INL limit at the slow corner, and the crossings are held to the same numbers. A figure without a row is marked "no row" and is shown for comparison. Note that `signoff sim` exits with 1 when a row is missed, so that exit alone does not fail a corner. A figure is marked "failed" when it is missing or unreadable, when signoff kept no row values for its bench, or when the corner was not run or exited non-zero with nothing missed. The target then exits non-zero after writing the table.

## Results

<!-- crossed table start -->
Schematic runs finished 2026-12-23 02:52 UTC at revision b82e8e5.

| Corner | Process, supply, temperature, passives | signoff exit |
|---|---|---|
| `ss_cold` | ss, 1.71 V, -40 C, res high, cap high | 1 |
| `ff_hot_low_vdd` | ff, 1.71 V, 95 C, res low, cap low | 1 |
| `ss_rc_low` | ss, 1.71 V, 95 C, res low, cap low | 1 |
| `ff_rc_high` | ff, 1.89 V, -40 C, res high, cap high | 1 |

| Bench | Figure | Row and limit | `ss_cold` | `ff_hot_low_vdd` | `ss_rc_low` | `ff_rc_high` |
|---|---|---|---|---|---|---|
| `ser10` | `t_ser_ps` | none | 329.46, no row | 256.126, no row | 332.61, no row | 199.851, no row |
| `ser10` | `t_ser_min_ps` | none | 307.934, no row | 240.67, no row | 312.852, no row | 186.358, no row |
| `ser10` | `loop_slack_ps` | ser10_slack: at least 150 | 250, met | 400, met | 250, met | 400, met |
| `retime` | `setup_ps` | retime_window: at most 50 | 17.887, met | 14.868, met | 17.952, met | 9.398, met |
| `retime` | `hold_ps` | retime_hold: at least -100 and at most 50 | -4.789, met | -1.741, met | -3.264, met | -4.899, met |
| `retime` | `clk_to_mux_ps` | none | 188.759, no row | 139.736, no row | 184.693, no row | 115.484, no row |
| `pi` | `inl_deg` | pi_inl: at most 9 | 4.395, met | 2.854, met | 2.717, met | 6.563, met |
| `pi` | `span4_ps` | pi_span4: at most 8 | 16.21, missed | 9.83, missed | 6.99, met | 20.85, missed |
| `pi` | `span8_ps` | pi_span8: at most 8 | 2.57, met | 2.76, met | 3.97, met | 1.81, met |
| `pi` | `dnl_ps` | pi_dnl: at most 8 | 8.15, missed | 6.43, met | 7.1, met | 11.21, missed |
| `pi` | `duty_pct` | none | 7.43, no row | 1.64, no row | 1.45, no row | 3.15, no row |
| `pi` | `duty_range_pct` | pi_duty_range: at most 0.6 | 1.39, missed | 0.38, met | 1.06, missed | 0.34, met |
| `pi` | `missed_edges` | pi_missed_edges: at most 0 | 2, missed | 1, missed | 1, missed | 0, met |
| `driver` | `deemph_off_db` | deemph_off: at most 0.2 | 0.011, met | 0, met | 0.002, met | 0.005, met |
| `driver` | `deemph_max_db` | deemph_max: at least 6 | 11.992, met | 11.975, met | 11.925, met | 12.024, met |
| `rl` | `s11_db` | s11: at most -10 | -20.9051, met | -26.1702, met | -26.5533, met | -23.2769, met |
| `model` | `offset_1_ps` | none | -28.21, no row | -27.49, no row | -36.36, no row | -13.23, no row |
| `model` | `offset_2_ps` | none | -28.21, no row | -27.49, no row | -36.36, no row | -13.23, no row |
| `model` | `offset_3_ps` | none | -28.21, no row | -27.49, no row | -36.36, no row | -13.23, no row |
| `model` | `train_us` | train_time: at most 40 | 15.41, met | 15.41, met | 15.41, met | 15.41, met |
| `model` | `stuck_flagged` | train_stuck: at least 1 | 1, met | 1, met | 1, met | 1, met |
| `model` | `launch_error_ui` | launch_trained_tt: at most 0.15 | 0.02479, met | 0.02171, met | 0.0174, met | 0.04851, met |
<!-- crossed table end -->

## Interpolator at slow and cold

The table comes from the two-bus interpolator on the `pi` bench that drives it through `ckin` with the lane's loads, at revision b82e8e5. At `ss_cold` the cell reads 4.40 degrees of INL with a settled edge at every code, and misses the span, step, duty and missed-edge rows as it does at the sign-off corners. The `pi_inl_cold` row also runs at each crossing's process at 1.71 V and -40 C, and at ff there it reads 8.56 degrees, a 4-code span error of 27.7 ps and a largest step error of 15.3 ps, the least margin to the INL limit of any point run. The four-way cell before it gave no settled edge at 28 of the 32 codes at `ss_cold`.

The whole lane was run once at `ss_cold` (`signoff sim sweeps/crossed.toml lane --corner ss_cold --samples 0`, tree of commit b82e8e5). Training found edge code 26 on every segment and set codes 18, 22 and 26, and the transistor lane carried 181 PRBS7 bits at each electrode input with no error, a launch error of 0.083 UI, 1.62 V of swing, 98.3 mW and no wrong bang-bang read. Two rows that hold at the sign-off corners miss there: the model against the transistors on launch (`launch_model`, 23.3 ps against 10) and on the odd-even skew (`odd_even_model`, 33.6 ps against 3). The transistors put the odd bits 32.9, 9.8 and 31.5 ps after the even bits at electrodes 1, 2 and 3, where the model puts them 0.6 to 2.6 ps before. On the two-bus cell with the 4/8 clock branch the same run read -7.8, -10.2 and -5.6 ps. In the cold the interpolator's CKPI rises 38 ps after it crosses CKPIB and falls 26 ps before, against about 20 ps at the sign-off corners, and the model, which times launches at the crossing, no longer follows where the retiming and muxes switch. It stands in `signoff/pending` (`model_cold`). With the balanced SST slice most of that skew went, as the next section shows.

Before the interpolator was drawn, its schematic read 12.54 degrees of INL at `ss_cold`, because in the cold the mixing units' pull-down outgrows their pull-up (95 against 59 uA at mid-supply, against 74 and 73 uA at 95 C), which no bias current can mend. The mixing stage's redesign is in the design notes.

## The lane at 1.71 V and -40 C

`make cold-lane` runs the whole lane bench once at each process at the lowest supply and the coldest temperature (`sweeps/cold_lane.toml`, each process with its sign-off passives), two corners at a time, and prints the figures below from each run's bench log into `build/cold_lane/summary.txt`. Each run trains the RTL on the model at that point and then drives the transistor lane with the trained codes, as CI does at the sign-off corners. It ran on 2026-12-23 on the tree of commit cabc6ee, the first with the balanced SST slice, in 35 minutes of wall time for the three corners, beside a lane run at tt.

| Figure | `ss_cold` | `tt_cold` | `ff_cold` | Row at the sign-off corners |
|---|---|---|---|---|
| Edge code; trained codes of segments 1, 2, 3 | 26; 18, 22, 26 | 31; 23, 27, 31 | 4; 28, 0, 4 | |
| PRBS7 bits compared at each electrode input, errors | 180, 0 | 179, 0 | 179, 0 | at least 127, 0 |
| Launch error (UI) | 0.028 | 0.019 | 0.069 | at most 0.15 |
| Pads' skew (ps) | 30.46 | 12.09 | 6.08 | at most 10 (`pad_skew`) |
| Differential's dwell within 10% of zero, median (ps) | 4.70 | 3.89 | 3.54 | |
| Odd-even skew at electrodes 1, 2, 3, transistors (ps) | -2.8, -5.3, -3.7 | 0.0, 0.6, 2.6 | 1.9, 4.7, 4.4 | |
| Odd-even skew at electrodes 1, 2, 3, model (ps) | 2.7, 0.7, 1.1 | 3.2, 3.4, 5.5 | 4.4, 7.3, 7.2 | |
| Model against transistors on launch (ps) | 1.17 | 0.23 | 2.10 | at most 10 (`launch_model`) |
| Model against transistors on the odd-even skew (ps) | 5.97 | 3.21 | 2.85 | at most 3 (`odd_even_model`) |
| Swing (Vppd), power at the largest post setting (mW) | 1.62, 102.5 | 1.72, 108.8 | 1.85, 117.7 | |

Every bit was carried at the three points. The skew between the pads of an electrode fell from 108 to 113 ps at `ss_cold` and 76 to 80 ps at `tt_cold`, as read on the lane of commit dd5cdc3 before the slice was balanced, to 30 and 12 ps. The slice itself now parts the pads by 1.1, -1.7 and -5.4 ps at these points on the `driver` bench, whose muxes are switched by an ideal complementary clock pair. The rest comes from the muxes. The interpolator's CKPI and CKPIB cross below half supply in the cold, so for a moment both transmission gates' pfets conduct, a high passes at once and a low waits for the late nfet. On a copy of the `driver` deck, run outside the tree, with CK rising 15 ps late and falling 15 ps early and CKB falling 15 ps early and rising 55 ps late, the rising pad led by 16 to 40 ps at tt, ff and `ss_cold` alike, against 2.3 ps or less with the clocks as the bench has them. The pads' skew in the cold therefore waits for an output pair that crosses at half supply, the interpolator work, and stands in `signoff/pending` as `pad_skew_cold`.

The odd-even skew at `ss_cold` fell from 32.9, 9.8 and 31.5 ps, read on the tree of commit b82e8e5 before the slice was balanced, to -2.8, -5.3 and -3.7 ps, and the model's miss on it from 33.6 to 5.97 ps. Most of the odd-even skew in the cold therefore came with the pads' skew. The model still misses its row by 3.0 ps at `ss_cold` and 0.2 ps at `tt_cold`, and the transistors and the model put the odd bits on opposite sides of the even bits at `ss_cold`. At `ff_cold` segment 2 launches 25 to 28 ps late, the launch error of 0.069 UI, where the interpolator's 4-code span error is largest.

## Other crossings

At `ff_hot_low_vdd` the serialiser is slower than at ff (t_ser 256 ps against 200 ps) but far from the ss value of 333 ps, and the retiming window common to ss and ff does not narrow. At `ss_cold` t_ser and the retiming setup stay within a few picoseconds of their ss values, and the loop slack is 250 ps, as at ss, against its row of 150 ps.

Only `sst` and `pad` contain kit resistors and capacitors, so `ser10`, `retime` and `pi` give exactly their ss and ff figures at `ss_rc_low` and `ff_rc_high`. The driver moves. Low resistors at ss improve S11 from -19.5 dB to -26.6 dB, high resistors at ff improve it from -18.9 dB to -23.3 dB, and de-emphasis at six slices stays between 11.9 and 12.1 dB.
