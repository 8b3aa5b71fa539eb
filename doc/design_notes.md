# Design notes

Each entry is a failure met while designing, with its cause and the fix that was kept.

## Clock input, divider and serialiser

**Serialiser sampled on the falling edge.** The sequence was wrong at 800 ps. A three-inverter clock buffer in `ser10` and `div5` made the internal clock the complement of CK. The buffer is now two stages.

**LD high for two periods at ss and 600 ps.** The NOR3 in `div5` was fed from the flops' slave storage nodes and settled too late. It now takes buffered complements, with a NAND2 feeding an inverted LD flop and one output stage.

**t_ser too long.** A single-stage output driver on the output flop's slave node gave 310 ps at tt. Three output stages and a larger output flop and clock buffer brought it to 274 ps.

**Missed word load at ss and 500 ps.** Enlarging the output flop's master made it miss setup at the load edge. Its two mux transmission gates were widened to 1 um.

**Loop scan limited by t_ser.** Sampling SE and SO just before the next edge made the period scan fail once t_ser passed the period, so it measured the output delay and not the loops. The samples are now taken half a period after the 800 ps latency.

**Comparison in the deck's control block.** Every sample mismatched because `>` in a `let` line is output redirection in ngspice. The deck uses `gt` and `lt`.

**Clock branches carry the two-core interpolator.** Each branch of `ckin` was sized for 50 fF and edges near 55 ps, and the two-core interpolator put four quadrant selects on it, about 40 fF more. The model bench now prints the 20 to 80% edges of CKI at each segment. In the `.ci/run` of commit 6cc02cf they were 82, 95 and 69 ps rising and 57, 72 and 44 ps falling at tt, ss and ff, the same at all three segments, and every lane row held, so the buffers were kept. With the drawn interpolator in the lane (the `.ci/run` of commit 1f335c6) the wiring inside the cell slowed them to 134, 156 and 114 ps rising and 88, 113 and 67 ps falling, and in that of commit 23b89fb, with the quadrant selects' shared clocked stacks, which put less wire on each clock, they are 116, 134 and 98 ps rising and 77, 98 and 59 ps falling. Every lane row holds with them.

## Interpolator and bias

**Bias could not carry 50 uA.** A 1/1 PMOS left the cascode node near 0.1 V and the NMOS diode needed 1.05 V. The devices were widened to 4/0.5 (NMOS), 10/0.5 (PMOS) and 2/0.5 (cascode bias).

**Starved muxes too weak.** With the starving devices inside the tri-state muxes, the series switches limited the current and the edges stayed slow and lopsided. Selection is now a plain tri-state mux followed by its own starved inverter.

**Duty cycle wandered from 38% to 81%.** A purely current-starved node integrates any mismatch between its P and N currents, so its level drifts. A weak plain inverter beside each starved stage pulls the node to the rail, and the P starving width was trimmed to 12.5 um.

**INL near 10 degrees on the first cut.** With fast edges the phase curve was S-shaped within each quadrant. Slower input ramps and the weak inverters bring the error within a quadrant to about 6 ps at tt.

**Time step too small at 31.3 ns.** A 4 ps maximum step stopped the `pi` deck. The deck now runs with no maximum step.

**INL of 12.5 degrees at ss and -40 C.** The crossed-corner run (`make crossed`, slow transistors at 1.71 V and -40 C) gave 12.54 degrees against the 9 degree limit, with 4-code span errors of 40 ps and a duty error of 23%. In the cold the mixing units' pull-down outgrows their pull-up (95 against 59 uA at mid-supply), so CKPI's rising edge follows the early phase and its falling edge the late one. The bias cannot mend it, because a reference from 30 to 70 uA leaves the halfway code at 35% of the quadrant. Widening the pull-up to balance the cold end would unbalance the hot end by the same ratio, so the fix belongs to the redesign of the mixing stage that comes with the drawn interpolator. It stays open in `signoff/pending`.

**CKPI duty moved with the code.** With one mixer, CKPI's rising edge came from the mix node's pull-down mixing and its falling edge from the pull-up mixing, so the duty read 43.7 to 51.7% over the codes. Even bits leave on CKPI's falling edge, so the odd-even skew of the three electrodes differed by up to 33 ps at ff. The interpolator now has two identical mixers, the second on IB, QB, I and Q, and takes only the rising edge of each. A short pulse at each rising edge sets or resets a pulse-driven output pair, so CKPI rises on mixer A and falls on mixer B. The lane's odd-even skews at tt are now 3.8, 5.1 and 1.7 ps (schematic).

**Drawn interpolator stuck at ss.** The first extracted netlist at ss gave no settled CKPI edge for any code. The output row between the two mixers puts about 25 fF of wire on each mixer output, and the sharpening inverter (1/2.5) turned the slow mix ramp into a triangle that fell only to 0.45 V, so mixer B's pulse never fired and the output pair held its state. More slope current made it worse (the output fell only to 0.62 V at a 75 uA reference). The sharpening inverter is now 2/5, and a 12 ns deck of the extracted netlist at ss then toggled on every edge once code 0 had settled. The whole 32-code sweep at ss still found no settled CKPI edge for 11 codes. There mixer B's output is low for only about 200 ps of the period, less than the three inverter delays after which its edge pulse can fire again, so pulses are lost and the output pair holds. This is still open, so the lane simulates the schematic, where the same sweep settles at every code. Earlier in the drawing, the set-pulse nets on the routing channel (10 to 13 fF) also stopped the output pair from flipping, so they now run on short lanes inside the output row (about 3.4 fF).

**Extracted interpolator loses pulses.** The attempts on the extracted netlist at ss, each with a 12 to 40 ns deck of the first codes unless it says otherwise, were: a 75 and a 100 uA reference instead of 50 uA (the mixer output then fell only to 0.62 and 0.73 V, worse than before); the sharpening inverter at twice and three times its width, 2/5 and 3/7.5 (both toggle at code 0, and the whole sweep with 2/5 still loses 11 codes); and the edge pulse re-armed after one inverter instead of three (no CKPI edge at all, because the shorter pulse cannot flip the output pair). At tt the extracted sweep loses pulses at the quadrant changes instead. The bias lines run past piq3 (19 fF of coupling), the mixer outputs (about 6 fF each) and the enable, so a quadrant change kicks pbias from 0.61 to 0.51 V for about four periods. The layout needs the bias lines shielded or moved, and the circuit needs more margin with the drawn loads in the loop. At ss and -40 C the extracted mix node reaches only 1.05 V, and 1.6 or 2 times the slope current made that worse.

**Extracted interpolator, second round.** Each attempt below was judged with the `pi` bench on the extracted netlist (`signoff sim signoff/pi.toml pi`), unless it says otherwise. Hand edits of the extracted netlist, run on a 28 ns deck of the first codes, only pointed the way.

1. The edge pulse's delay chain is now skewed (0.6/2.5, 2/1 and 0.6/2.5, N over P, at L = 0.15), so it answers a falling mixer output fast and a rising one slowly. At ss the gate re-arms in 130 to 140 ps instead of 280 to 310 ps, with the pulse still 320 to 340 ps wide. Long-L weak devices were tried first and never toggled the chain. A 30/4 PMOS capacitor on pbias and a 16/4 NMOS capacitor on ibias, with the bias tracks laid between supply tracks, took the coupling from the control lines and the mixer outputs from up to 25.8 fF to about 1 fF, and a quadrant change now moves pbias by 1.8 mV. Together these left 7 codes without a settled edge at ss (11 before) and one at tt.
2. The mixer outputs were moved to metal 4 and the output row closer to the pulse generators, taking their wire from 25 to about 10 fF. Codes 8, 16 and 24 still failed at ss, and code 16 at tt.
3. The control complements (piq0b to pit6b) cross both mixers on 85 to 100 fF of drawn wire, and with minimum inverters the mixers lost an edge after every code change at ss. They are now 2/5. Every code then has an edge at every corner, and tt and ff read 2.44 and 3.17 degrees with no missed edge. At ss a quadrant change into codes 8 and 24 still costs two or three edges, so the bench finds no full period there. On the schematic the INL is 1.77, 3.79 and 4.70 degrees at tt, ss and ff, and 4.13 to 4.90 degrees over five mismatch seeds at ss in the `.ci/run` of commit c22f2dc.
4. Mixing units regraded on the extracted netlist at ss left codes 8 and 24 failing and raised the extracted INL to 5.1 and 6.6 degrees at tt and ff, so the schematic's grading was kept. Quadrant selects of 4.5/9 rescued code 8 only narrowly and raised the INL at tt and ff too. A wider plain PMOS beside the starved stages (1.2 or 1.5 times) lost many edges, and other sharpening inverters (1.68/2.5, 2.5/4, 3/3) gave more INL.

At ss the quadrant selects, the early and late nodes and the mix node no longer reach the rails with the drawn loads (the mix node peaks at 1.2 to 1.5 V, against 1.7 V on the schematic), so each period depends on the one before. The mix node still carries about 24 fF of drawn wire, and removing it from the netlist by hand gave the largest gain, so its wiring is the next thing to shorten.

**Mixing units share their drains.** Each of the sixteen mixing units had its own diffusion, so the mix node collected 22 drains, each with a metal 1 strip across the gate bands and a via stack up to its lane. A layout with the lane taken off showed that these strips held about 0.8 fF each, 18 of the 23.7 fF, while moving the lane itself to metal 4 saved only 0.6 fF. The eight units of one phase are now drawn as a single strip. Units 0 and 1, 2 and 3, 4 and 5, and 6 and 7 each share a mix drain, and neighbouring pairs share a supply contact, so each phase puts four drains on the mix node. Where two units of different width meet, the diffusion steps at the shared contact, which takes the contacts of the narrower unit. Units 0, 1 and 7 are drawn with one finger instead of two, and every size is as in `spice/pi.sp`. The cell shrank from 16795 to 15047 um2. In the extracted netlist the mix node went from 23.7 to 13.9 fF (14.1 fF in mixer B), and the early and late nodes from 12.5 to 9.6 fF, because their lanes got shorter too.

The `pi` bench on the extracted netlist (`signoff sim signoff/pi.toml pi --corner C`) now finds a settled edge and a full period at every code at all three corners.

| Corner | INL (degrees) | span4 (ps) | duty error (%) | missed edges |
|---|---|---|---|---|
| tt | 2.25 | 8.32 | 2.42 | 0 |
| ss | 5.93 | 19.01 | 2.40 | 3 |
| ff | 3.55 | 8.93 | 3.08 | 0 |

A whole `signoff run signoff/pi.toml` on this layout ended SIGNOFF PASS, with `inl_extracted` at 5.928 degrees at ss.

The schematic at ss (`signoff sim signoff/lane.toml pi --corner ss --samples 0`) still reads 3.79 degrees with no missed edge. The three missed edges at ss are one at each quadrant change into codes 8, 16 and 24. At codes 8 and 24 the edge due right at the change is lost, and at code 16 the one a period later. A 40 ns deck of the extracted netlist that writes the inner nodes shows what happens at code 8. The bench changes the code 700 ps after a rising edge of CI, and at ss mixer A's edge is then still on its way, with the mix node at 0.9 V and falling. The new code hands every unit from the late node to the early node, which still carries the reset of the previous quadrant's phase, so the mix node turns back up and outa peaks at 0.84 V, too low for the pulse gate. At tt and ff that edge has already fired when the code changes. Within a code the mix node still peaks near 1.5 V at ss, as before.

Four further attempts on the extracted netlist at ss kept the three missed edges, so all were taken back.

| Change at ss, extracted | INL (degrees) | span4 (ps) | missed edges |
|---|---|---|---|
| slope switch 3 instead of 2 (N side, two fingers), for a faster reset of the early and late nodes | 13.27 | 45.43 | 3 |
| sharpening inverter 1.6/5, two fingers, a higher threshold with less load on the mix node | 5.80 | 18.76 | 3 |
| sharpening inverter 2/6.5, a higher threshold and a faster outa | 5.38 | 17.49 | 3 |
| pulse gate NMOS 2.5 instead of 1.5, a lower threshold for outa | 5.98 | 20.08 | 3 |

Before the drains were shared, halving the mix node's wire capacitance by hand in the old netlist gave an edge at every code at ss with 7.74 degrees, which only pointed the way.

**One mismatch seed over the INL limit on the extracted cell at ss.** With the lane on the extracted interpolator, `pi_inl_mismatch_ss` read 5.11 to 12.44 degrees over its five seeds (seed 2 over the 9 degree limit), where the schematic reads 4.13 to 4.90. In seed 2 code 8 settles 7 ps before code 7, where nominally it comes 24 ps after. Code 7 takes phase p1 through the late select and the late ramp node, and code 8 takes the same p1 edge through the early select and the early ramp node. A 14 ns deck of the seed's extracted netlist that writes the inner nodes shows the late ramp node crossing half supply 531 ps after the CKI edge and the early one at 509 ps, while their selects fall at 310 and 304 ps. The kit's mismatch term divides by the square root of the instance parameter `mult`, which changes nothing else, so the seed's deck was rerun with each device group's mismatch taken out (one thread a run, the signoff start-up settings).

