# Crossed corners

The lane is signed off at three corners: tt (1.8 V, 27 C), ss (1.71 V, 95 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low). The specification allows any supply from 1.71 to 1.89 V and any temperature from -40 to 95 C, so slow transistors can also meet the cold end, and fast transistors can meet the hot end at low supply. The kit's resistor and capacitor corner can also fall against the transistor corner. We run each block's shortest testbench once at four such crossings, outside CI. The crossings are `ss_cold` (ss transistors at -40 C), `ff_hot_low_vdd` (ff transistors at 1.71 V and 95 C), `ss_rc_low` (ss transistors with resistors and capacitors low) and `ff_rc_high` (ff transistors with resistors and capacitors high). Each keeps the rest of its sign-off corner, and the results table lists them in full.

## Running

`make crossed` runs the tests of the table script, then one `signoff sim` per corner on the benches `ser10`, `retime`, `pi`, `driver`, `rl` and `model`, with `--samples 0 -j 2` and its own folder `build/crossed/CORNER`. The configuration `sweeps/crossed.toml` includes `signoff/lane.toml`, so the benches, cells and rows are the ones CI runs, and only the four corners are its own. `scripts/crossed_table.py` then reads each folder's `spec/values.csv` for the figures that have a row, and the bench logs for the others, and rewrites the results below. The target took 39 minutes on two cores on 2026-12-22, most of it in the model bench.

Every figure is from transistor-level simulation in ngspice, of the schematics and of the interpolator's extracted netlist (the configuration gives `pi` its layout, as CI does). Mismatch is left out, so each bench runs once at each corner, and a row with `at` (such as `pi_inl_cold`) is judged on its own runs, not in this table.

| Bench | Cells | Figures |
|---|---|---|
| `ser10` | `ckin`, `div5`, `ser10` | latest and earliest output delay (t_ser), loop slack |
| `retime` | `retime`, `mux2` | setup, hold, clock to mux output |
| `pi` | `pi` (extracted), `bias` | INL, 4- and 8-code span errors, DNL, duty error and its range over the codes, CKPI periods outside the window |
| `driver` | `retime`, `mux2`, `sst`, `pad`, channel | de-emphasis with the post tap off and at six slices |
| `rl` | `sst`, `pad` | S11 at each pad up to 1.25 GHz |
| `model` | every cell, three instances of each segment's blocks | bang-bang offsets, training time, stuck flag, launch error (model) |

The bang-bang flops (`bbpd`) are covered by the `model` bench, whose block decks hold three flops with a clock sliding past CKI (their offsets), three interpolators on their real loads driven by `ckin`, and three output paths, and which then trains the RTL on the model built from them. Its figures come from the model, with parameters from transistor simulation at the crossing.

A figure is "met" or "missed" against the project's row or the specification's limit. The return loss limit is set at typical and the INL limit at the slow corner, and the crossings are held to the same numbers. A figure without a row is marked "no row" and is shown for comparison. Note that `signoff sim` exits with 1 when a row is missed, so that exit alone does not fail a corner. A figure is marked "failed" when it is missing or unreadable, when signoff kept no row values for its bench, or when the corner was not run or exited non-zero with nothing missed. The target then exits non-zero after writing the table.

## Results

<!-- crossed table start -->
Schematic runs finished 2026-12-22 06:58 UTC at revision 9c09d22.

| Corner | Process, supply, temperature, passives | signoff exit |
|---|---|---|
| `ss_cold` | ss, 1.71 V, -40 C, res high, cap high | 1 |
| `ff_hot_low_vdd` | ff, 1.71 V, 95 C, res low, cap low | 1 |
| `ss_rc_low` | ss, 1.71 V, 95 C, res low, cap low | 1 |
| `ff_rc_high` | ff, 1.89 V, -40 C, res high, cap high | 1 |