| Mismatch taken out, seed 2 at ss, extracted | INL (degrees) |
|---|---|
| none (the sign-off's figure) | 12.44 |
| quadrant selects | 9.26 |
| quadrant selects, clock-gated devices only | 9.52 |
| quadrant selects, enable-gated devices only | 9.15 |
| reset switch of each ramp node (2/0.15) | 10.07 |
| ramp pull-up switch (4/0.15) | 12.37 |
| starved sources, keepers, mixing units or sharpener, each group alone | 12.24 to 12.62 |
| selects and both slope switches | 6.71 |
| selects and both slope switches at half their sigma | 8.19 (seeds 1, 3 and 4 then 6.16, 6.10 and 8.12) |
| every device | 5.93 |

At ss the extracted ramp nodes swing only 0.04 to 1.48 V, and the reset of the early node (its select rises 561 ps after the CKI edge and the node falls through half supply at 691 ps) comes 25 ps after the mix node's crossing at code 7 (11 ps in seed 2), so the late-heavy codes race the reset. Two trials on the seed's netlist were taken back. Select pull-ups at 0.33, 0.6 or 0.7 times their width left the select node short of the supply, and no CKPI edge came. Reset switches of 2/0.3 and 2/0.5 lost the edge at code 8 or every edge, and 4/0.3 and 4/0.5 moved every crossing by up to 50 ps and left code 8 14 and 4 ps before code 7. The quadrant selects were then rebuilt, as the next note describes.

**Quadrant changes stepped by select mismatch at ss.** On the extracted layout of 1f335c6 the five mismatch seeds at ss read 7.69, 12.44, 7.31, 8.98 and 5.11 degrees against the 9 degree limit. In seed 2 every quadrant change stepped short: -4.9, 13.2, 12.0 and 3.6 ps where 25 is due. A quadrant change hands the phase from the late select of one quadrant to the early select of the next, and both take the same clock phase (Xlate0 and Xearly1 for code 7 to 8). Decks of that extracted netlist, with mult raised on chosen devices so that only their mismatch shrinks, put most of the step in the clocked devices of those two selects, the NMOS above all: with the enable devices at twice their width the step into code 8 read -8.2 ps, and 13.5 ps once the clocked devices of Xlate0 and Xearly1 had no mismatch. Each phase now drives one clocked stack (12/6, the gate area of the two 6/3 stacks it replaces), and the two selects that take that phase share its inner nodes; only one of them is enabled at a time, so both sides of a quadrant change pass the same clocked devices. The enable devices are 12/6, each in a column of its own. On the extracted netlist the INL reads 2.07, 4.04 and 2.88 degrees at tt, ss and ff (`signoff sim signoff/pi.toml pi --corner C`), 4.18 to 6.35 over the five seeds at ss and 1.82 to 3.48 over the five at tt (`signoff sim signoff/lane.toml pi`), with 3 missed edges at ss as before and none at tt and ff. Two other drawings were dropped: wider enable devices alone (tristates of 6/12) put 20 fF of wire on each select instead of 14, and 21 codes had no settled edge at ss; the shared stacks with the enable devices left at 6/3 read 6.50 degrees at ss on a deck of its extracted netlist. The shared inner nodes cross the row on about 33 fF of channel wire each, which costs about 1 mW at ss and 1.2 mW at tt, while each clock net lost about 19 fF of wire, since it now reaches one stack in each mixer. The cell grew from 15047 to 21096 um2.

**Linearity of the two-core interpolator.** The first cut, the old core sizes in two cores, fixed the duty but read 3.96 to 8.37 degrees and 4-code span errors of 14 to 35 ps over five mismatch seeds at tt. The P/N ratio of the mixing units only moved the error from one end of a quadrant to the other, because early and late units fight while only one phase has risen. A ramp carried by the bias mirror alone tilted the curve opposite ways at ss and ff, because the units follow the process and the mirror does not. The mixing units are now graded in width (widest at the ends of a quadrant) at L = 0.25, the quadrant selects are 3/6, and a plain 3/0.3 pfet beside each starved stage carries most of the rising ramp, so the ramp follows the process as the units do. On the schematic the INL is 1.7, 3.7 and 4.5 degrees at tt, ss and ff, 2.9 to 5.9 degrees over five seeds at ss, and 3.9 degrees at ss and -40 C, where it was 12.5.

**Quadrant crossings both ways lose edges on the drawn cell.** The `pi` bench used to step the codes upward only, changing them 700 ps after a CI edge, and counted only gaps longer than 1.5 periods. It now crosses every quadrant boundary both ways (0 to 31 with short visits 8 7 8, 16 15 16 and 24 23 24, then 31 0 31, the downward steps 400 ps later in the clock period) and counts every CKPI period outside 800 ps plus or minus two steps. On the drawn cell (`signoff sim signoff/lane.toml pi --corner tt,ss,ff`) that count is 7, 11 and 7 at tt, ss and ff, where the old count read 0, 3 and 0, and 11 in each of the five seeds at ss. The cell takes a new code at once, so a quadrant change that lands while a mixer's edge is under way turns that edge back. The same runs read the mix node's highest level at 0.86, 0.82 and 0.90 of the supply for its worst code at tt, ss and ff, against the goal of 0.9, and its lowest at 0.03, 0.09 and 0.00. At ss and -40 C the cell gives no settled edge at 28 of the 32 codes. `make pi-phases` moves the code change over 16 phases of the clock period, 50 ps apart, on the schematic at ss: every phase loses edges, 6 to 11 periods outside the window, and at changes 100, 300 and 500 ps after a CI edge code 8 or 24 is still unsettled when measured, so `inl_deg` reads 6.38 degrees against 3.17 at the bench's own 700 ps. The model's interpolator deck, which drives the same extracted cell through `ckin` and changes codes at other instants, finds a settled edge at every code at ss and -40 C (`make crossed`, steps of 22 to 32 ps), so the bench's stimulus and the cell's missing code latch both bear on where it fails; the bench is kept as it is. These stand in `signoff/pending` as the rows `pi_missed_edges`, `pi_inl_cold`, `pi_span4`, `pi_duty_range` and their `_mismatch_ss` rows.

**Steered-current mixer, first cut on the schematic.** The slow ramps leave too little of the period at ss and -40 C, so we tried a mixer without them. The quadrant selects stay, and sharp early and late gates steer eight mirrored unit currents (25 uA, W/L = 2/1 against a 4/1 diode) into a mix node that a PMOS precharges while both phases are low, so the threshold crossing moves 25 ps for each unit moved to the late phase. A unit's current goes to the early or the late pair by a static switch on its code bit, and each pair is an on device to the mix node and an off device to the supply, so no current source ever turns off and the bias sees no kick. One core alone with ideal clocks (a prototype deck, not the `pi` bench) showed what each piece does:

| Change, one core, ideal clocks | tt INL (degrees) | tt span4 (ps) | ss -40 C INL | ss -40 C span4 |
|---|---|---|---|---|
| units switched below their current source, whose drain node floats up while off | steps of 3.5 to 108 ps where 25 are due, the same with the bias held by a source | | | |
| units steered by a gate each (AOI), whose input load on the phase lines changes with the code | steps of 23.7 to 28.5 ps, 10.1 ps into the next quadrant | | | |
| static routing to two shared pairs, the last unit split into halves fixed on either pair, half-width dummies, precharge timed with the early pair (mix capacitor W/L 2/1 at tt, 1.5/1 at ss -40 C) | 4.14 | 13.1 | 7.77 | 23.8 |
| sharpener 1/6 instead of 2/5, for a higher threshold (mix capacitor 3/1) | 3.92 | 12.7 | 6.24 | 23.3 |
| early pair's on gate at 0.6 of its strength (mix capacitor 2/1) | 2.90 | 10.1 | 4.59 | 16.6 |
| early pair's on gate at half strength, mix capacitor 1/1 | 2.34 | 7.0 | 4.92 | 16.5 |

The late pair's on device is in triode when the mix node is already low at the late edge, so the late current moves over later than the early one, by about 10 ps at tt and 30 ps at ss and -40 C. The half-strength early gate offsets part of it, and the rest shows as a short step into each quadrant. In the whole cell, with the two cores, per-core code latches transparent while the core's output is high, and a sharpener whose pull-down works only while the pairs conduct, the `pi` bench on the schematic read 17 periods outside the window and 14.3 degrees at tt, and at ss and -40 C the last codes of a quadrant crossed so late in the 600 ps window that the mix node never fell below 0.5 V, the output reached only 1.1 V, and the code latches never opened again. This design is not drawn, and the drawn cell stays in the lane.

**Steered-current mixer, second round on the schematic.** The same cell was reworked on the `pi` bench (schematic, `signoff sim signoff/lane.toml pi --schematic`). The pairs' enable became a set-reset gate set by the early select and reset by four extra select pairs on the phase opposite the late one, so the pairs turn off on a falling select edge as fast as they turn on (with the OR of the two phases the precharge at ss and -40 C lasted only about 100 ps). The late pair waits for that enable, so a quadrant step onto a late phase that is already high cannot start a discharge early. The sharpener became a ratioed stage whose pull-down works only while the pairs conduct, because the PMOS-gated stage could not trip above the supply less a PMOS threshold, about 0.6 V at ss and -40 C, in the slow tail of the discharge. The mix capacitor went, and the code latches open for a short pulse after the output rises, because a latch open for the whole high time let a step arriving during the precharge start a discharge early. The cell grew to 562 devices, against 285 drawn.

| Point, schematic | missed_edges | inl_deg | span4_ps | duty_range_pct |
|---|---|---|---|---|
| tt | 17 | 3.02 | 12.49 | 0.14 |
| ss, 1.71 V, -40 C | 17 | 8.31 | 32.32 | 0.19 |
| ff, 1.89 V, -40 C | 3 | 2.30 | 7.60 | 0.06 |
| ff, 1.71 V, 95 C | 3 | 3.42 | 14.66 | 0.05 |
| ss, 1.71 V, 95 C | CKPI does not switch | | | |

Every missed edge is at a quadrant step, where the latched code reaches the selects 150 to 200 ps after the latch opens: a step up from weight 7 lands as the old early phase rises and gives an edge about 200 ps early, and a step down from weight 0 lands after the new early select has fallen while the reset select is low, so no precharge comes and an edge is lost. Latch output inverters of 3/7.5 driven by a minimum inverter broke the latch. At ss and 95 C the reset passes two gates where the set passes one, the precharge lasts about 50 ps, and the mix node never recovers. The late pair still acts about 25 ps later than the early one for the same current at ss and -40 C, which gives the 32 ps span error there. A code latch whose window closes on a fixed phase, a two-stage latch driver, and a reset that acts on the precharge directly are the next steps. This schematic is kept on the branch `pi-redesign`, it is not drawn, and the drawn cell stays in the lane.

**Weight that turns round at each quadrant, on the schematic.** Both earlier mixers selected an early and a late phase for every quadrant, so a step from code 7 to 8 handed seven units from the late to the early ramp and changed both selects at once, and any step that landed while a mixer's edge was under way turned that edge back. The mixer now has two buses instead. Bus x carries p0 or p2 and bus y p1 or p3, and the weight moves from x to y through the even quadrants and from y back to x through the odd ones. At a quadrant step the bus that changes phase carries no unit, and every code step, the quadrant steps and the wrap from 31 to 0 included, moves exactly one unit. The logic counts the thermometer up through the even quadrants and down from the top through the odd ones (`rtl/pi_decode.sv`, `model/piphase.py`), so unit j sets step j of every quadrant and keeps its grading. Unit 7 is the quadrant's own unit: it sits on bus x in the even quadrants and on bus y in the odd ones, enabled through a NOR of two quadrant lines and an inverter pair whose turn-on is weak (0.5 um) and turn-off strong (4 um), so it leaves a bus before that bus changes phase and joins one about 300 ps after the step at ss, once its ramp follows the new phase. The selects take their OR the same way, with equal devices. The piq complements are gone, and the cell has 24 more devices. Every figure below is from `signoff sim signoff/lane.toml pi --schematic`, without and with the five mismatch seeds, on working trees between commits b6850e1 and ff923b4 that held each step's `spice/pi.sp`.

| Step, schematic | missed_edges tt / ss / ff / ss -40 C | inl_deg tt / ss / ff | span4_ps tt / ss / ff |
|---|---|---|---|
| drawn cell's schematic, before | not run / 8 / not run / 11 | not run / 3.17 / not run | not run / 11.67 / not run |
| two buses, weight counted 0 to 7 and back (unit j sets step j and step 6 - j) | 1 / 5 / 0 / 5 | 5.67 / 4.90 / 9.03 | 20.1 / 14.0 / 36.9 |
| the same, unit 7 joining late | 0 / 0 / 0 / 0 | 6.24 / 6.13 / 9.30 | 21.8 / 17.6 / 38.2 |
| the same, units of equal width, a 4 um2 MIM capacitor on the mix node | 0 / 0 / 0 / 0 | 5.62 / 6.47 / 8.56 | 22.4 / 25.6 / 35.5 |
| thermometer from the top in odd quadrants, unit j sets step j (selects with parallel enables, the 4 um2 capacitor) | 0 / 1 / 0 / 1 | 2.18 / 3.64 / 3.95 | 8.47 / 11.70 / 10.62 |
| single-enable selects through 1 um weak devices, unit 7 through 0.42/0.8 (the 4 um2 capacitor) | 0 / 0 / 0 / 1 | 1.66 / 5.45 / 3.74 | 6.67 / 16.38 / 10.09 |
| unit 7 through 0.5/0.15, selects through 4 um weak devices, no capacitor | 0 / 2 / 0 / 2 | 1.79 / 3.54 / 4.50 | 6.23 / 10.91 / 13.32 |
| selects with equal devices (8 um), before the drawing | 0 / 1 / 0 / 1 | 1.82 / 3.44 / 4.52 | 6.30 / 10.69 / 13.38 |

With the weight counted back down from 7 in the odd quadrants, unit j set step j going up and step 6 - j coming back, so no grading could serve both (the best a linear fit found was 21 ps of 4-code span error), and the phase curve rose steadily through each quadrant. Counting from the top restored the steps of the old grading. Through 0.42/0.8 devices unit 7 took several ns to enable fully at ss, so codes 8, 16 and 24 were measured before they had settled (INL 5.45 degrees at ss, duty range 0.65%). Slower ramps (a 1.5 um plain pull-up instead of 3 um) and a 36 and 100 um2 MIM capacitor on the mix node were tried and lost edges at ss and ss at -40 C. That schematic reads 1.85 to 2.27 degrees over the five seeds at tt, 3.08 to 4.25 at ss and 4.41 to 5.18 at ff, 4-code span errors of 7.1 to 8.1, 9.7 to 13.9 and 14.1 to 16.2 ps, and a duty range of 0.56 to 1.30% at ss. At ss and at ss, 1.71 V and -40 C one period reads 851 ps, one past the window, where the step up from 23 to 24 lands about 300 ps before mixer A's edge: unit 7 has left bus x but not yet joined bus y, so the edge runs on seven units. A faster join breaks the steps down, where unit 7 joins the bus that changes phase. Per-core code latches that take a step just after the core's own edge would leave the whole period for that hand-over, at about 150 more devices. The whole lane on this schematic at tt (`signoff sim signoff/lane.toml lane --corner tt --schematic`) trained to codes 0, 4 and 8, across a quadrant boundary, and carried 179 bits with no error at a launch error of 0.011 UI and 1.08 ps between model and transistors.

**Two-bus mixer drawn.** `layout/pi.py` draws each select as a plain tri-state inverter in four columns, bus x's clocks and selects from the left edge and bus y's from a new bus on the right, and the six decoders in the control row, where the piq complements were. The cell shrank from 21096 to 19704 um2. Three things failed on the way, each judged on the extracted netlist.

1. With the decoder outputs on the left bus like the old piq lines, qx and qy carried 84 to 92 fF, and their 0.5 um pull-ups took about 4.8 ns to raise them at ss, so unit 7 joined several codes late (9.82 degrees at ss, one missed edge). They now rise on metal 4 straight from the control row to both mixers (24 to 29 fF). A 1.5 um pull-up instead of 0.5 um then gave a missed edge at tt and at ss and no gain in INL, so 0.5 um stays.
2. With every bus on the left, CQ and CQB carried 60 fF against 35 fF on CI and CIB, because bus y's selects sit at the far end of the core. The right-hand bus balances the four at about 34 fF.
3. With the schematic's grading the extracted cell read 2.31, 8.48 and 3.72 degrees at tt, ss and ff, with no missed edge, because at ss the steps fell from 34 to 12 ps through every quadrant. Runs outside the sign-off with one group of extracted wire taken out gave 3.63 degrees at ss without the wire of x and y, 5.79 without that of the mix node and 6.79 without that of the selects. Selects of half and twice the width read 10.09 and 8.72 degrees at ss. The units were regraded from the extracted step sizes: a geometric mean over tt, ss and ff (3.19, 2.19, 1.61, 1.41, 1.43, 1.62, 2.05, 3.28 um) read 3.13, 5.96 and 5.86 degrees, but 10.34 degrees in one of the five seeds at ss; ss weighted twice (unit 7 at 3.96 um) read 6.67, 1.82 and 9.38 degrees and lost three periods at tt; the mean of the two with unit 7 kept at 3.28 um is the cell as drawn.

On the drawn cell (`signoff sim signoff/lane.toml pi`, extracted, tree of commit ff923b4) the INL is 3.96, 4.22 and 6.58 degrees at tt, ss and ff, 3.63 at ss, 1.71 V and -40 C, 4.25 to 5.24 over the five seeds at tt and 5.32 to 7.32 over those at ss. One period at tt and one at ss and -40 C fall outside the window, none at ss, ff or in any seed at ss. The 4-code span errors are 12.17, 12.44 and 20.70 ps, and the duty range 0.49, 1.35 and 0.31%. The span and duty rows stay in `signoff/pending` with these figures, beside the four-way cell's and the steered-current mixer's. The whole lane on this cell trained and carried 179 bits with no error at tt, ss and ff in CI and at ss, 1.71 V and -40 C outside it, where the odd-even skew fell from about 30 ps on the four-way cell to 6 to 10 ps (`doc/crossed_corners.md`). With segment 2 stepped from code 17 across the boundary to 15 and back under PRBS7 at ss (`make lane-step`), the lane carried 133 bits at each electrode input with no error.

**Interpolator judged on clocks that the lane never gives it.** The `pi` bench drove the drawn cell from 50 ohm sources with 50 ps edges into 80 fF, where it read 4.2 degrees at ss, while the lane drives each interpolator through a branch of `ckin` on 30 fF of wire. The bench now does what the lane does: the four bench clocks enter `ckin` through 50 ohm, the cell sits on segment 1's branch, every branch carries its 30 fF, and CKPI and CKPIB drive `retime`, four `mux2`, the bang-bang flop and a dummy flop, with the wires of `segment.sp`. On that bench the extracted cell at ss, with the branch's output stage at 4/8, read 11.73 degrees, a 4-code span error of 42.8 ps and 3 periods outside the window, and the steps of every quadrant ran 35, 37, 36, 32, 26, 19, 11 and 4 ps.

`benches/pi_drive.sp` (`signoff sim sweeps/pi_drive.toml pi_drive --corner ss --samples 0`) holds codes 0 to 8 of the first quadrant with two copies of the extracted cell on the same CKPI loads, one on the clock input and one on 50 ohm sources, and writes the clock inputs, the selects, the ramps and mixer A's mix node. The mix node itself crossed half supply 24 to 27 ps later at each code on the clock input, but its lowest level rose from 0.08 V at code 0 to 0.41 V at code 4 (0.02 to 0.28 V on the sources), and the delay from its crossing to CKPI's edge grew by 35 ps over the quadrant (17 ps on the sources). That is where the steps bunch. A mixed code pulls the mix node down fully only while both ramps are high. The branch gave edges of 132 ps rising and 95 ps falling (20 to 80%) at the cell, so each select output was low for 412 ps instead of 429 ps, and the ramps, which rise slowly through their starved stage and fall fast, stayed above half supply for 319 and 308 ps instead of 342 and 329 ps. They overlapped for about 110 ps instead of 130 ps, so at the middle codes the mix node was reset before it had fallen, and the sharpener and the edge pulse fired later the more evenly the weight was split. The schematic cell keeps its faster ramps on the same branch, which is why it read 2.1 degrees there. Coupling was ruled out first: each drawn clock line carries 34 fF, mostly to the select enables, which are static within a quadrant, and less than 0.4 fF to any node that moves with the code.

The branch's output stage is now 8/16, and the same deck gives these steps at ss:

| `ckin_buf` stages | Steps of codes 0 to 8 (ps) | Lowest mix level, codes 0 to 8 (V) |
|---|---|---|
| 1.5/3, 4/8 (before) | 33.5, 36.3, 36.1, 32.2, 26.4, 19.4, 11.8, 1.7 | 0.08 to 0.41 |
| 1.5/3, 6/12 | 31.0, 28.8, 27.6, 27.6, 26.7, 24.6, 20.4, 10.2 | 0.02 to 0.30 |
| 1.5/3, 8/16 (kept) | 30.2, 26.8, 24.2, 24.0, 25.2, 25.8, 24.8, 15.5 | 0.00 to 0.25 |
| 6/12, 16/32 | 30.4, 26.9, 24.4, 24.0, 25.0, 25.7, 24.7, 15.1 | 0.00 to 0.25 |
| 1.5/3, 8/16, the other two branches each driving an interpolator on its CKPI loads | 30.2, 26.8, 24.2, 24.0, 25.2, 25.8, 24.8, 15.5 | 0.00 to 0.25 |

A wider first stage gains nothing. The last row is why the `pi` bench leaves the other branches' cells out: they reach segment 1 only through the clock input's first stages, and a deck with three interpolators costs three times as much. At ss, 1.71 V and -40 C the same deck with the 8/16 stage gave steps of 23.6 to 32.1 ps with the mix node reaching the rail at every code. On the new bench (`signoff sim signoff/lane.toml pi --corner tt,ss,ff --samples 0`) the extracted cell reads 4.31, 2.55 and 6.64 degrees at tt, ss and ff, 4-code span errors of 12.4, 6.1 and 21.1 ps, single-step errors of 11.3, 6.4 and 11.5 ps, 2, 0 and 0 periods outside the window, a duty range of 0.43, 0.75 and 0.29%, and 5.02 degrees at ss, 1.71 V and -40 C. The quadrature at the cell's inputs is 2.8, 3.2 and 2.3 ps.

**Mismatch of the interpolator's phase curve comes mostly from its clock branch.** With the branch at 1.5/3 and 8/16 the five seeds at ss (`signoff sim signoff/lane.toml pi --corner ss --samples 5`) read 3.49 to 4.70 degrees, 4-code span errors of 9.3 to 16.1 ps, 8-code span errors of 9.0 to 17.1 ps, single-step errors of 6.7 to 10.4 ps, a duty range of 0.68 to 4.75% and 4.4 to 5.2 ps of quadrature at the cell's inputs. The duty moved by quadrant, 46.6 to 48.3% in quadrants 0 and 1 and 48.4 to 51.4% in quadrants 2 and 3 in seed 5, which points at the phases rather than at the mixing units. The seed's deck was run again with the mismatch of one group of devices taken out (the kit's mismatch term divides by the square root of the instance parameter `mult`, which changes nothing else, so `mult=1e6` on a group removes its mismatch alone):

| Mismatch taken out, seed 5 at ss, extracted cell on the 8/16 branch | span4 (ps) | span8 (ps) | single step (ps) | duty range (%) |
|---|---|---|---|---|
| none | 16.13 | 17.12 | 8.36 | 4.75 |
| quadrant selects | 15.10 | 15.75 | 8.11 | 3.82 |
| slope stages (switches, starved sources, keepers) | 14.24 | 16.40 | 7.72 | 4.83 |
| mixing units | 12.94 | 13.80 | 7.82 | 4.61 |
| sharpening inverters | 15.47 | 16.81 | 7.90 | 4.76 |
| the rest of the cell (decoders, edge pulses, output pair, bias) | 17.50 | 17.79 | 9.26 | 4.85 |
| every device of the cell | 10.61 | 11.46 | 7.32 | 3.71 |
| the clock input's buffers | 11.15 | 9.56 | 6.77 | 2.20 |
| the clock input's first stages only | 12.70 | 12.11 | 7.95 | 2.98 |
| the clock input's second stages only | 14.54 | 14.43 | 7.18 | 4.21 |

So the branch's first stage (1.5/3, the smallest device on the path) paid for more of the mismatch than any group inside the cell, and the mixing units for less than the stronger-branch argument assumed. The branch is now 6/12 then 16/32, and the dummy first stages that balance CKI's five loads against the other phases' three are 6/12 too. A first stage of 6/12 ahead of the 8/16 output stage was tried first, on seed 5: its sharper drive left the phases high for only 400 ps at the cell instead of 412 ps, and the cell read 8.55 degrees and a 4-code span error of 33.8 ps, because the ramps' overlap depends on the clocks' high time (the entry before). With the 16/32 output stage the clocks are high for 409 ps with 43 ps edges. On the new bench the five seeds at ss read 3.01 to 4.09 degrees, 8.8 to 13.6 ps and 9.2 to 15.7 ps of 4- and 8-code span error, 6.8 to 10.4 ps of single-step error, a duty range of 1.31 to 2.93% (10 to 23 ps, against up to 38 ps before) and 0.95 to 1.51 ps of quadrature. The typical cell reads 4.21, 2.69 and 6.70 degrees at tt, ss and ff, 12.3, 6.9 and 21.2 ps of 4-code span error, 10.6, 7.2 and 11.5 ps of single-step error, a duty range of 0.42, 1.07 and 0.30%, 2, 1 and 0 periods outside the window and 0.8 to 1.2 ps of quadrature, and 4.38 degrees at ss, 1.71 V and -40 C. The branch costs 3.6 mW more at tt (the `pi` bench's clock input and loads, 11.39 against 7.77 mW).

Two changes inside the cell were tried on the same bench with the 8/16 branch, each by resizing the devices in the extracted netlist, and both were worse. The ramps' reset current halved (the starved NMOS of each slope stage at 20 instead of 40 um) should have kept the ramps high longer, but the mix node then no longer recovered between edges (its highest level fell from 0.87 to 0.67 of the supply at ss), and the cell read 7.42, 8.06 and 7.75 degrees and 6, 2 and 0 periods outside the window at ss, tt and ff. The select pull-ups at two thirds of their width did the same from the other side, and at ss 20 codes had no settled edge.

**A current-integrating mixer for the cold end of the range.** The drawn cell mixes with units that have a pull-up and a pull-down, and the early and late units fight while only one phase has risen, so the phase of the mix node rests on the ratio of PMOS to NMOS drive. That ratio moves with temperature and supply (95 against 59 uA at mid-supply in the cold), which is why the cell reads 7.6 and 8.6 degrees at tt and ff at 1.71 V and -40 C. The replacement being designed integrates instead. Each mixer's mix node starts at the rail, and each of eight equal units then discharges it with one unit current from the moment its window opens. With w units on the late bus, the charge taken by the time t after the early phase's edge is I (8 t - 200 ps w), as long as both phases have started, so the node crosses any threshold at t = C dV / 8I + w x 25 ps. The step is a ratio of like NMOS currents and does not depend on the threshold, the supply or the P/N ratio, and every code crosses on the same trajectory, so the stages that follow add the same delay at every code. The hand numbers at 1.71 V and -40 C: eight units of 25 to 30 uA on 70 to 90 fF fall at 2.5 to 3.5 V/ns, so with one unit late the node is still near 1.2 V when the late phase arrives 200 ps in, above the 0.8 V at which each unit's steering nfet leaves saturation, and it crosses 0.9 V 250 to 300 ps after the units open. The early bus's window lasts until the late phase falls, so both buses draw until 600 ps after the early edge. The logic's pins, the quadrant walk of unit 7 and mixer B on the rotated phases stay as they are.

These forms were simulated on the `pi` bench with the schematic (`signoff sim signoff/lane.toml pi --schematic --samples 0`, run outside the tree on commit 13614d5 with a draft cell in place of `spice/pi.sp`) and on 12 ns copies of that deck that write the inner nodes. Each step below mended what the one before it showed.

| Form | What the simulation showed |
|---|---|
| current source below its two window switches | each start dumps the charge of the switches' inner nodes, sitting at 0 V, into mix, a 0.55 V step at the early edge; steps of 10 to 34 ps within a quadrant at tt, 14.1 degrees |
| source on mix, switches below it | the source's own node floats up while it is off, and the eight sources' gate charge moved `ibias` by 33 mV at each start, a third of the unit current |
| source always on, steered into mix or into vddc, a steering branch for each bus in every unit | steps of 25.9 and 25.3 ps at the mix node at tt, but the branch of the bus that a unit is not on still joins mix when its window opens; 5.72 degrees and a 4-code span error of 14.5 ps at tt, 4.48 degrees and 11.1 ps at ff, 1.71 V and -40 C |
| one steering pair for each unit, its window from one gate of its selects and both buses | that gate answered one bus 23 ps later than the other, through the inner node of its series nfets, which would move alternate quadrants |
| the window gate split into like halves for the two buses | the two buses open within 1.5 ps of 200 ps apart at tt; 2.74 degrees, 4-code span error 11.1 ps, 8-code 8.4 ps and largest step error 10.3 ps at ff, 1.71 V and -40 C (against 8.61 degrees and 27.8 ps for the drawn cell there), but the odd quadrants 100 ps late at tt, 1.71 V and -40 C and no settled edge in whole quadrants at ss, where the slow selects cut the precharge short |
| buffered selects, a precharge from the unbuffered ones, and a steering nfet for each half | the precharge completes at ss, but the last one or two codes of each quadrant give no settled edge at tt and ss, and ff at 1.71 V and -40 C reads 10.0 degrees with steps of 20 to 52 ps |

The last row is a timing limit, not a mismatch. The units open and shut a fixed number of gate delays after the phases (four here), the mix node is precharged in the 200 ps while both phases are low, and the latest crossing, C dV / 8I + 175 ps after the units open plus the time the threshold stage needs to answer, must come before the precharge starts. The precharge must also let go before the units open. With one precharge signal from the gap, which lets go two stages ahead of the units and so also starts two stages ahead of them, that leaves C dV / 8I between about 240 ps (the late units must be fully on at the first step) and 425 ps less two stages and the threshold stage's 50 to 150 ps, which was empty at tt and ss on the draft. Three ways round it were tried and none closed it. A precharge gate that starts from the buffered phases and lets go from the selects leaves only about 100 ps of precharge at ss. A latch set by the crossing, which precharges from then until the gap, needs a set path well under 100 ps on a 3 V/ns ramp and a release ahead of the next opening. The first latch, slower than both, let the precharge overlap the next opening (steps of 15 to 22 ps at tt). With a regenerative pull-down that speeds the threshold stage, a precharge cut from the gap and a reset assist, the set path still took 200 to 250 ps from the crossing to the precharge, and the bench found no settled edge at codes 3 to 7 of each quadrant at tt and at any code at ss. Skewing the select buffers to hold the windows open 100 ps longer slowed their rising edge so much that the gap vanished. These drafts were not kept in the tree, so their figures cannot be rebuilt from it.

Other things the drafts showed and the next form must keep: the selects' rising output (pfet-driven) is slower than their falling one, which shortens the gap by 60 to 100 ps at ss unless each select drives only a buffer; the window gates' own gate charge couples into mix through the steering nfets, and because only the early units' gates move at the early edge the coupling changes by about 1 to 3 ps a code; one mixer's crossing kicks the bias line that the other one integrates on, so each mixer has its own line behind a 2 kOhm nfet and 1 pF; and with the output pair unchanged, CKPI and CKPIB crossed 36% of the supply away from half supply at ff, 1.71 V and -40 C on the last draft (11% on the one before). The lane keeps the drawn cell until a form meets the rows at every corner and at the cold points, and the rows of that cell (the cold points at tt and ff, duty, and the 3- and 7-code spans) come with it.

The `pi` bench now also prints the 3- and 7-code span errors (`span3_ps`, `span7_ps`), which the launch budget holds beside the 4- and 8-code ones, and where CKPI crosses CKPIB (`pair_cross_pct`, the largest distance of a crossing from half supply, in percent of the supply).

### Current-mode drafts (schematic, not kept)

The precharged forms above could not fit a precharge, a ramp and a detection into the 200 ps between a mixer's edges at every corner. A current-mode form needs no precharge. Four NMOS pairs hang on one pair of output nodes, their gates on the clock phases as they come (CI and CIB, CIB and CI, CQ and CQB, CQB and CQ), so every phase sees the same load at every code and no select sits in the clock path. Eight equal unit currents (W = 1, L = 0.5, 12.5 uA each, mirrored from the cell's 50 uA diode) are each steered into one pair's tail by one of four switches, whose gates are NOR2s of the unit's weight bit and the bus select, so a code step moves one unit and a quadrant step moves unit 7 alone. The outputs carry PMOS triode loads (W = 0.6, L = 0.2, about 7.6 kOhm at 100 uA, so the common mode sits 0.4 V below the supply) and an NMOS capacitor each. Hand numbers: with the load's time constant well above the 200 ps between two phases, each pair's share of the output is a ramp, and the weighted sum of two ramps crosses zero in proportion to the weights, which are ratios of like NMOS currents. A time constant of about 800 ps keeps the sum of a switching edge of 40 ps within 3.5 ps of a straight line (a Python sum of two filtered square waves), but shrinks the swing to a fifth of I R; the drafts used about 300 ps and 0.37 V of differential swing at code 0.

The output pair comes from two mirror amplifiers with swapped inputs, then inverter stages whose two halves are cross-coupled by inverters of a third to a half of their width. Each cross-coupled stage takes the two halves' edges to their average, so it divides the first amplifier's rise-fall difference (54 ps at ss, 1.71 V and 95 C) by two to three. The last stage's own P-to-N difference is not divided, so an uncoupled stage with the driver's fanout comes before the driver, with the opposite edge.

Static-code decks (each code held for 12 periods, through `ckin` with the lane's loads, schematic, nominal devices; not the `pi` bench's sweep). Neither these decks nor the draft cells were kept in the tree, so the figures below cannot be rebuilt from it. The cell that replaced them is in the next section.

| Point | INL (deg) | 4-code span error (ps) | largest step error (ps) | CKPI duty, distance from 50% (%) | power (mW) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 5.66 | 16.8 | 8.7 | -0.51 to 0.62 | 2.13 |
| ss, 1.71 V, 95 C | 5.65 | 17.4 | 8.8 | 2.02 to 3.05 | 2.47 |
| ff, 1.89 V, -40 C | 6.38 | 22.4 | 9.7 | -0.56 to 0.79 | 2.73 |
| ss, 1.71 V, -40 C | 5.88 | 14.6 | 10.4 | -0.12 to 2.88 | 1.91 |
| tt, 1.71 V, -40 C | 5.33 | 14.6 | 9.2 | -0.67 to 1.04 | 1.97 |
| ff, 1.71 V, -40 C | 6.12 | 21.1 | 9.8 | -1.15 to 0.14 | 2.03 |

(The INL and span columns are of the draft before the uncoupled stage, which moves only the duty; its duty is in the rows at ss, 1.71 V and 95 C and at ff, 1.89 V and -40 C. The cold rows are of the draft with the mirror amplifiers and two coupled stages.) Every code gave an edge at every point, and the step pattern within a quadrant is the same at every point, 34, 32, 27, 24, 23, 22, 20 and 18 ps within 3 ps, so it comes from the load's time constant and not from a drive ratio. Grading the units to that curve, or a longer time constant, is the next step for INL and span. The duty is not yet held: the final stages' P-to-N difference moves the duty by about 2.5% between ss at 95 C and ff at -40 C, so a fixed sizing cannot keep 1% at both. A duty-cycle loop that compares CKPI's and CKPIB's averages through like filters, or a first stage whose rise and fall match by construction, is what is left to try, then the drawing. Found on the way: with one unit's select lines swapped, the quadrants held 9 and 7 units instead of 8, which showed as a differential swing that rose towards the end of each quadrant; and decks of four periods a code measured the output before the integrating load had settled after the enable, which looked like a quadrant-dependent INL of 20 degrees.

### The current-mode interpolator (`spice/pi_cm.sp`, schematic, not yet in the lane)

The current-mode cell is built beside the lane's cell, with exactly its pins, so that the `pi` bench takes it by a name change (`benches/pi_cm.sp` shares the clocks, clock input, bias and sweep in `benches/pi_bench.inc` and the loads and run in `benches/pi_load.inc` with `benches/pi.sp`). Four NMOS pairs share one pair of summing nodes, their gates on CI and CIB, CQ and CQB, CIB and CI, and CQB and CQ as `ckin` gives them. Eight unit currents, mirrored from the 50 uA reference, are each steered into one pair's tail by the existing decode, unit 7 at the quadrant step. A linear preamplifier and a mirror converter take the summing nodes' difference to a rail-to-rail pair, and two inverter stages tied across by half-width inverters drive CKPI and CKPIB. Both edges of CKPI come from the same units, loads and stages, so no second mixer and no duty loop is used.

| Block | Devices | Size and reason |
|---|---|---|
| Units | one nfet a unit, L = 1, steered by four switches driven by NOR2 of the weight bit and the bus select | W from 4.86 to 8.01 um, 48 um in all, so 300 uA from the reference at 6.25 uA per um; graded as below |
| Pairs | four nfet pairs, W = 4, L = 0.15 | short for a fast switch, wide enough for a whole 300 uA tail |
| Loads | `res_high_po`, w = 5.73, l = 49.6; nfet gate capacitor, W = 4, L = 1.7 | 2.8 kOhm and 57 fF a side; tau about 270 ps with the preamplifier's gates |
| Preamplifier | nfet pair W = 12, L = 0.5 on 200 uA, `res_high_po` loads of 4 kOhm | raises the crossing slope about four times, offset as below |
| Converter | nfet pair W = 4, L = 0.3 on 200 uA, pfet mirrors W = 6, L = 0.15 | each output pulled up through one mirror and down through two, so its two edges carry the same current |
| Output | two stages, 0.84/2 and 2/5, tied by inverters of half their width; drivers 6.5/18.4 (CKPI) and 4/11.6 (CKPIB); cross-coupled keepers 1.5/4.2 | CKPI also clocks the two bang-bang flops, so its driver is larger; the keepers hold the outputs' crossing near half supply |

Hand numbers:

- Time constant. The summing node carries the 57 fF gate capacitor, the preamplifier's gate (6 um2, about 33 fF in saturation) and the pairs' drains and the resistor's own capacitance, about 100 fF in all. With 2.8 kOhm (317 Ohm a square over 8.7 squares, plus the heads) tau is about 280 ps. The bench agrees: at code 0 one pair switches its whole current, the slope at the crossing is I / C, and 3.1 mV/ps at 300 uA gives C = 97 fF and tau = 270 ps at tt.
- Spread of tau. The kit's poly resistor moves by 12.5% with the sign-off passives and by 0.05% per kelvin, and the MIM capacitor by 11.5% with them, in the same direction. A gate capacitor moves the other way, its oxide 3.7% thicker at ss and thinner at ff. With the gate capacitor tau spans about 0.88 to 1.12 of typical from ff at -40 C to ss at 95 C, against about 0.75 to 1.30 with the MIM capacitor of attempts 1 to 4.
- Memory. The load is never reset, so a step error decays by exp(-400 ps / tau), 0.23 at 270 ps, from one half period to the next. The first period after a code step therefore moves by more than the step (up to 46 ps for a 25 ps step at ss on attempt 5), which the missed-edge window of 50 ps must hold.
- Grading (X1). Attempt 2 ran equal units and read mean steps of 26.7, 28.4, 29.1, 26.6, 24.9, 23.5, 21.5 and 19.4 ps by position in the quadrant. Unit j's width was set to 4 um times 25 ps over its step, then scaled to the same total, which inverts that cumulative curve to first order (3.72 to 5.03 um, attempt 3). Each later grading inverted the curve of the run before it in the same way. The curve changes with tau and with the current, so the final widths take the curve of attempt 9 at tt and move a fifth of the way towards its curve at ss, g = g_tt^0.8 g_ss^0.2, which a first-order sum of each point's steps showed to balance the span errors at ss with 40 uA and at ff with 60 uA.
- Offset (X2). The kit's nfet mismatch coefficient is 3.36 mV um, so the preamplifier pair (6 um2 a side) gives 1.9 mV sigma. The loads differ by 0.30% sigma (0.21% each from the kit's body coefficient over 284 um2), 1.3 mV on the 0.42 V that they drop at tt. The converter's pair (1.2 um2) gives 4.3 mV, a quarter of it at the input. Together about 2.6 mV sigma, which at the crossing slope of 2 mV/ps at tt moves an edge by 1.3 ps and the duty by 0.3% sigma (twice that at the 1.3 mV/ps of ff with 40 uA). The seeds showed more than this, as below.
- Duty (X3). The differential crossing has both edges through the same devices. Where CKPI crosses half supply then depends on how its driver's pfet and nfet share the load, which the keepers and the tied halves hold close.

Each attempt below was run with `signoff sim sweeps/pi_cm.toml pi_cm --corner POINT --samples 0 -j 1` on that attempt's cell in a copy of the tree (schematic, nominal devices, 10 ps step). The worst figure over the points run is given with its point.

| Attempt | Change | Points | Worst figures | What it showed |
|---|---|---|---|---|
| 1 | equal units of 12.5 uA, converter of W = 6, L = 1 on 100 uA, no preamplifier | tt | INL 13.98 deg, 1-code 20.5 ps, 4-code span 50.7 ps, duty range 9.72%, 16 missed edges | the converter slewed at about 6 mV/ps, so its delay followed each code's input slope |
| 2 | preamplifier, converter of W = 4, L = 0.3 on 200 uA | tt | INL 3.28 deg, 3- and 4-code span 11.44 and 11.46 ps, 1-code 6.05 ps, duty range 0.65%, CKPI-CKPIB crossing 6.82%, 3.25 mW | the steps fall from 29.1 to 19.4 ps through a quadrant, the load's curve |
| 3 | units graded to attempt 2's curve, drivers 5/12.5 and 4/10, keepers 0.84/2 | tt, ss, ff and four cold points | tt: INL 0.73 deg, spans under 2.2 ps, duty range 0.61%, 3.32 mW; 4-code span 10.17 ps at ff, duty range 1.30% at ss, crossing 9.86% at ff, -40 C, one missed edge at ss and at ss, -40 C | tau moves the curve between ss and ff; a 3 to 5 mV offset of the summing nodes at ss; CKPIB's edges lead CKPI's, whose load is larger |
| 4 | loads 3.5 to 2.8 kOhm, drivers 6.5/17.5 and 4/11, keepers 1.5/4 | the eight points | 4-code span 13.13 ps at ff, duty range 0.81% at ss, -40 C, duty 1.06% and crossing 5.71% at ff, -40 C, no missed edge | the shorter tau holds the code steps within the window at ss, and the sized drivers bring the crossing from 9.86 to 5.71% |
| 5 | gate capacitors for the MIM capacitors | six points | 4-code span 11.16 ps at ff, duty range 0.74% at ss, -40 C | tau spreads less, the span error at ff falls by 2 ps |
| 6 | widths that minimise the largest span error of a first-order sum over the six points | the eight points | 4-code span 8.66 ps at ss, 1-code 6.27 ps, one missed edge at ss and at ss, -40 C | the widths zigzag (unit 7 grew to 5.74 um), so the quadrant step overshoots; dropped |
| 7 | attempt 5's widths regraded to its tt curve, driver pfets 5% wider | five points | 4-code span 8.33 ps at ss and 8.02 ps at ff, one missed edge at ss, duty 1.0% at ss | balanced over tau but not over the current |
| 8 | attempt 7 with every unit 1.25 times wider (250 uA) | eleven points | 4-code span 9.32 ps at ss with 40 uA, one missed edge and duty range 0.71% there | a larger current steepens the crossing and moves the curve towards that of ff |
| 9 | every unit 1.5 times wider (300 uA) | eight points | 4-code span 11.16 ps at ff with 60 uA, 9.80 ps at ff; every other goal met | the ss points meet every goal, the ff points read the current's shift of the curve |
| 10 | attempt 9 regraded a fifth of the way from its tt curve towards its ss curve | the twelve points | 4-code span 9.27 ps at ff with 60 uA, 8.96 ps at ss with 40 uA, 8.76 ps at ff; every other goal met at every point | the cell in `spice/pi_cm.sp` |

Runs beside the attempts: the summing nodes' offset at ss (attempt 4's cell) is not numerical (a 2 ps step read the same duty range, 0.77%), is mostly gone with ideal 26 ps input phases in place of `ckin`'s (0.2 to 0.3 mV at the one-pair codes against 2.9 to 4.9 mV, duty range 0.54%), and about half of it comes from the bang-bang flops' kickback on CI1, CIB1, CQ1 and CQB1 at CKPI's edges (with the flops fed from ideal phases, 0.5 to 2.7 mV). The cell's answer is a steeper crossing, which attempts 8 to 10 give. Drivers of equal size with a pfet-to-nfet ratio of 3 in every stage (two runs at four points on attempt 3) moved the crossing at ff, -40 C from 9.86 to 10.47 and 11.37%, because CKPI's heavier load, not the ratio, parted the two outputs.

The goal of 8 ps on the 3- and 4-code spans is missed at three of the twelve points after ten attempts, by up to 1.3 ps, and at two of the five seeds at ss (up to 9.60 ps). The cause is the curve's spread, which a fixed grading cannot follow: tau spans about 0.88 to 1.12 of typical over the sign-off passives, and the current, 20% either side with the reference, moves the curve as far again through the converter's slope-dependent delay. The best cell is attempt 10, and drawing the cell starts from it.

**Seeds moved when the bench was split.** The first split of `benches/pi.sp` put the present cell's instance after its loads, and the clean-clone `.ci/run` of commit 4fb2311 passed, but the `pi` rows with mismatch read other figures than before (4-code span 8.43 to 18.69 ps against 8.61 to 17.67), because the kit's mismatch draws follow the order of the devices in the deck. The loads now sit in their own include after the cell, so the present cell's deck has its devices in the old order and two parameters more. The current-mode deck keeps its cell after the loads, as in the run of its table below.

`make pi-cm` on commit 3b16fd1 (the cell of attempt 10, schematic, one ngspice thread a run) wrote `doc/pi_cm_table.md`, generated by `scripts/pi_cm_table.py`. Its points, with every miss against the goals of this cell:

| Run | Bench | Point | Exit | inl_deg | dnl_ps | span3_ps | span4_ps | span7_ps | span8_ps | duty_pct | duty_range_pct | pair_cross_pct | missed_edges | amplitude_mv | crossing_slope_mv_ps | power_mw | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| goal | | | 0 | ≤ 4.5 | ≤ 8 | ≤ 8 | ≤ 8 | ≤ 8 | ≤ 8 | ≤ 1 | ≤ 0.6 | ≤ 5 | ≤ 0 |  |  |  | |
| `ff` | `pi_cm` | `ff` | 0 | 2.327 | 3.73 | 8.22 | 8.76 | 4.15 | 0.79 | 0.57 | 0.29 | 2.6 | 0 | 343.6 | 1.568 | 4.1 | span3_ps, span4_ps |
| `ff_cold` | `pi_cm` | `ff_cold` | 0 | 2.036 | 3.47 | 6.89 | 7.01 | 3.95 | 1.01 | 0.88 | 0.36 | 4.64 | 0 | 328 | 1.573 | 3.36 | none |
| `ff_hot_low` | `pi_cm` | `ff_hot_low` | 0 | 1.263 | 1.7 | 3.9 | 4.6 | 2.23 | 1.02 | 0.51 | 0.28 | 3.59 | 0 | 328.9 | 1.565 | 3.55 | none |
| `ff_iref40` | `pi_cm` | `ff_iref40` | 0 | 1.893 | 3.12 | 7.1 | 6.94 | 3.56 | 0.78 | 0.49 | 0.25 | 2.36 | 0 | 287.6 | 1.279 | 3.66 | none |
| `ff_iref60` | `pi_cm` | `ff_iref60` | 0 | 2.483 | 4.26 | 9.27 | 9.27 | 4.9 | 0.78 | 0.69 | 0.36 | 2.81 | 0 | 398.2 | 1.816 | 4.53 | span3_ps, span4_ps |
| `present_vdd178` | `pi_present` | `tt_vdd178` | 0 | 4.398 | 10.56 | 15.45 | 12.8 | 10.94 | 2.6 | 2.55 | 0.48 | 10.3 | 2 | n/a | n/a | 5.71 | dnl_ps, span3_ps, span4_ps, span7_ps, duty_pct, pair_cross_pct, missed_edges |
| `present_vdd182` | `pi_present` | `tt_vdd182` | 0 | 4.068 | 10.7 | 14.36 | 12.09 | 11.15 | 2.59 | 2.43 | 0.41 | 10 | 2 | n/a | n/a | 6.01 | dnl_ps, span3_ps, span4_ps, span7_ps, duty_pct, pair_cross_pct, missed_edges |
| `ss` | `pi_cm` | `ss` | 0 | 1.591 | 2.35 | 5.86 | 6.2 | 3.02 | 1.82 | 0.77 | 0.54 | 3.73 | 0 | 335.6 | 2.123 | 3.38 | none |
| `ss_cold` | `pi_cm` | `ss_cold` | 0 | 0.72 | 1.28 | 1.9 | 2.22 | 2.57 | 2.06 | 0.44 | 0.59 | 3.54 | 0 | 354.3 | 2.148 | 3.28 | none |
| `ss_cold_high` | `pi_cm` | `ss_cold_high` | 0 | 0.64 | 1.74 | 1.77 | 2.27 | 2.67 | 1.83 | 0.27 | 0.54 | 1.84 | 0 | 367.9 | 2.176 | 3.97 | none |
| `ss_hold2` | `pi_cm_hold` | `ss_hold2` | 0 | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | 0 | n/a | n/a | n/a | none |
| `ss_hold3` | `pi_cm_hold` | `ss_hold3` | 0 | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | 0 | n/a | n/a | n/a | none |
| `ss_iref40` | `pi_cm` | `ss_iref40` | 0 | 2.154 | 3.19 | 7.72 | 8.96 | 3.92 | 2.02 | 0.87 | 0.59 | 3.74 | 0 | 289.4 | 1.79 | 3.03 | span4_ps |
| `ss_iref60` | `pi_cm` | `ss_iref60` | 0 | 1.414 | 2.25 | 4.58 | 5.27 | 2.99 | 1.52 | 0.68 | 0.49 | 3.78 | 0 | 366.2 | 2.358 | 3.68 | none |
| `ss_seeds` | `pi_cm` | `ss_sample_1` | 0 | 2.038 | 2.68 | 6.3 | 7.09 | 4.34 | 3.24 | 2.22 | 0.93 | 3.64 | 0 | 330.7 | 2.094 | 3.36 | duty_pct, duty_range_pct |
| `ss_seeds` | `pi_cm` | `ss_sample_2` | 0 | 1.783 | 2.5 | 5.47 | 6.35 | 3.4 | 1.14 | 3.82 | 0.33 | 3.65 | 0 | 337.8 | 2.153 | 3.38 | duty_pct |
| `ss_seeds` | `pi_cm` | `ss_sample_3` | 0 | 2.895 | 3.11 | 7.91 | 9.6 | 6.74 | 5.42 | 1.39 | 1.39 | 3.19 | 0 | 322.8 | 2.014 | 3.3 | span4_ps, duty_pct, duty_range_pct |
| `ss_seeds` | `pi_cm` | `ss_sample_4` | 0 | 3.094 | 3.31 | 8.72 | 9.29 | 7.09 | 5.86 | 1.01 | 1.62 | 4.83 | 0 | 331.8 | 2.117 | 3.37 | span3_ps, span4_ps, duty_pct, duty_range_pct |
| `ss_seeds` | `pi_cm` | `ss_sample_5` | 0 | 2.393 | 3.18 | 7.29 | 7.78 | 5.81 | 5.26 | 2.32 | 1.47 | 2.73 | 0 | 334.8 | 2.128 | 3.38 | duty_pct, duty_range_pct |
| `tt` | `pi_cm` | `tt` | 0 | 0.573 | 0.7 | 1.5 | 1.62 | 1.4 | 1.25 | 0.36 | 0.33 | 2.17 | 0 | 342.3 | 2.028 | 3.72 | none |
| `tt_cold` | `pi_cm` | `tt_cold` | 0 | 1.316 | 1.76 | 3.81 | 4.11 | 2.44 | 1.27 | 0.43 | 0.3 | 2.79 | 0 | 346.9 | 2.042 | 3.31 | none |
| `tt_enable` | `pi_cm` | `tt_enable` | 0 | 0.572 | 0.69 | 1.48 | 1.61 | 1.4 | 1.26 | 0.36 | 0.33 | 2.17 | 0 | 342.3 | 2.027 | 3.72 | none |
| `tt_hold2` | `pi_cm_hold` | `tt_hold2` | 0 | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | 0 | n/a | n/a | n/a | none |
| `tt_hold3` | `pi_cm_hold` | `tt_hold3` | 0 | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | 0 | n/a | n/a | n/a | none |
| `tt_vdd178` | `pi_cm` | `tt_vdd178` | 0 | 0.609 | 0.73 | 1.77 | 1.83 | 1.42 | 1.18 | 0.34 | 0.32 | 2.11 | 0 | 340.9 | 2.023 | 3.64 | none |
| `tt_vdd182` | `pi_cm` | `tt_vdd182` | 0 | 0.608 | 0.65 | 1.64 | 1.63 | 1.62 | 1.4 | 0.4 | 0.4 | 2.27 | 0 | 343.7 | 2.035 | 3.8 | none |

The enable run holds code 0 for 40.7 ns after the enable. The first pulse after the enable reads 50.038%, because the summing nodes still settle from the simulator's operating point, and the first pulse that the sweep measures and the last before the code change both read 50.096%, a shift of 0.000% (X3). Two periods a code against three differ by up to 7.39 ps on the rising edges and 7.51 ps on the falling ones at tt, and 12.16 and 12.07 ps at ss (X4). The cause is the deck's timing, not a slow settling: the controls change 700 ps after a CI edge, so for a code whose CKPI edge comes later in the period than that, the first edge of its run was launched before the change, and with two periods the last edge is the first one launched on the new code. That edge overshoots by the load's memory (3 to 11 ps after a 25 ps step at tt), and the next one is within 1 ps. So the decks keep three periods a code. From 1.78 to 1.82 V CKPI moves by -0.243 ps/mV on the new cell and by -0.708 ps/mV on the present one (extracted, the same deck and post, runs `present_vdd178` and `present_vdd182`). The power at tt is 3.72 mW, against 5.2 mW for the present cell in the plan and 5.86 mW on its extracted netlist on this bench (`signoff sim signoff/pi.toml pi --corner tt` on commit 4a5289b).

With device mismatch the cell misses its duty goals. Over the five seeds at ss, CKPI's duty is 1.01 to 3.82% from 50% (goal 1) and its range over the codes 0.33 to 1.62% (goal 0.6), and the 4-code span reaches 9.60 ps. The summing nodes, the preamplifier, the converter's mirrors and the output stage were written out for the same five draws (code 0, the pulses from 6 to 9 ns, nominal ss beside them):

| Run | Summing nodes (%) | Preamplifier (%) | Converter inputs (%) | Converter outputs (%) | CKPI (%) |
|---|---|---|---|---|---|
| nominal | 49.72 | 49.84 | 49.83 | 49.95 | 50.43 |
| seed 1 | 49.84 | 50.16 | 50.20 | 50.27 | 51.44 |
| seed 2 | 50.14 | 50.41 | 50.85 | 52.42 | 53.82 |
| seed 3 | 49.94 | 50.30 | 50.33 | 50.55 | 50.63 |
| seed 4 | 48.70 | 49.03 | 48.47 | 48.30 | 49.13 |
| seed 5 | 49.59 | 50.01 | 49.73 | 50.21 | 51.01 |