| Bench | Figure | Row and limit | `ss_cold` | `ff_hot_low_vdd` | `ss_rc_low` | `ff_rc_high` |
|---|---|---|---|---|---|---|
| `ser10` | `t_ser_ps` | none | 347.97, no row | 266.692, no row | 348.147, no row | 208.535, no row |
| `ser10` | `t_ser_min_ps` | none | 326.174, no row | 251.49, no row | 328.41, no row | 195.34, no row |
| `ser10` | `loop_slack_ps` | ser10_slack: at least 150 | 250, met | 400, met | 300, met | 400, met |
| `retime` | `setup_ps` | retime_window: at most 50 | 17.887, met | 14.868, met | 17.952, met | 9.398, met |
| `retime` | `hold_ps` | retime_hold: at least -100 and at most 50 | -4.789, met | -1.741, met | -3.264, met | -4.899, met |
| `retime` | `clk_to_mux_ps` | none | 188.759, no row | 139.736, no row | 184.693, no row | 115.484, no row |
| `pi` | `inl_deg` | pi_inl: at most 9 | none, failed (no value in values.csv) | 2.916, met | 4.029, met | 2.905, met |
| `pi` | `span4_ps` | pi_span4: at most 8 | none, failed (no value in values.csv) | 12.28, missed | 15.27, missed | 10.51, missed |
| `pi` | `span8_ps` | pi_span8: at most 8 | none, failed (no value in values.csv) | 3.72, met | 5.99, met | 2.45, met |
| `pi` | `dnl_ps` | none | none, failed (not printed) | 5.25, no row | 7.41, no row | 9, no row |
| `pi` | `duty_pct` | none | none, failed (not printed) | 1.64, no row | 2.21, no row | 5.12, no row |
| `pi` | `duty_range_pct` | pi_duty_range: at most 0.6 | none, failed (no value in values.csv) | 0.13, met | 0.85, missed | 1.99, missed |
| `pi` | `missed_edges` | pi_missed_edges: at most 0 | none, failed (no value in values.csv) | 7, missed | 11, missed | 7, missed |
| `driver` | `deemph_off_db` | deemph_off: at most 0.2 | 0.011, met | 0, met | 0.002, met | 0.005, met |
| `driver` | `deemph_max_db` | deemph_max: at least 6 | 11.992, met | 11.975, met | 11.925, met | 12.024, met |
| `rl` | `s11_db` | s11: at most -10 | -20.9051, met | -26.1702, met | -26.5533, met | -23.2769, met |
| `model` | `offset_1_ps` | none | -36.53, no row | -30.73, no row | -44.57, no row | -21.12, no row |
| `model` | `offset_2_ps` | none | -36.53, no row | -30.73, no row | -44.57, no row | -21.12, no row |
| `model` | `offset_3_ps` | none | -36.53, no row | -30.73, no row | -44.57, no row | -21.12, no row |
| `model` | `train_us` | train_time: at most 40 | 15.41, met | 15.41, met | 15.41, met | 15.41, met |
| `model` | `stuck_flagged` | train_stuck: at least 1 | 1, met | 1, met | 1, met | 1, met |
| `model` | `launch_error_ui` | launch_trained_tt: at most 0.15 | 0.01172, met | 0.01625, met | 0.04587, met | 0.02809, met |
<!-- crossed table end -->

## Interpolator at slow and cold

The table above and the next two paragraphs come from the four-way interpolator, the drawn cell before the two-bus one, and `make crossed` has not been run on the two-bus cell yet. On the two-bus cell the `pi` bench at `ss_cold` is a CI row (`pi_inl_cold`), and in the clean-clone `.ci/run` of commit ff923b4 it read 3.63 degrees of INL with a settled edge at every code and one period outside the window. The whole lane on the two-bus cell at `ss_cold` (`signoff sim sweeps/crossed.toml lane --corner ss_cold --samples 0`, tree of commit ff923b4) found edge code 24 on every segment, set codes 16, 20 and 24, and carried 179 PRBS7 bits at each electrode input with no error, at a launch error of 0.020 UI, a swing of 1.62 V and 93.2 mW. The model agreed with the transistors on launch within 5.22 ps, and the odd-even skew was -7.8, -10.2 and -5.6 ps at electrodes 1, 2 and 3, against 31.2, 34.1 and 27.1 ps on the four-way cell. `make lane-step` at ss on the same tree stepped segment 2 from code 17 down across the boundary to 15 and back, one code every 4 ns under PRBS7, and the lane carried 133 bits at each electrode input with no error.

At `ss_cold` the `pi` bench finds no settled CKPI edge at 28 of the 32 codes on the extracted cell, so every `pi` figure there fails, and at the other crossings the cell misses the span, duty range and missed-edge rows as it does at the sign-off corners. The same cell inside the model bench's interpolator deck, driven through `ckin` and changing codes at other instants, gives a settled edge at every code at `ss_cold`, with steps of 22 to 32 ps, and the model trains and launches within the limit there.

The whole lane was also run once at `ss_cold` (`signoff sim sweeps/crossed.toml lane --corner ss_cold --samples 0`, tree of commit dc1a7be): training found edge code 23 on every segment and set codes 15, 19 and 23, and the transistor lane then carried 179 PRBS7 bits at each electrode input with no error. The launch error was 0.015 UI, the swing 1.62 V, the power 94.7 mW, the bang-bang flops read right on either side of the edge, and the model agreed with the transistors on launch within 6.7 ps. The odd-even skew was 31.2, 34.1 and 27.1 ps at electrodes 1, 2 and 3, against 3 ps or less at the sign-off corners, because the drawn cell's duty drifts in the cold. So the lane carries data at this crossing with the drawn interpolator, while the interpolator's own rows stay open in `signoff/pending`.

Before the interpolator was drawn, its schematic read 12.54 degrees of INL at `ss_cold`, because in the cold the mixing units' pull-down outgrows their pull-up (95 against 59 uA at mid-supply, against 74 and 73 uA at 95 C), which no bias current can mend. The mixing stage's redesign is in the design notes.

## Other crossings

At `ff_hot_low_vdd` the serialiser is slower than at ff (t_ser 267 ps against 209 ps) but far from the ss value of 348 ps, and the retiming window common to ss and ff does not narrow. At `ss_cold` t_ser and the retiming setup stay within a fraction of a picosecond of their ss values, and the loop slack drops from 300 to 250 ps against its row of 150 ps.

Only `sst` and `pad` contain kit resistors and capacitors, so `ser10`, `retime` and `pi` give exactly their ss and ff figures at `ss_rc_low` and `ff_rc_high`. The driver moves. Low resistors at ss improve S11 from -19.5 dB to -26.6 dB, high resistors at ff improve it from -18.9 dB to -23.3 dB, and de-emphasis at six slices stays between 11.9 and 12.1 dB.