So the error comes from three places at once: the summing nodes (seed 4, -1.0% against nominal), the converter's mirrors (seed 2, +1.5% beyond nominal) and the output stage (up to +0.9% beyond nominal). Each attempt below changed one of them and ran the five seeds at ss (`signoff sim sweeps/pi_cm.toml pi_cm --corner ss --samples 5`):

| Attempt | Change | Duty, distance from 50% (%) | Duty range (%) | 4-code span (ps) |
|---|---|---|---|---|
| 10 | the cell in the tree | 1.01 to 3.82 | 0.33 to 1.62 | 6.35 to 9.60 |
| 11 | converter mirrors at twice the width and length | 2.08 to 4.62 | 0.79 to 2.66 | 3.72 to 9.38 |
| 12 | every converter device twice as wide, 400 uA | 0.95 to 2.84 | 0.38 to 1.66 | 8.68 to 11.84 |
| 13 | every converter device three times as wide, 600 uA | 1.14 to 2.68 | 0.49 to 1.79 | 10.85 to 14.42 |
| 14 | preamplifier pair W = 24, L = 1 | 1.90 to 5.34 | 1.64 to 4.33 | 31.63 to 34.20 |
| 15 | converter pair W = 8, L = 0.6 | 1.25 to 4.70 | 0.62 to 2.09 | 13.78 to 17.31 |
| 16 | preamplifier loads of 16 times the area | 1.47 to 4.86 | 0.86 to 2.14 | 12.82 to 17.89 |

Larger mirrors add capacitance on the converter's outputs, whose delay is C V / 2 I, so they did not help. A wider converter helps the duty a little but moves the phase curve, which would need grading again, and every slower preamplifier or converter moved the spans far off. The duty with mismatch therefore stays missed, with 1.01 to 3.82% as the best figure, and it must be met before the cell goes into the lane, where training aligns only the rising edge. A falling-edge trim that training sets, which the review of this cell names, is the remedy left to try.

### The current-mode interpolator drawn

**First drawing lost its edges.** The first `layout/pi.py` for this cell (14513 um2) passed DRC, LVS and extraction, but on the `pi` bench (`signoff sim signoff/lane.toml pi --corner tt,ss,ff --samples 0`, extracted) CKPI missed edges at most codes at tt and ss and at both cold points of tt and ss, and at ff it read 22.9 degrees, 60 ps of 8-code span and 12.3% of duty. The schematic's figures assume only the devices' own capacitance, and the drawing added it in three places. The tails carried 52 to 60 fF each, because every unit's switches sat beside its own source along the whole units row, so each tail ran the row's length, 14 to 20 fF of it to its neighbours. A tail is the pairs' common source and moves at every clock edge, so its charge is taken from the pairs, by an amount that depends on how many units the tail carries. The output chain's nets carried 16 to 20 fF (a1, b1, a2, b2, 4.7 fF of it from a1 to b1) and ampp and ampn 14 fF, because the conversion row was mirrored about its middle while the ties, keepers and mirror crossings join its two halves. With that load the 0.84/2 first stage no longer flipped the pair held by its 0.42/1 tie while ampp swung only 0.27 to 1.68 V, and CKPI stopped. The bias line also coupled 7.0 fF to CI and 6.9 fF to tail 0.

The extracted netlist at tt, with chosen wiring capacitors scaled and the sweep run again (`ngspice` on the bench's own deck, scratch copies outside the tree), gave:

| Wiring changed in the extracted netlist | Missed edges | INL (degrees) | Span errors (ps) | Duty, distance from 50% (%) |
|---|---|---|---|---|
| none | 33 | codes without an edge | | |
| bias line's coupling moved to ground, summing capacitors 38 fF | 25 | codes without an edge | | |
| output chain's nets at 0.3 | 0 | 11.38 | 22.0 to 29.9 | 7.13 |
| the same, and the couplings of the bias line and summing nodes moved to ground | 0 | 5.72 | 19.4 to 20.1 | 4.67 |
| the same, and the tails at 0.2 and the units' drains at 0.3 | 1 | 3.24 | 6.6 to 8.9 | 2.43 |
| tails at 0.2 and couplings moved to ground, output chain as drawn | 14 | 15.71 | 57.2 to 65.8 | 8.10 |

So the cell is redrawn with the 32 switches in one block under the pairs, the units' drains carrying the distance from the sources, and the whole output chain together in the middle of its row.

**Second drawing keeps its edges at tt and ff but not at ss, and stays beside the product.** The redrawn cell, the first version of `layout/pi_cm.py` (15267 um2; DRC, LVS, extraction and the planted slip `layout_cm_switch_gate` pass), puts the 32 switches in one block under the pairs, the four tails meeting it near their pairs, and the output chain in the middle of the conversion row. Its tails carry 13.8 to 18.1 fF, the units' drains 8.6 to 9.1 fF, a1 to b2 9.5 to 13.8 fF (2.3 fF from a1 to b1), ampp and ampn 7.7 fF, CKPI and CKPIB 23.0 and 18.3 fF, the summing nodes 18.3 and 17.6 fF, and the bias line couples at most 0.9 fF to a clock. On the `pi` bench with this drawing as the lane's `pi` cell (the same deck, extracted, working tree of commit b331c1f with the cell renamed, one run a point) it read:

| Point | Missed edges | INL (degrees) | Span errors 3, 4, 7, 8 codes (ps) | DNL (ps) | Duty, distance from 50% (%) | Duty range (%) |
|---|---|---|---|---|---|---|
| tt | 2 | 5.29 | 13.97, 17.03, 12.71, 11.12 | 6.05 | 2.49 | 3.78 |
| ss | 8 | 10.61 | 28.70, 26.73, 39.62, 32.82 | 24.44 | 5.51 | 10.17 |
| ff | 1 | 5.44 | 12.64, 13.78, 11.47, 10.80 | 6.09 | 2.07 | 3.49 |
| tt, 1.71 V, -40 C | 3 | 5.72 | 16.39, 16.55, 13.48, 12.53 | 10.95 | 2.85 | 4.19 |
| ss, 1.71 V, -40 C | 14 | code 7 gave no settled falling edge | | | | |
| ff, 1.71 V, -40 C | 0 | 4.69 | 10.66, 12.45, 9.85, 10.68 | 4.80 | 2.16 | 3.67 |

The schematic on the same bench at ss reads 0 missed edges, 1.59 degrees and spans of 1.82 to 6.20 ps (`signoff sim signoff/lane.toml pi --corner ss --schematic`, same tree). The missed edges at tt are quadrant steps (codes 7 to 8 and 15 to 16) whose first period is 741 to 747 ps, a jump of about 55 ps that the next period takes back, and at ss also periods of 874 ps within a code and one lost pulse. The summing nodes' own crossings show where it starts: after a one-code step at ss their rising crossing moves 26 ps at once, while the falling crossing moves 11, 9 and 2 ps over three periods (20, 2 and 0 ps on the schematic), and the converter's output then jumps 47 ps and takes 14 ps back. The extracted converter also takes 350 ps from the summing nodes to its output at ss against 218 ps on the schematic, 129 ps of it in the preamplifier, whose 4 kOhm loads now see 15.7 fF of wiring on ap and an. A chain that slow turns each code's change of amplitude and slope into delay.

Scratch copies of the extracted netlist at ss, each run again on the bench's deck, show that no single node carries it: with no wiring on ap and an, 5 missed edges and spans of 16.4 to 25.0 ps; with none on x1, x2, ct, fp and fn, 4 and 11.2 to 19.7 ps; with none on the summing nodes and the preamplifier's tail, 8 and 16.5 to 20.8 ps; without the ties between a1 and b1 and between a2 and b2, 7 and 22.8 to 33.5 ps. The lane with this drawing (`signoff sim signoff/lane.toml lane --corner tt,ss,ff --samples 0`, same tree, with the path decks' CKPI buffer resized to the cell's output stages) carried all 179 bits at each corner with launch errors of 0.025, 0.025 and 0.014 UI at tt, ss and ff, but the model's launch missed the transistors' by 53.16 ps at ss (row `launch_model`, at most 10; 6.30 and 8.32 at tt and ff), the odd-even skew by 7.47, 70.23 and 4.83 ps (row `odd_even_model`, at most 3), and the pads parted by 13.09 ps at ss (row `pad_skew`, at most 10), rows that the two-mixer cell meets. So the cell needs a faster preamplifier and converter, or a summing time constant that hides the chain's delay.

**Third attempt: the converter chain at twice the current, the summing capacitors cut by the wiring.** Scratch copies of the extracted netlist at ss, with the preamplifier's tail and loads, the converter's tail and the summing capacitors edited, read:

| Change to the second drawing's extracted netlist at ss | Missed edges | INL (degrees) | Span errors 3, 4, 7, 8 codes (ps) | Duty from 50% (%) |
|---|---|---|---|---|
| preamplifier at 300 uA on 2.7 kOhm | 8 | 7.46 | 21.76, 19.40, 28.43, 22.57 | 4.42 |
| the same, and the converter at 300 uA | 4 | 5.04 | 16.16, 19.30, 14.48, 14.82 | 3.27 |
| the same, and summing capacitors of 40 fF | 3 | 4.31 | 14.69, 16.24, 11.88, 11.69 | 2.90 |
| preamplifier at 400 uA on 2 kOhm, converter at 400 uA, summing capacitors of 40 fF | 3 | 4.43 | 13.94, 14.28, 12.66, 12.20 | 2.89 |
| the same with summing capacitors of 27 fF | 1 | 3.85 | 12.34, 12.27, 9.76, 10.14 | 2.66 |
| the same, eight periods a code instead of four | 1 | 3.08 | 10.28, 11.74, 6.19, 3.74 | 2.10 |

The last two rows show that a third of the error at four periods a code is a code not yet settled, while the 3- and 4-code spans are the phase curve's bow: at ss the steps grow from 21 to 28 ps through a quadrant and at ff they shrink from 29 to 19 ps, so one grading cannot flatten both. The fifth row is now the schematic (`doc/pi_cm_table.md` and the tables above keep the sizes before it; `spice/pi_cm.sp`: preamplifier and converter tails of 32/0.5 for 400 uA each, loads of 8.75 by 1.41 um for 2 kOhm, summing capacitors of 4/0.8) and the drawing (`layout/pi_cm.py`, where each tail's climb to the switch block now takes the nearest drain whose vertical clears the summing row's pins). The commands of `make pi-cm-drawn` on it (working tree of the commit that brings it, with run folders outside the tree) read:

| Point | Missed edges | INL (degrees) | Span errors 3, 4, 7, 8 codes (ps) | DNL (ps) | Duty from 50% (%) | Duty range (%) | Cell power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 2.71 | 8.02, 7.87, 5.81, 3.77 | 3.84 | 1.69 | 1.59 | 5.31 |
| ss | 1 | 3.64 | 11.96, 12.49, 9.99, 9.67 | 7.00 | 2.57 | 2.03 | 4.71 |
| ff | 0 | 4.12 | 14.65, 14.61, 8.01, 4.02 | 6.96 | 0.83 | 1.60 | 5.89 |
| tt, 1.71 V, -40 C | 0 | 2.77 | 10.63, 10.31, 6.77, 3.28 | 4.98 | 0.95 | 1.54 | 4.70 |
| ss, 1.71 V, -40 C | 1 | 3.11 | 6.99, 7.28, 8.36, 9.05 | 10.45 | 1.07 | 1.91 | 4.58 |
| ff, 1.71 V, -40 C | 0 | 3.76 | 13.17, 13.09, 8.04, 3.35 | 7.10 | 0.85 | 1.46 | 4.83 |

Against the two-mixer cell's extracted figures on the same bench (2, 1 and 0 missed edges, 4.23, 2.71 and 6.61 degrees, 4-code spans of 12.45, 6.92 and 21.06 ps and DNL of 10.54, 6.98 and 11.25 ps at tt, ss and ff, and 2 missed edges at each cold point), the third drawing misses fewer edges, with less INL and DNL and shorter 3- and 4-code spans, at tt and ff, and misses none at the cold points of tt and ff, but at ss its 8-code span reads 9.67 ps where the two-mixer cell meets the row `pi_span8` with 3.94, and its duty moves by 1.6 to 2.0% over the codes against 0.33 to 1.06. Over the five locked seeds at ss (`signoff sim sweeps/pi_cm_drawn.toml pi_cm --corner ss --samples 5`, same tree) it reads 2 to 4 missed edges, 3.41 to 5.60 degrees, 4-code spans of 12.16 to 17.58 ps, 8-code spans of 8.47 to 18.16 ps and duty 3.05 to 7.04% from 50%, where the two-mixer cell reads 8.61 to 17.67 and 6.29 to 14.63 ps of span in the clean-clone runs. In the lane at ss (`signoff sim signoff/lane.toml lane --corner ss --samples 0` on a scratch copy of the tree with this drawing as the `pi` cell and the path decks' CKPI buffer resized to its output stages) it carries all 179 bits with a launch error of 0.020 UI, and the model's launch and odd-even skew come within 15.11 and 15.78 ps of the transistors' where the second drawing left 53.16 and 70.23 ps, but both still miss (rows `launch_model` and `odd_even_model`, at most 10 and 3 ps), and the pads part by 13.45 ps (row `pad_skew`, at most 10; the two-mixer cell reads 6.40 there). A met row may not be missed, so the two-mixer cell stays the product until the current-mode cell settles within the bench's four periods a code at ss and its bow is shared between ss and ff.

Where the slow settling at ss comes from was looked at on the third drawing's extracted deck at ss, with the inner nodes written out and averaged over each clock period around the step from code 5 to 6, where unit 5 moves (scratch copy, one run). The moving unit's drain falls by 284 mV averaged over the period of the step and comes within 4 mV of its new level a period later, so for a moment its current has no switch to flow through, and the summing nodes' average rises by 32 and 55 mV in that period. The preamplifier's output ap then takes three periods to settle (-47, -25, -9 and -7 mV), which is the duty of the summing nodes' difference settling, while the two tails that carry no unit in the quadrant drift by 10 to 40 mV over the following periods. The bias line moves by about 1 mV, and a bias decoupling four times larger or smaller left the figures within 1 ps. A bleed of 6 or 12 uA from every tail, so that no tail floats, made it worse at ss (3 missed edges both times, 4-code spans of 14.27 and 15.46 ps). The step itself is what to mend next: a decode that closes the new switch before it opens the old one, so the unit's drain never falls. The new rows of the interpolator (INL and missed edges at 1.71 V and -40 C at every corner, the duty at every corner and in the cold, the 3- and 7-code spans) are judged on the two-mixer cell meanwhile and stand in `signoff/pending` where they miss.

## Retiming, muxes and bang-bang flop

**Mux slow and lopsided.** The first `mux2` took 170 to 190 ps, with 20 to 25 ps between main and its complement, from a weak buffer and a slow high through the pass gates. Larger gates, a ratioed buffer and stronger retime output inverters bring the mismatch under 1 ps at tt and 7.5 ps at ff.

**Flop outputs too slow at ss.** CK to `my` reached 200 ps and CK fall to `mx` 250 ps. Stronger forward and clock inverters, and feeding the `mx` and `px` latches the complement of the bit (one stage fewer), give 170 and 199 ps.

**bbpd offset of -45 ps at tt.** The decision came late. Doubling the tail and input pair to 4 um brings it to -35 ps.

**`py` complement swapped.** The first netlist had `py` and `pyb` the wrong way round. It was found by tracing polarity before simulation.

## Driver and pad

**Subcircuit multiplier ignored.** ngspice 45 ignores `m` on an instance whose devices sit in a nested subcircuit, so the ten-slice instance counted as one slice. The slice passes a `slices` parameter down and sets it as `m` on every device.

**Transient stalled in femtosecond steps.** The kit diodes' near-zero series resistance against the channel's T line stalled the driver deck at ff, and at tt with a 2 ps step. The pad diodes take `rs_int=0`, as the kit's own ESD diode wrappers do.

**Output resistance too high.** The first sizing gave 57 and 52 ohm at tt. A wider output PMOS and a shorter poly resistor give 52 and 50 ohm.

**Pads switching 55 ps apart.** Read pad by pad in the lane, the rising pad of every electrode crossed its mid level 58 to 61 ps before the falling one at tt, so both pads sat high together at each transition and the differential lingered near zero for 17 ps (54.8 ps and 17.0 ps on the `driver` bench's post-off copy, as `driver_post.py` now reads them). On a copy of the `driver` deck with one main slice's nodes written out, run outside the tree, the muxes were symmetric and the slice was not: from a rising `main`, the select gate's output fell after 58 ps, the first buffer's rose 59 ps later, the second buffer's fell 50 ps later and the pad rose 16 ps later, 183 ps in all. From a falling `main` the same stages took 95, 63, 65 and 15 ps, 238 ps in all. The select gate's pull-up (one 1 um pfet, then two in parallel) was weaker than its stack of two 0.84 um nfets, and the second buffer's 6 um pfet was weaker than its 3 um nfet against the 31 um of output gates.

Balancing each stage alone is not enough, because the nfet-to-pfet ratio moves with the corner. A pad's rising edge passes an nfet-driven select gate, a pfet-driven first buffer, an nfet-driven second buffer and a pfet-driven output stage, and its falling edge the same stages with the other device driving. So the skew follows the corner unless the select gate and the second buffer together take as long as the first buffer and the output stage. In the old chain they took 133 ps against 83. A first sizing with each stage balanced at tt (gate 0.7/1.3 um, buffers unchanged, second buffer's pfet at 8 um) read -0.2 ps at tt but -11 ps at ss and 0 at ff on that copy of the deck, which showed the effect. The fix makes the select gate faster with a lighter load, the first buffer slower (0.7/1.6 um driving 15 um) and the second buffer faster (4/11 um), so the chain reads 72, 97, 54 and 16 ps rising and 76, 90, 61 and 14 ps falling at tt (on the same copy). The `driver` bench now prints the pads' skew and the dwell at zero on its post-off copy: 1.60, -2.79 and -2.19 ps at tt, ss and ff, and 1.14, -1.73 and -5.36 ps at ss, tt and ff at 1.71 V and -40 C (`signoff sim sweeps/cold_lane.toml driver`), with the dwell at 3.2 to 4.1 ps everywhere (rising pad ahead counted positive). The slice's output stage and resistor are unchanged, so the output resistance, swing, de-emphasis and return loss stay as they were (`driver` at tt, ss and ff: 12.00, 12.00 and 12.01 dB at six slices; `rl` at tt: -26.5 dB). The chain costs more power, from the first buffer's slower edge into the wider second buffer. The lane at tt in the clean-clone `.ci/run` of commit 6ef3c36 reads 15.1 mW on the predrivers' supply against 13.1 in that of commit 6241087, 122.7 mW in all at the largest post setting against 119.7, and 99.0 mW with the post tap off against 96.8. Its pads part by 5.13, 6.40 and 4.11 ps at tt, ss and ff, with the differential within 10% of zero for a median of 3.2 to 4.4 ps of each transition.

**Pads apart in the cold, from the muxes.** The lane at 1.71 V and -40 C still parts the pads by 30 ps at ss and 12 ps at tt (`make cold-lane`), while the `driver` bench, whose muxes see an ideal complementary clock pair, reads 1.1 and -1.7 ps there. Each `mux2` switches with CKPI on its nfets and CKPIB on its pfets. Where the pair crosses below half supply both transmission gates' pfets conduct for a moment, so a high passes at once and a low waits for the late nfet, and the rising pad leads. A copy of the `driver` deck with such a clock pair, run outside the tree, shows it at tt, ff and ss at -40 C alike (16 to 40 ps). The interpolator's output pair crosses low in the cold, so this waits for the pair to cross at half supply, and stands in `signoff/pending` as `pad_skew_cold`.

**Pads apart with mismatch, from one draw for ten slices.** On the `driver` bench at ss over the five locked seeds (`signoff sim signoff/lane.toml driver --corner ss --samples 5`, schematic) the pads parted by -7.80, 4.03, 14.61, -7.15 and -4.06 ps against the 10 ps of the row `pad_skew_mismatch_ss`. The kit scales each device's mismatch by 1/sqrt(l w mult), and `mult` is a parameter of its own, apart from the instance's `m`. The slice set `m` alone, so the ten main slices of each pad drew the mismatch of one device of a slice's size, about three times that of ten slices in parallel. Every device of the driver now takes `mult` equal to `m`. The same run then read -6.67, 1.27, 7.24, -3.80 and -3.81 ps, and the nominal -2.79 ps did not move.

## Channel

**Fitted line could not be passive RLC alone.** The loss comes with several radians of extra phase by 20 GHz, which a ladder of R, L and C does not follow. The fitted function is written with linear controlled sources.

**Dielectric term not causal.** Removing the dielectric's DC delay made the group delay negative at high frequency. A wideband Debye (Djordjevic-Svensson) form replaced it.

**Skin term hard to fit.** A pure square root down to DC needed many poles. The skin term now starts at 50 MHz, and six poles give -53 dB rms error.

**Regenerated netlist differed in the seventh digit.** After numpy and scipy were installed again at newer releases, `make build` stopped, because `cmp` found the fitted values of the channel netlist changed by about 5 parts in 10^6. The build now compares the regenerated netlist with the committed one word by word and value by value within 1 part in 10^4, which still catches any change to the line or the fit.

## Far-end sampler

**Alignment by error rate hid an error.** The sampler locked one pattern period late, which pushed an injected error into the start bits. Every offset with under a quarter of its bits wrong now counts as a match, and the match comparing the most bits wins.

**Eye-peak phase wrong with an inverted post tap.** The peak of the inner opening sat at the end of the bit and read -5.9 dB instead of -12.04 dB. The phase is now the middle of the error-free range.

## Lane

**Lane transient 30 s per simulated ns.** The first deck ran `.tran 2p`, which caps the step at 2 ps in ngspice, and saved every node. The kit's device subcircuits expand to 12,900 equations for 1,860 transistors, so every step is dear. The deck runs `.tran 10p` and saves only the electrode inputs, supply currents and bang-bang outputs, which gives about 11 s per simulated ns at tt.

**Lane deck stalled in its first nanosecond.** The run before the pad diodes took `rs_int=0` made no progress, for the cause given under the driver.

**Power window past the end of the record.** The deck's stop time was written with four digits, so the record could end a few ps before the power window and the measurement refused it. The transient now runs two UI past the last window.

**Lane longer than the CI budget.** One deck carrying the post-off and the largest-post bits took 42 minutes of wall time in a whole sign-off. The two settings now run as two decks side by side, each with its own 40-bit start, which brings the whole sign-off to about 30 minutes on 8 cores. The interpolator sweep and the word clock run that come first also run side by side.

**Lane decks at 19 CPU s per simulated ns.** After the bang-bang check, the typical `lane_main` deck cost 19.2 CPU s a simulated ns with ngspice's default SPARSE solver. With `.options klu` it cost 9.0, with the same accepted time points, electrode waveforms within 0.03 mV after 14 ns and every figure unchanged. The lane decks now use KLU. The bang-bang check moved to a short deck of its own that runs beside the data decks, with the codes that training recorded. With the data decks on the trained codes from the start, only the serialiser's contents from before reset come out ahead of bit 0, and the start bits went from 40 to 8. At tt, ss and ff the figures from the same waveforms with 4 start bits match those with 40 within 0.5%.

**Lane decks killed for memory in a whole sign-off.** In the first whole run the kernel ended two of the ff lane's decks (exit -9, out of memory). A lane deck holds about 2 GB once the kit's models are expanded, whatever its length, and three corners of three lane decks beside the model benches passed the machine's 24 GB. The lane now runs at most two of its decks at once, the short bang-bang deck after the first to finish, and the sign-off runs four benches at a time (`signoff run -j 4`), which still keeps the eight cores busy.

**Sign-off past the CI time limit.** A clean-clone `.ci/run` did not finish within two hours, because the lane's spec stage alone took 4652 s. The time went to CPU, about 570 core minutes on 8 cores. The lane's two data decks cost 22 minutes each, the interpolator block deck 15 minutes at each model and lane run, and the `pi` sweep 7 to 11 minutes at each of its 11 runs. A planted fault in the clock input aimed at `launch_mismatch` ran the model bench again at every corner and seed. Four changes brought the whole run to 44.5 minutes (commit 6cc02cf). The block decks and the `pi` sweep use KLU, and the sweep runs at a 5 ps step, which gave the same INL and span error within 0.01 at ss. The deck at the largest post setting checks 46 bits instead of 133, because it is only there for power. The clock-input fault now aims at `launch_trained_tt`, a project row of the model bench at tt alone. Its old form, segment 3's Q buffer fed from CKQB, made the two-core interpolator lose its CKPI edge at code 8, so the model bench stopped instead of missing the row, and a crash is no catch. The fault now swaps that segment's Q and QB buffers, and the bench reads a launch error of 1.02 UI at tt. The configurations are signed off side by side. A 40 ps maximum step was tried and dropped, because it moved crossings by 7 to 8 ps.

**Odd-even skew apart between segments at ss.** With the extracted interpolator of commit 1f335c6, the lane at ss read odd-even skews of -2.6, -5.2 and 1.1 ps at electrodes 1, 2 and 3 (codes 11, 15 and 19), 6.3 ps apart against the 5 ps that the launch budget gives the duty error between segments, while the `pi` bench's duty at those codes differed by only 0.2%. With the quadrant selects' shared clocked stacks (the `.ci/run` of commit 23b89fb) the trained codes are 12, 16 and 20 and the skews -2.7, -3.1 and 0.6 ps, 3.7 ps apart. What spread them before was not isolated.

**Word clock check failed at ss and -40 C.** The first lane run at slow transistors, 1.71 V and -40 C stopped before training: the word clock's first period after the divider's reset read 3.92 ns. The divider's flop leaves reset 195 ps before a CKD edge, and in the cold its recovery delays that first edge by about 80 ps (370 ps from the CKD edge, against 290 ps for every later one). The check now allows the first period 200 ps and every later one 50 ps, with a test of both.

**Lane at ss, 1.71 V and -40 C.** With that check mended, `signoff sim sweeps/crossed.toml lane --corner ss_cold` on the drawn interpolator trained to codes 15, 19 and 23 and carried 179 PRBS7 bits at each electrode input with no error, a launch error of 0.015 UI and 1.62 V of swing. The odd-even skew was 27 to 34 ps, about ten times that at the sign-off corners, from the drawn cell's duty in the cold. The interpolator's own bench still finds no settled edge at most codes at that point, with its ideal 50 ps clock edges and its code changes 700 ps after a CI edge. The lane run that moves a segment across a quadrant boundary under PRBS7 was not made, because the lane's pins come from an Icarus run that writes codes only before the data starts, and the drawn cell has no code latch to make such a move safe.

## Logic

**Top level did not compile in Icarus.** The error checker's instance was named `checker`, which is a SystemVerilog keyword, so Icarus stopped with a syntax error at the instance. The instance is now `error_checker`.

**Icarus warned on every PRBS7 and decoder process.** Icarus cannot narrow the sensitivity of an `always_comb` block that reads constant bit selects such as `state[6] ^ state[5]` or `code[4:3]`, and printed a "sorry" line for each one. The feedback is now the reduction XOR of the state masked with the taps, and the decoders use shifts and masks, so each process reads whole vectors and the build is clean.

**Word missed setup into the gearbox at the kit's slow corner.** The first routed logic gave -0.98 ns of setup slack at ss_100C_1v60, on the paths from the `word` register (logic clock) into the gearbox (CKW). The logic clock reached its flops 3.2 ns after CKW's edge, through the divider's flop, a data buffer that the placer put on the divider's output because the gearbox's twenty phase inputs hung on the same net, the clock buffer and four levels of tree, while CKW reached the gearbox in 0.5 ns. The crossing had only the 4 ns of one word period. The gearbox now takes its phase from a twin flop of its own, the divider and its clock buffer are the kit's cells, and the `word` register is on CKW, loading only at the CKW edges on which the logic clock rises. Those paths have the whole 8 ns logic period, which the SDC states as a multicycle of two, and the gearbox takes the word a full word period after it loads. The words at `d` and their timing are the same as before.

**PRBS7 checker and training search too slow for 8 ns.** The same run gave -9.76 ns on the checker and -7.59 ns on the training sequencer at the slow corner. Both counted with a chain of additions inside a loop (`+=` per bit), which synthesis mapped to a ripple of the kit's full and half adders at about 1 ns each. The checker is now a pipeline of compare, count and sum, and ERRORS takes a word's errors three logic cycles after it. The search flags each 0-to-1 and 1-to-0 pair, tells none, one or more with plain logic and encodes the single pair by OR. The adders are left to ABC's speed mapping (`ADDER_MAP_FILE` empty). The logic bench reads the same on every case.

**Icarus counted bits wrongly.** A first count used `$countones` on a part select inside an `always_comb` loop, and Icarus gave 16 for an all-zero vector. The count is a plain loop over the bits.

**Hold buffers on the reset.** With both corners loaded in one session, the flow timed the reset's release against the logic clock with slow latency at the fast corner and put sixteen buffers on the reset net. That release comes on a CKW edge at which the divider is still held in reset, so no logic clock edge can pair with it. The SDC now drops only that removal check, and each corner is timed in a session of its own.

## Model

**Quadrant codes read up to 17 ps off.** The first interpolator deck held every code for two periods and read code 8 at 87.9 ps after the CKI source edge at tt, where a ten-period hold settles at 70.7 ps. Codes 16 and 24 were 3.5 and 17 ps off in the same way. After a change of quadrant the interpolator needs four to five periods to settle, against one period for a step inside a quadrant. Codes 0, 8, 16 and 24 are now held for six periods and the others for two, which puts every rising edge within 0.5 ps and every falling edge within 0.9 ps of a hold of four periods or more, and makes the deck 63 ns long.

**KLU stopped at the operating point.** With `.options klu` the interpolator deck of the one-core interpolator failed with "Transient op failed, timestep too small", so the block decks kept ngspice's default solver. The two-core interpolator's decks start under KLU at every corner and seed of the sign-off, and run about 1.5 times faster, so the block decks now use it.

**Block decks stopped on the extracted interpolator.** With the interpolator's layout in the lane, the bang-bang and output-path decks stopped on "unknown subckt pi_inv". Their bench CKPI buffer used the interpolator's inverter subcircuit, which a flat extracted netlist does not define. The buffer now uses the clock input's inverter at the same sizes and length.

**Code 0 held too briefly for the extracted interpolator.** A lane run with the extracted interpolator at ss stopped on "too few CKPI edges after the enable" in the interpolator deck. There the first CKPI edge came 1.7 ns after the enable and the first settled one 2.5 ns after it, while code 0 ended 3.2 ns after the enable. Code 0 now holds until 5.4 ns instead of 3.8 ns. With that change and the layout key in `signoff/lane.toml`, lane runs outside CI (`signoff sim signoff/lane.toml lane --samples 0` at each corner) met every lane row at tt and ff, and at ss every row but `launch_model`, which read 21.4 ps. There the model placed segment 2's even bits 39 ps early against 18 ps on the transistors, at code 15, next to a quadrant change, so the interpolator deck's two periods at that code looked too short for the extracted cell's falling edge. A further lane run at ss outside CI, with each code held for three periods, read 1.32 ps (the model's even bits of segment 2 at -19.1 ps against -17.9 on the transistors) with every other row unchanged, which bears that out. The longer hold makes the interpolator deck about 45% longer. Codes other than quadrant codes are now held for three periods, and the lane simulates the extracted interpolator.

**Block runner lost a finished deck.** The test of a garbled netlist failed with "No child processes" instead of naming the failed ngspice run. The runner dropped each `Popen` object after starting it, so the next `Popen` reaped an ngspice that had already ended and `wait4` found no child. The runner now keeps every `Popen` until its own `wait4` has read it.

**Model bench too slow.** The first three block decks cost 608 CPU s at tt, before the longer quadrant holds. The step at the electrode input settles within about 1.5 UI, because it is the near end of a matched line, so the output path pattern was cut from 80 to 42 bits with runs of four and five. The sliding clock of the bang-bang deck now moves 4 ps a period instead of 3. The interpolator deck stays the largest part, with three interpolators and their real CKPI loads for 63 ns, and a whole run now costs 540 to 770 CPU s a corner (about 300 to 410 s of it in the interpolator deck), depending on the corner and on the load of the machine.

**Launch error with mismatch did not repeat.** At tt with mismatch the model's launch error read 0.041 UI for seed 4 in two clean-clone CI runs and 0.017 UI in a third, and 0.024 and 0.015 UI for seed 1, with the same trained codes (22, 26 and 30) each time. The block runner wrote `.spiceinit` into the shared deck folder again before it started each deck, so an ngspice that was still starting could find the file empty for a moment and run without `ngbehavior=hsa`. Without that setting the kit draws other mismatch for the same seed, while a typical run comes out the same, so only mismatch samples could move. Run outside CI with an empty `.spiceinit` for the interpolator deck alone, the model bench read 0.01695 UI for seed 4 and 0.01477 UI for seed 1, and with the setting 0.04122 and 0.02368 UI, which are the four CI figures. There only the interpolator curves changed, the first of them being the rising phase of segment 1 at code 0 (151.2 ps with the setting, 156.9 ps without). The runner now writes `.spiceinit` once for each folder before the first ngspice starts, replacing the file whole, and fails any run whose log lacks ngspice's note that the hs and a modes are selected. Two runs of `signoff sim signoff/lane.toml model --corner tt --samples 4` after the change wrote identical `blocks.json` and `training.json` for the typical run and every sample, with 0.02368 UI for seed 1 and 0.04122 UI for seed 4.

**Model's odd bits about 20 ps behind its even bits.** The model put the odd-bit crossings 21.8, 23.5 and 24.9 ps after the even-bit ones at electrodes 1, 2 and 3 at tt, where the transistor lane read 1.7, 3.2 and 4.3 ps. The launch rows compare segments 2 and 3 with segment 1, so a skew that all three share did not show in them, but the model's eye, bathtub and optical eye carried it. The model read every CKPI edge where CKPI crosses half supply, in the interpolator deck and in the output path deck alike, and the two decks drive CKPIB differently. In the interpolator's output pair both nodes are high for less than half the period. At tt CKPI is high for 384 ps, and CKPIB falls 20 ps before CKPI rises and rises 11 ps after CKPI falls. The path deck's bench buffer makes a nearly symmetric pair, with CKPI high for 404 ps and CKPIB crossing within 1 and 8 ps of it. The muxes and the retiming flops switch on both nodes, so a delay taken from CKPI alone in the path deck does not hold for the interpolator's pair. A copy of the tt quadrant 3 deck that also wrote CKPIB and the main mux output showed this directly. There the mux output followed CKPI's rising edge by 132.6 ps and its falling edge by 148.4 ps, while in the path deck it followed them by 146 ps and by 138 to 143 ps. The interpolator's CKPI loads match those in `spice/segment.sp`, so they were not the cause.

Both decks now also write CKPIB, and every launch edge and path delay is taken where CKPI crosses CKPIB. On the interpolator's pair that crossing is high for 399.8 ps at tt, and the mux output follows it by 143.1 and 142.9 ps. The bang-bang flop is clocked by CKPI alone, so the flop model and training keep CKPI's own crossing, and the trained codes did not move. The lane now prints the model's skew beside the transistors' and their largest difference (`odd_even_model`, at most 3 ps).

| Corner | Codes | Transistors (ps) | Model before (ps) | Model now (ps) | `odd_even_model` (ps) | `launch_model` (ps) |
|---|---|---|---|---|---|---|
| tt | 24, 28, 0 | 1.71, 3.24, 4.26 | 21.81, 23.46, 24.92 | 2.19, 3.85, 5.21 | 20.66 to 0.95 | 0.95 to 0.93 |
| ss | 13, 17, 21 | -4.76, -1.90, 2.04 | 7.48, 11.79, 14.81 | -4.02, -0.51, 2.89 | 13.69 to 1.39 | 4.52 to 3.96 |
| ff | 31, 3, 7 | 4.49, 5.84, 2.86 | 26.48, 27.94, 25.04 | 4.90, 6.38, 3.31 | 22.18 to 0.54 | 0.19 to 0.12 |

The figures come from `signoff sim signoff/lane.toml lane --corner C --samples 0 -j 1` on the tree of commit 5c270d0 (extracted interpolator, other blocks schematic). The figures before the change are the earlier reader (commit 5cab304) applied to the block records of the same runs, since the added CKPIB columns do not change the simulation. At tt a lane run on the tree of commit 5cab304 gave the same model skews and a `launch_model` of 0.95 ps. The pair's high time at the trained codes is 396.7 to 399.8 ps at tt, 398.6 to 405.5 ps at ss and 395.7 to 398.7 ps at ff, against 374.8 to 397.4 ps for CKPI alone.

**Output path deck stopped on one mismatch sample.** With the dummy flop on every CKPI, the model bench at ss stopped in sample 3 on "timestep too small" at an SST poly resistor node behind the channel, 2.4 ns into the output path deck, with and without KLU. The dummy's devices shift the kit's mismatch draws of every device after them, so the SST of that sample drew new mismatch. Gear's integration runs the deck, and on the typical run at ss it moves every path delay by the same 1.7 ps, which the launch, a difference between segments, does not see. The path deck now uses Gear's rule, and the sample reads a launch error of 0.070 UI.

**Model against the lane at ss, 1.71 V and -40 C.** The lane run once outside CI at that crossing on revision b82e8e5 carried every bit, but the transistors put the odd bits 32.9, 9.8 and 31.5 ps after the even bits at electrodes 1, 2 and 3 (codes 18, 22 and 26), while the model put them 0.6 to 2.6 ps before, so `odd_even_model` read 33.6 ps and `launch_model` 23.3 ps. With the 4/8 clock branch the same run had read -7.8, -10.2 and -5.6 ps. The model's interpolator deck at that crossing shows CKPI rising 38 ps after it crosses CKPIB and falling 26 ps before, about twice the asymmetry of the sign-off corners, so the crossing of the pair, where the model times every launch, is no longer where the retiming and muxes switch. Why segment 2 differs from the other two was not found. It stays open in `signoff/pending` (`model_cold`).

## Sign-off time

**Clock input's fault took a model run.** The planted swap of segment 3's Q and QB buffers was aimed at the model bench's launch row at tt, which took about nine of the sign-off's minutes after its rows. The `ser10` bench now writes the twelve segment phases at the clock input's outputs, and `benches/ser10_post.py` prints the largest distance of a CQ, CIB or CQB rising edge from its quarter of the period after CI (row `ckin_quadrature`, at most 10 ps). It reads 0.17, 0.07 and 0.07 ps at tt, ss and ff on the schematic and 400 ps with the fault, in under a minute a corner. The model's launch row at tt stays as a row.

**Interpolator deck split by quadrant.** The model's interpolator deck ran all 32 codes in one ngspice, 87 ns in 318 CPU s at tt, while the path and bang-bang decks took 35 and 19 s. It set the length of every model run (326 s at tt) and of the lane's front part, ahead of the lane decks. It now runs as four decks, one for each quadrant, each starting on the quadrant's first code with the enable rising at 0.6 ns, as code 0 did, and the reader joins the four records into the same 32-code curve. Each quadrant deck holds 1.7 GB, as the whole deck did, and takes 83 to 99 CPU s, of which about 7 s are the netlist and the operating point. The model bench runs two decks at a time and the lane's front part three, so the front part (5.3 GB) never holds more than the two lane decks that follow it (2.8 GB each), and three lane benches and a model run hold about 20 GB, as before. At tt the model run took 214 s instead of 326 s and the lane bench 10.9 minutes, with its front part done in 171 s.

The trained codes and `training.json` came out identical at tt. Codes 8, 16 and 24 read 1.4 to 1.5 ps earlier than in the single deck, and the difference shrinks through each quadrant to 0.04 ps at its last code. The interpolator's phase still creeps up by about 0.15 ps a period at the end of the first code's slot, which code 0 has always shown, while a change of quadrant in the single deck left that slow settling undisturbed. So the model's launch error at tt moved from 0.01613 to 0.01468 UI, and `launch_model` in the lane at tt from 1.13 to 1.79 ps, because segment 2's code 26 reads 0.66 ps earlier. The CKI rise time moved from 116.4 to 115.8 ps, because its median pools edges that fall apart by quadrant (112 to 113 ps in quadrants 0 and 1, 117 ps in 2 and 3). With mismatch seed 1 the model's launch error read 0.02362 UI against 0.02368 in the last CI run, with the same codes, as it should when the four decks draw the same devices. Holding the first code six periods longer brings the error at codes 8 and 24 down only to 0.6 ps, at 30% more time per deck, so the holds stay as they were.

**The split did not shorten the whole sign-off.** In the clean-clone `.ci/run` of commit ff923b4 the lane benches ended 17.2, 17.4 and 21.2 minutes in, about as before the split, because the three lane benches, the model runs and the `pi` runs together keep the eight cores busy, and the run took 43.3 minutes and 250 CPU minutes (43.2 and 203 before, on the four-way interpolator). The rise in CPU time has not been split by cause. CI time stays in `signoff/pending`.

**Sign-off too long for a two-core machine.** CI may get a machine with two cores, where the whole sign-off must end within 120 minutes, so it can spend about 200 CPU minutes. Counted bench by bench, the tree of commit 5cab304 (with the five seeds of `launch_mismatch_ss`) needed about 254. Four cuts, below, bring it to about 198 with every row, seed, corner and fault kept. Each figure is the user and system time of one `signoff sim signoff/lane.toml BENCH --corner C --samples 0 -j 1` (or `--samples 2` for the seeds) under `/usr/bin/time`, which counts signoff and every ngspice and Icarus run under it, on two cores of a machine that other jobs shared. Repeats of one run differed by up to 30% (the nominal model run at ss read 171 and 116 s), and the 8-core CI run of ff923b4 spent about 19% more than these figures add up to for that tree, where every core was busy.

| Bench | Runs | CPU min a run, before | after | Total before | after |
|---|---|---|---|---|---|
| `lane` tt, ss, ff | 1 each | 23.7, 24.1, 33.3 | 16.8, 18.3, 24.1 | 81.1 | 59.2 |
| `model` tt, ss, ff, nominal | 1 each | 8.8, 7.6, 10.1 | 2.2, 2.8, 2.4 | 26.6 | 7.4 |
| `model` tt and ss, mismatch seeds | 5 and 5 | 8.6 | 8.6 | 86.1 | 86.1 |
| `pi` tt, ss, ff, ss at -40 C | 1 each | 2.9, 2.5, 3.0, 2.5 | 1.8, 1.9, 2.0, 1.9 | 11.0 | 7.5 |
| `pi` tt and ss, mismatch seeds | 5 and 5 | 2.9, 2.5 | 1.8, 1.5 | 27.2 | 16.1 |
| `ser10`, with the clock input's fault | 6 | 0.8 | 0.8 | 4.8 | 4.8 |
| `retime` | 3 | 0.6 | 0.6 | 1.7 | 1.7 |
| `driver`, with the post-tap fault | 6 | 0.5 | 0.5 | 2.9 | 2.9 |
| `rl` tt | 1 | 0.2 | 0.2 | 0.2 | 0.2 |
| `logic`, with the decoder fault | 2 | 0.3 | 0.3 | 0.7 | 0.7 |
| `flow` | 1 | 8.4 | 8.4 | 8.4 | 8.4 |
| `signoff/pi.toml` whole | 1 | 3.1 | 2.5 | 3.1 | 2.5 |
| Total | | | | 254 | 198 |

The lane before the cuts is the lane run after the first cut plus the model decks' difference, and its rows at ss and ff after the cuts take the third and fourth cuts off the first cut's runs. The `pi` seeds at tt are taken as dear as the nominal run, the faults as the unpatched benches, and the mismatch seeds of each corner from two of the five. The rest was run as it stands.

1. A nominal run's three segments are identical: in the three-instance decks of the nominal model run at tt their CKPI phases agreed within 0.0003 ps. So the block decks of a nominal run now simulate segment 1 alone on its real loads, with the clock input driving all its branches and the other branches on their 30 fF of wire, and the readers give its parameters to all three segments. A bias output without its interpolator feeds a diode like the one inside `pi`. Mismatch samples keep their three instances, and their decks are the same as before but for the title line, so they draw the same devices. A run is a sample when the header that signoff writes holds `.param MC_MM_SWITCH=1` and `SIGNOFF_SEED` holds the sample's number. A nominal run has 0 and an empty seed, and anything else stops the bench. A nominal model run fell from 530, 456 and 608 CPU s at tt, ss and ff to 130, 171 and 145 s, and a quadrant deck from 1.9 to 0.7 GB. The trained codes and `training.json` came out identical at every corner, every CKPI phase within 0.004, 0.044 and 0.099 ps of before at tt, ss and ff, the path delays within 0.013 ps, the flop offsets within 0.0001 ps and the interpolator's wake within 0.05 ps. The launch error read 0.01976, 0.09935 (0.09933 before) and 0.02053 UI. The lane on this tree (commit 9654ad5) read the same rows as the CI run of ff923b4 within the last digit, for example `launch_model` 0.95, 4.53 and 0.19 ps.
2. The `pi` bench runs at a 10 ps step instead of 5 ps (`signoff sim signoff/lane.toml pi --corner C`, copies of the tree of 5cab304 with each step). A run costs 26 to 43% less, and no missed-edge count changed.

| `pi`, 5 ps against 10 ps | tt | ss | ff | ss, -40 C | ss, seeds 1 and 2 |
|---|---|---|---|---|---|
| INL (degrees) | 3.955, 3.993 | 4.215, 4.225 | 6.576, 6.599 | 3.633, 3.698 | 6.962, 6.963 and 7.322, 7.319 |
| 4-code span error (ps) | 12.17, 12.28 | 12.44, 12.49 | 20.70, 20.77 | 13.96, 14.01 | 18.54, 18.61 and 30.68, 30.61 |
| largest step error (ps) | 9.69, 9.76 | 10.80, 10.76 | 11.47, 11.52 | 7.09, 7.23 | 10.30, 10.29 and 19.92, 19.92 |
| duty range (%) | 0.49, 0.50 | 1.35, 1.36 | 0.31, 0.32 | 1.50, 1.50 | 4.22, 4.21 and 2.21, 2.20 |

3. The lane's bang-bang deck held the lower codes for 8 ns and the upper ones for 6 ns. Its flops read the lower codes from 1.4, 2.3 and 3.2 ns at ff, tt and ss and the upper ones 0.8 to 1.8 ns after the step, so the deck now holds them to 6 and 10.5 ns and reads each at least 2.3 ns after its flop settles. The decks rerun from the lane runs' records read no error at any corner, and at ff the shorter deck took 25% fewer transient iterations (5774 against 7741) and 184 against 240 CPU s, run side by side. A lane deck spends about a minute reading and expanding the netlist before its first step (58 s at ff, with 48 s more for its operating point), which no length cut removes.
4. The lane's deck at the largest post setting is read only for its mean power and its bit decisions, so it takes steps of up to 40 ps. Rerun from the same records, it took 12% fewer transient iterations at tt (14240 against 16192), read the same 46 bits with no error at every corner, and its power rose by 0.05, 0.06 and 0.09 mW at tt, ss and ff (0.06%). The whole lane at tt on the tree of commit 1dc2911 met every row with 112.9 mW (112.8 before) and cost 1008 CPU s, of which 133 s were the front part, 520 s the post-off deck, 245 s the post-tap deck and 100 s the bang-bang deck.

Other cuts were measured and dropped, because they moved figures:

| Cut | Effect |
|---|---|
| model's interpolator decks at a 20 ps maximum step | phases moved by up to 1.4 ps at tt, with no saving above the noise |
| two periods a code in the interpolator decks | in the records of the nominal runs the edge a period before the last differs from it by up to 4.8 ps at tt and 17 ps at ss |
| first code of quadrants 1 to 3 held three periods after the enable instead of six | phases moved by up to 0.5 ps at tt and code 8 by 6.7 ps at ss; an enable high from the start read the same, so the slow creep after the first code comes from the start of the deck |
| `pi` bench dips of one period, codes 8, 16 and 24 held four periods | INL at tt 6.12 degrees against 3.96; the dips alone 5.45, because the codes after a dip still move for several periods |

`.ci/run` and `make signoff` now take the lane configuration's job count from `scripts/signoff_jobs.sh`: one bench per core, as long as the available memory holds three lane benches of 5.6 GB, mismatch model runs of 3.4 GB for the rest, 2 GB for `signoff/pi.toml` beside them and 0.5 GB spare. That gives 2 on two cores with 24 GB and 4 on eight cores with 24 GB. `signoff/pi.toml` runs one job at a time. Inside the lane and model benches no more decks run at once than the cores allow.

A `pi` bench that drives the cell through the clock input on its real CKPI loads, as the design review asks (V1), is estimated at about 4.5 CPU minutes a run at ss at a 5 ps step, against 2.5 for the present bench. If a 10 ps step saves it as much, its 15 runs add about 20 CPU minutes, and the total comes to about 218.

**Interpolator bench on its clock input, in CI.** The clean-clone `.ci/run` of commit b82e8e5 took 37.4 minutes on 8 cores and 218 CPU minutes (user and system time of the whole run), against about 254 before the cuts above. The `pi` bench with `ckin` and its real CKPI loads costs 2.75 and 2.52 CPU minutes a run at tt and ss (its CI decks run again under `/usr/bin/time`), about 0.8 more than the bench on 50 ohm sources, over 16 runs. The clock input's planted swap was aimed at the `pi` bench's quadrature row at first, which would have cost 2.6 CPU minutes at each of three corners; it is aimed at the `ser10` bench's row on the twelve branches instead, 0.8 minutes a corner. The ten model runs with mismatch take 89 of the 218 minutes, and every cut tried on their interpolator decks (fewer periods a code, a later first code, a 20 ps step) moved the phases by more than the launch rows can spare, so `ci_time` stays open.

**Where the time goes with serialiser B.** Before the cuts below, we ran the lane at tt and ss and the model at tt with two mismatch samples (`signoff sim signoff/lane.toml lane --corner tt,ss` and `model --corner tt --samples 2`, tree of commit dd5cdc3, side by side on the 8-core machine) and took each deck's CPU seconds from the benches' prints. The model at ss without mismatch comes from `model --corner ss`, the mismatch samples at ss from the clean-clone `.ci/run` of commit 6241087, whose block decks are the same, the PAM4 deck from its bench on the tree of commit d491629 and the `pi` sweep from the clean-clone run of commit b82e8e5.

| Deck | Simulated (ns) | tt (CPU s) | tt (CPU s a ns) | ss (CPU s) | ss (CPU s a ns) |
|---|---|---|---|---|---|
| quadrant deck, one segment | 22.2 | 38 to 49 | 1.7 to 2.2 | 43 to 67 | 1.9 to 3.0 |
| quadrant deck, three segments (mismatch sample) | 22.2 | 155 to 206 | 7.0 to 9.3 | 137 to 165 | 6.2 to 7.4 |
| output path deck, one segment | 19.8 | 13 | 0.66 | 13 | 0.63 |
| output path deck, three segments | 19.8 | 56 to 61 | 2.8 to 3.1 | 53 to 64 | 2.7 to 3.2 |
| bang-bang deck, one segment | 32.7 | 13 | 0.39 | 13 | 0.40 |
| bang-bang deck, three segments | 32.7 | 37 to 42 | 1.1 to 1.3 | 34 to 39 | 1.0 to 1.2 |
| lane, post tap off | 64.4 | 798 | 12.4 | 725 | 11.2 |
| lane, largest post setting (40 ps steps) | 29.6 | 389 | 13.2 | 338 | 11.3 |
| lane, bang-bang check | 10.5 | 179 | 17.0 | 179 | 17.1 |
| lane in PAM4 mode | 64.4 | 836 | 13.0 | | |
| `pi` sweep | 124.4 | 165 | 1.33 | 151 | 1.22 |

A mismatch sample spends 86% of its time in its four quadrant decks, 8% in the path deck, 5% in the bang-bang deck and the rest in Icarus (samples 1 and 2 at tt: 735 and 735 CPU s in the first run, 879 and 778 s in a second beside other runs). One quadrant deck of sample 1, run again alone, took 157 s: 11 s to read and expand the netlist, 2.4 s for the operating point and 147 s of transient. The transient took 3022 time points for 22.2 ns, so the 10 ps step bounds most of them, and 4.2 Newton iterations a point, 112 s of which went to evaluating the devices. A sample's quadrant deck costs about 3.5 times a one-segment deck for three times the segment devices, likely because each segment's own edges cut the step for the whole deck.

A lane deck spends about a minute before its first time step. Its bang-bang deck stopped after 20 ps took 72 CPU s alone, of which ngspice put 67 s in subcircuit and parameter expansion, against 7 s for a quadrant deck of three segments with half as many lines. Including the kit's whole standard-cell library cost 13 s of it, although the lane takes four of its 437 cells.

**Operating point since serialiser B.** The same short lane deck needed 353 iterations and 8.1 s for its operating point, with ngspice's dynamic gmin stepping. With serialiser B taken out and its SE and SO tied low through 1 kohm, it needed 158 iterations and 3.5 s and no gmin stepping. B's shift register sits on a held clock in NRZ mode, so its latches have no preferred state at time zero, and the direct Newton iteration does not settle them within its 100 iterations. The block decks have no serialiser and already needed gmin stepping for their latches (a quadrant deck's operating point takes 2.4 s). The operating point costs under 1% of a lane deck, so it was left as it is. B's cells also add about 15% to every lane deck's transient, as measured before.

**Cuts.** Each cut is a commit of its own.

1. The lane decks and the word clock deck include a copy of the four kit cells that the logic side uses instead of the whole library (commit 26b3c3d). A lane deck's set-up fell from 75 to 61 CPU s (the short deck above, alone), about 14 s for each of the ten lane decks and four word clock decks of a sign-off. The devices and their order are unchanged, and the short deck's operating point came out identical to the last digit printed.
2. The lane bench runs the PAM4 deck at tt on its own front part and training, and the PAM4 bench, which ran the same block decks and training again, is left to `make pam4-corners` (commit 5b81efd). That saves one front part, about 190 to 230 CPU s. The PAM4 record trains the same codes as the NRZ record, and the bench stops if it does not.

**Device bypass stopped the interpolator from settling at ff.** Bypass skips evaluating a device whose terminal voltages moved less than the tolerances since its last evaluation. Alone, it took 14% off the first 8 ns of a quadrant deck of sample 1 at tt (56 against 66 CPU s, every CKPI crossing within 0.22 ps) and 15% off the first 25 ns of the lane deck at tt (344 against 403 s, every electrode crossing within 0.28 ps). Run side by side with the tree before it, the model at tt took 199 s against 220 s without mismatch and 742 and 687 s against 879 and 778 s for seeds 1 and 2, with launch errors of 0.02940, 0.02759 and 0.05481 UI against 0.02961, 0.02778 and 0.05485 UI, and the lane at tt read every figure within 0.1 ps of the run before. So every block, lane and `pi` deck took it (commit 755a45b). In the clean-clone `.ci/run` of commit 54b22e4, though, the quadrant 0 deck at ff stopped the model bench and the lane's front part alike: after the enable CKPI rose at phases of 611, 661, 693 and 715 ps, still moving by 20 to 50 ps a period at the end of code 0's slot, where without bypass it has settled within 5 ps. Which devices bypass held there was not traced. Bypass was taken out again (commit 6241087), because a saving that changes what a deck computes at one corner cannot be trusted at the others. That run took 232.5 CPU minutes and 53.0 minutes on 8 cores, with the lane and model runs at ff stopped early.

Two more were measured on the first 8 ns of the same quadrant deck and left out, because they move the phases for little saving: a 20 ps maximum step (10% less, CKPI crossings moved by up to 0.94 ps) and a looser truncation tolerance (`trtol=14`, 7% less, 0.27 ps). `reltol=2e-3` saved 5%. Gear integration cost 19% more.

**Sign-off time after the cuts.** The clean-clone `.ci/run` of commit 6241087, with the two kept cuts and the job count from measured memory, exited 0 in 72.2 minutes and 320.8 CPU minutes on 8 cores, against 64.4 and 321 for commit 6b6cd2d. Every row's figure at every corner and sample came out as in that run, the launch errors of the ten samples included (0.01823 to 0.08812 UI at tt and 0.02456 to 0.1165 UI at ss, seeds 1 and 2 at tt 0.02778 and 0.05485 UI as in the runs above), so the model's move out of its runners and the cuts changed no result. In this run the lane decks at tt cost 842 CPU s (main), 403 s (largest post), 218 s (bang-bang) and 881 s (PAM4), against 798, 389, 179 and 836 s before, and the `pi` runs 49.8 CPU minutes against 34.4 in the run with bypass, so the savings of the kept cuts are smaller than what the same decks move between runs here. `ci_time` stays open.

**Lane decks larger than the job count assumed.** A lane deck holds 3.5 GB resident and a quadrant deck of a mismatch sample 2.0 GB, where `scripts/signoff_jobs.sh` counted 2.8 and 1.7 GB. With four benches at once on 24 GB, three lane benches and a model sample could ask for 26 GB. During the measurements above, two lane benches, two model runs and four lane decks run alone, side by side, ran the machine out of memory and the kernel ended five decks. The job count now takes the measured figures, which gives three benches at a time on 8 cores with 24 GB and still two on 2 cores.

## PAM4 mode logic

**Mode pin read before its edge.** The first Gray-mapping case of the logic bench read `pam4` on the clock edge that loads its flop, where cocotb still shows the value from before the edge, so the pin seemed to stay at 1 after the write back to NRZ. The bench now reads the pin at the falling edge after that clock edge, as the pin case reads the segment pins.

**Symbol-error case blind to the upper half of the word.** The first version of the case moved the first symbol of the wanted level from the third word on, which always lay in the lower 20 bits of its 40-bit word. A copy of the checker that counted only those bits still passed it, and only the mode-change case failed. The moves now take turns between the two halves of a word, and that copy misses six of the twelve moves.

**Timing with the second gearbox and the 40-bit checker.** The routed logic (`signoff sim signoff/lane.toml flow` on the tree of commit 5563523) has setup and hold slack of 0.158 and 0.381 ns at the slow corner and 1.352 and 0.144 ns at the fast one, with no route violation, 3224 instances (342 flops) and 26041 um2 of cells in a 54985 um2 core. Three paths share the worst setup slack at the slow corner: two of `d` to its port and one from the `pam4` register into the checker's compare. The checker counts the two halves of its word side by side, so each count is the 20-bit chain that already met the period.


## Optical sum

The light that passes segment 1 at t meets segment k at t + (k - 1) x 100 ps, so `model/optical.py` sums v_1(t) + v_2(t + 100 ps) + v_3(t + 200 ps) of the three differential electrode inputs, on the part of the time grid where all three are defined. The model's eyes and the lane's far-end analysis call the same function, the model on its superposed waveforms at 1 ps and the lane on the ngspice record, aligned where the sampler aligns electrode 1. The NRZ eye is the inner opening of the sum at the best phase over the judged bits, and its width is the range of sampling phases around that phase where the opening is above 0. In PAM4 segments 1 and 2 carry the MSB stream A and segment 3 the Gray-coded stream B, and the three eyes are read at the one phase that maximises the smallest, with the slicers midway between adjacent level means. The RLM follows IEEE 802.3 clause 120D on the same means, with no compliance claimed. No lane deck runs PAM4 yet, so its transistor analysis (`analyse_pam4` in `model/farend.py`) and `scripts/plot_pam4_eye.py` have only been run on synthetic waveforms in the tests.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Trained codes of segments 1, 2, 3 | 25, 29, 1 | 16, 20, 24 | 0, 4, 8 | model and RTL |
| Optical NRZ eye height, width (V, ps) | 5.373, 397.1 | 4.693, 398.3 | 6.178, 394.9 | model |
| the same, segment 3 two codes late | 5.373, 397.0 | 4.693, 398.3 | 6.178, 394.9 | model |
| the same, segment 3 two codes early | 5.373, 397.5 | 4.693, 397.8 | 6.178, 394.8 | model |
| Optical NRZ eye height, width (V, ps) | 5.372, 396.8 | | | transistors |
| the same, segment 3 two codes late (code 3) | 5.372, 395.3 | | | transistors |
| the same, segment 3 two codes early (code 31) | 5.372, 398.8 | | | transistors |
| Launch error, trained, late, early (UI) | 0.033, 0.112, 0.149 | | | transistors |
| Model against transistors on the optical eye height (%) | 0.01 | | | model and transistors |
| PAM4 eyes, lowest first (V) | 1.790, 1.790, 1.790 | 1.564, 1.564, 1.564 | 2.056, 2.056, 2.056 | model |
| PAM4 level means (V) | -2.686, -0.896, 0.896, 2.687 | -2.347, -0.782, 0.782, 2.347 | -3.088, -1.029, 1.030, 3.089 | model |
| RLM | 0.9999 | 0.9999 | 0.9998 | model |

The model figures come from `signoff sim signoff/lane.toml model --corner C --samples 0` at each corner, the trained transistor figures from `signoff sim signoff/lane.toml lane --corner tt`, and the offset ones from `make optical-offsets OFFSET_JOBS=2` (the lane's main data deck alone, with segment 3 at code + 2 and code - 2 modulo 32), all on the tree of commit 7f558e0. Each offset run carried 133 bits at every electrode input with no error. The eyes of the three transistor runs are in `doc/plots/eyes_optical_tt.png`, drawn by `make optical-plot`.

**Best phase at the edge of a flat eye.** The first optical eye search took the first phase of the largest opening. On a flat-topped eye that is the first point of the top, and in the test of three aligned segments it sat 190 ps from the eye's middle, where the PAM4 slicers and level means would have been read at the edge of the symbol. The search now takes the middle of the run of phases that tie with the largest opening, and the plots centre each eye on the middle of its open phases.

**Segment 3 two codes off does not show in the optical eye.** With segment 3 moved by 50 ps the optical eye height stayed within 0.001 V and its width within 2 ps, in the model at every corner and on transistors at tt, while the launch error went from 0.033 to 0.112 and 0.149 UI. At the electrode input each segment's step rises in 80 ps (10 to 90% at tt) and is flat for the rest of the UI, so the three flat tops still overlap with segment 3 50 ps off, and the opening at the best phase is the same. The opening stays above 0 until two of the three segments have crossed, so the width hardly moves either. The figures are kept as defined. What training buys at two codes shows in the launch error, not in the optical eye at the electrode inputs.


## Second serialiser and segment selects

**Select slower from b than from a.** The first `sel2` pulled its output down through one stack with the a side next to the output, so b, which segment 3 takes in the PAM4 mode, waited on the stack node and was the slower input. The pull-down is now two half-width stacks in opposite order, so both inputs see the same path. The first select was also built as a tri-state inverter on each input into an output inverter, and two NAND stages with the static enables next to the rails were faster into the same retiming input.

**Held-clock check voided the `ser10` bench.** The first count of serialiser B's clock edges while `pam4` is low used `meas ... when` in the deck, and with the clock held as it should be those measures found nothing, so signoff voided the run and both of the bench's rows had no value. The deck now writes B's record at the 800 ps period, and `benches/ser10_post.py` counts CKSB crossings on the record's points while `pam4` is low (`ser10b_held_edges`), next to the CKS edges of the same time (`ser10b_held_cks_edges`, which must be at least two), and checks two words of B while `pam4` is high (`ser10b_errors`).

**Output-stage power moved with the start bits.** With serialiser B and the selects in the deck, the lane at tt read 0.44 mW more on the predrivers and 0.73 mW less on the output stages, blocks that did not change. The power window of the deck at the largest post setting opens 2 ns before the first bit, so it holds the start bits, which are the serialiser's contents from before reset and came out different. Over the same window less its first 6 ns, the two runs agree within 0.02 mW on both groups. The window is unchanged, so `power_mw` still carries a few tenths of a mW that depend on the state at power-up.

The NRZ lane with `pam4` low and B's word flops at zero holds every row at tt and ss. The figures below come from `signoff sim signoff/lane.toml BENCH --corner C` on the tree of commit 1cd96c0, against the same command on commit cf01d93 ("before"), except the lane at ss before, which is the clean-clone `.ci/run` of commit b82e8e5. Every lane figure is transistors, the `ser10` figures are schematic.

| Figure | tt before | tt | ss before | ss |
|---|---|---|---|---|
| PRBS7 errors, bits compared (`lane`) | 0, 179 | 0, 179 | 0, 179 | 0, 179 |
| launch error (UI) | 0.0335 | 0.0337 | 0.014 | 0.0135 |
| swing (Vppd) | 1.791 | 1.791 | 1.56 | 1.564 |
| power (mW) | 118.7 | 119.7 | 99.3 | 100.4 |
| of which `ckin`, serialisers, retiming and selects (mW) | 12.62, 1.44, 4.57 | 13.29, 1.55, 5.15 | 11.6, 1.3, 4.4 | 12.24, 1.43, 4.74 |
| model against transistors on eye height (%) | 0.01 | 0.01 | 0.00 | 0.00 |
| model against transistors on launch, odd-even skew (ps) | 2.23, 1.18 | 2.41, 1.32 | 1.49, 1.57 | 1.57, 1.62 |
| trained codes | 25, 29, 1 | 25, 29, 1 | 16, 20, 24 | 16, 20, 24 |
| t_ser, loop slack (ps, `ser10`) | 261.9, 400 | 264.9, 400 | 332.6, 250 | 336.9, 300 |
| quadrature of the twelve branches (ps, `ser10`) | 0.49 | 0.45 | 0.24 | 0.60 |
| B's sample errors, held CKSB edges (`ser10`) | | 0, 0 | | 0, 0 |

In NRZ mode the lane at tt takes 1.08 mW more (119.73 against 118.65 mW): 0.68 in the clock input's new branch and dummies, 0.11 in serialiser B's load buffers and 0.58 in the six selects, less 0.29 from the start bits above. The lane at tt cost 1508 CPU s against 1295 s before, on a machine that other runs shared, and 1388 s at ss.

## PAM4 lane

The `pam4` bench (`benches/pam4.py`) takes the lane bench's front part and training, records both serialisers' PRBS7 words from the RTL in PAM4 mode and runs one lane deck with them. On the tree of commit d491629 (`signoff sim signoff/lane.toml pam4 --corner tt`) it compared 134 symbols (268 bits) of the optical sum with no symbol error, and the RTL checker agreed. The three eyes read 1.790, 1.789 and 1.790 V, the level means -2.687, -0.896, 0.896 and 2.688 V, and the RLM 0.9999, with the model's smallest eye 0.07% away. It cost 1145 CPU s, 306 of them in the front part and 836 in the PAM4 deck. `make pam4-corners` on the tree of commit d66a7bb read no error at ss (134 symbols) and ff (133), RLM 1.0000 and 0.9998, and cost 1024 and 1499 CPU s.

**Make target's log inside its run folder.** The first `make pam4-corners` wrote its log into the folder that it gave `signoff sim` as `--out`, and signoff refused a folder holding files it had not written. The runs now go to `build/pam4/runs` with the log beside them.

**Power with the post tap off, for the energy a bit.** The lane's power row is taken at the largest post setting, while the PAM4 deck runs with the post tap off, so the two modes' energy a bit could not be compared on one figure. The lane bench now also prints `power_post_off_mw` over its main deck's window, the same window that the PAM4 deck's power is taken over. At tt the NRZ lane reads 96.8 mW with the post tap off (38.7 pJ a bit) and the PAM4 lane 99.2 mW (19.8 pJ a bit at 5 Gb/s). The 2.4 mW between them are serialiser B's clock and shift register (1.1 mW), its clock branch (0.6 mW) and the predrivers and retiming (0.7 mW), while the output stages draw 48.9 mW in both modes, because each stream is PRBS7 and changes on about half its bits.

**Sign-off time with the PAM4 mode.** The clean-clone `.ci/run` of commit 6b6cd2d exited 0 in 64.4 minutes and 321 CPU minutes, against 37.4 and 218 for commit b82e8e5. The PAM4 bench costs 15.2 CPU minutes at tt. The lane benches read 93.2 CPU minutes against 64.7 and the model runs 131.9 against 96.8, because every lane and block deck now carries serialiser B, its gated branch and the selects, and the lane decks' operating point needs gmin stepping, which leaves the retiming latches mid-rail at time zero (the lane's front part and data decks still read every row as before). signoff started the PAM4 bench 45 minutes in, after the model runs, so its end at 58 minutes set the wall time. Neither cost has been paid for yet, and `ci_time` stays open with this split.

**Where the lane decks' time went.** The bang-bang deck of the CI run at tt (`lane_bang.sp` of the clean-clone run of 6b6cd2d), run again alone with `ngspice -b` from a copy of its folder, took 148 CPU s, against 238 s in CI. With serialiser B left out and its SE and SO tied low it took 126 s, and with B's clock running (`pam4` high) 151 s. None of the three runs alone needed gmin stepping for its operating point, while the same deck in CI did, so the gmin stepping is not a property of the netlist alone. The same deck of the run of b82e8e5 took 120 s in that CI run, so what else made it dearer in this one is not yet known. Serialiser B's cells cost about 15% of a lane deck even with its clock held. The deck's cost has not been cut.
