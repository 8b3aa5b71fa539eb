Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan.
Each fault below was shown with a failing case. R1 to R9 came from the first review, S1 to S4
from a second reading, T1 to T5 from a review of the plan for the logic, the model, the drawn
interpolator and the flow, made with the built netlists in hand, U1 to U4 from a review of the
operating range, the CI time and the optical PAM4 mode, made with the drawn interpolator in the
lane, V1 to V5 from a review of the interpolator on its own clock input, made with a
clean-clone CI run and runs outside it, W1 to W5 from a review of the plan for the cold end
of the range, the light along the electrode and the drawn driver, made by reading and hand
arithmetic, W6 from reading the lane's waveforms pad by pad at the same review, and X1 to X5
from a review of the current-mode interpolator, made by hand in first-order models of the
mixer. The last column names the test or
run that covers the fault, or says that the part it needs is not built yet (those parts stand in
``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Two segments whose CKI edges straddle a code boundary, with the interpolator error over a
       4-code span and the odd-bit duty error, put the launch error at 66 to 91 ps against 60 ps.
     - Blocks the launch rows
     - Quantisation budgeted as a full step, a 10 ps goal on the 4- and 8-code span error, random
       terms as a root sum of squares, duty error between segments held to 5 ps (52 ps in all).
     - ``lane.launch_error_ui`` at every corner, the worst over segment, bit parity and direction
       of the crossings of the same bits (``sim/farend.py``, ``tests/test_farend.py``);
       ``span4_ps`` and ``span8_ps`` printed by the ``pi`` bench; the ``launch_mismatch`` row of
       the ``model`` bench over five seeds; the model case of two edges 1 ps apart across a code
       boundary with opposite duty errors in ``tests/test_eye.py``.
   * - R2
     - The CKI edge inside the dither at code 0 was read at both ends of the sweep, so a healthy
       segment failed in about a quarter of trainings, and a spurious pair near the falling edge
       was accepted.
     - Training
     - One sweep from 0 to 31 searched circularly, with exactly one 0-to-1 and one 1-to-0 pair
       12 to 20 codes apart.
     - ``logic`` bench cases ``dither`` (edges at codes 0, 13 and 22 with jitter), ``wrap``,
       ``spurious``, ``distance`` and ``stuck`` (``benches/logic.py``); the model's flop has
       random jitter (``model/bangbang.py``).
   * - R3
     - At ss one segment retimes the previous pair and lags one UI, while a sampler that aligns
       each electrode on its own counts no error and launch error reads near zero.
     - PRBS and launch rows
     - The far-end sampler aligns once on electrode 1 and checks electrodes 2 and 3 at the same
       bit index, and launch error is taken from the crossings of the same bits.
     - ``tests/test_farend.py`` delays one electrode by one UI and requires errors; the PRBS and
       launch rows of the ``lane`` bench at every corner.
   * - R4
     - Kit-speed flops put t_ser near 530 ps at ss and the serialiser loop near 930 ps of the
       800 ps period, so the retiming centre had no setup margin.
     - PRBS rows at ss
     - ``div5``, ``ser10`` and ``retime`` use flops sized by hand, the loop budget includes the
       LD buffer, and the centre comes from the window common to ss and ff.
     - The ``ser10`` bench prints ``t_ser_ps`` and ``loop_slack_ps`` at each corner (project row
       ``ser10_slack``); the ``retime`` bench prints setup and hold; the lane at ss.
   * - R5
     - The gearbox put the first bit on ``d[9]`` while ``ser10`` sends ``d[0]`` first, and no
       bench carried the logic's words through the serialiser.
     - Release risk
     - ``d[0]`` is sent first, SE carries the even bits, and the lane's word flops are fed the
       gearbox words of the run that trained the codes.
     - The lane's word flops carry the gearbox words recorded in the Icarus run that trained the
       codes (``sim/logicsim.py`` ``lane_record``), and the PRBS rows at every corner check them;
       the ``logic`` bench case ``gearbox`` checks the order.
   * - R6
     - A post tap two UI late gave 16, 16, 4, 4 units after a step, which a transition-over-steady
       figure reads as 12 dB.
     - De-emphasis rows
     - The post mux carries SO of the previous pair in main's SE slot and SE of the same pair in
       the SO slot, the driver deck starts at ``retime``, and de-emphasis is the first bit after a
       transition over the second.
     - ``deemph_off`` and ``deemph_max`` rows (``driver`` bench); a measurement test on a two-UI
       tap that reads 0 dB (``tests/test_farend.py``).
   * - R7
     - With every slice off in idle, each pad sees only about 300 fF and S11 is near 0 dB.
     - Return loss row
     - Idle parks every slice low, which keeps each pad back-terminated at 50 ohm.
     - The ``rl`` bench includes idle as a state. The ``wake`` stretch row is not built yet.
   * - R8
     - A good driver's ``deemph_off_db`` of -0.09 dB failed a lone maximum by its sign, a signed
       worst launch error passed at -0.30 UI, and a training ended by the watchdog printed 40 us.
     - False pass and false fail
     - Worst-of figures print magnitudes where the limit is a magnitude, ``train_us`` is printed
       only for a clean training, and ``stuck_flagged`` is 1 only for exactly the stuck segment.
     - ``tests/test_farend.py`` with unequal launch errors in both orders over segment, parity
       and direction; ``benches/model_bench.py`` prints ``train_us`` only for a clean training and
       ``stuck_flagged`` only for exactly the stuck segment, and the ``logic`` bench cases
       ``watchdog`` and ``stuck`` check the sequencer's side.
   * - R9
     - With six slices inverted the output stages draw 12.9 mA on PRBS7, not the 9 mA of the
       first budget, so the total was near 158 mW.
     - Power margin
     - The power budget and row are taken at the largest post setting.
     - ``lane.power_mw`` over the bits at the largest post setting.
   * - S1
     - ``segment.sp`` wired CKIB to ``bbpd``: training on the model still passes, the lane uses
       the codes as static controls and never reads the transistor ``bb_k``, and every target is
       400 ps off on silicon.
     - Training on silicon
     - In a short deck of its own, the lane sets every segment three codes below and then three above its
       edge code and reads the transistor ``bb_k``, which must be 0 and then 1. Three codes
       rather than two, because the flop's own offset is -26 to -44 ps over the corners. A
       mismatch counts in ``lane.errors``.
     - Project row ``bang_bang_read`` and the PRBS rows of the ``lane`` bench at every corner.
       The edge code is the one that training found on the model, so the check ties the model's
       flop to the transistor flop in the lane.
   * - S2
     - One mismatch sample shared by all three segments cancels offsets, skew and quantisation,
       so the ``launch_mismatch`` row would show only the span error.
     - Launch rows with mismatch
     - The model bench's decks hold three instances of every block a segment owns (interpolator
       on its real load, bang-bang flop, output path), so each seed differs between segments.
     - ``launch_mismatch`` row (``model`` bench, five seeds, ``sim/blocks.py``).
   * - S3
     - Rows meant for the extracted interpolator could be met by its schematic.
     - Extracted rows
     - A ``pi`` layout with its own configuration of kind analog, whose extracted netlist the lane
       includes.
     - Built. ``layout/pi.py`` draws the interpolator, and ``signoff/pi.toml`` (kind analog)
       passes DRC and LVS and runs ``inl_extracted`` on the extracted netlist at ss, where it reads
       4.04 degrees (2.07 and 2.88 at tt and ff, outside CI). ``signoff/lane.toml`` gives ``pi``
       its layout key, so the PRBS, launch, power, bang-bang and model rows and ``pi_inl``,
       ``pi_inl_mismatch`` and ``pi_inl_mismatch_ss`` are judged on the extracted netlist. In the
       ``.ci/run`` of commit 23b89fb every one of them was met, ``pi_inl_mismatch_ss`` with 4.18
       to 6.35 degrees over its five seeds (one seed read 12.44 before the quadrant selects shared
       their clocked stacks).
   * - S4
     - A post tap of the wrong polarity reads -12 dB, which a magnitude prints as 12 dB and passes.
     - De-emphasis rows
     - ``deemph_max_db`` is the lowest signed value over rising and falling runs, and ``s11_db``
       keeps its sign. Magnitudes are used only for ``deemph_off_db``, launch error and eye error.
     - ``tests/test_farend.py`` reads an inverted tap as -12 dB; ``benches/driver_post.py`` prints
       the signed minimum.
   * - T1
     - The lane turned each trained code into pin levels with its own Python and the post pins
       were DC sources, so a thermometer decoded one step off (77 ps of launch error) or a POST
       decoded as binary (2.5 dB) passed every row.
     - Launch and de-emphasis on silicon
     - The Icarus run records ``piq``, ``pit``, ``post`` and ``en`` with the gearbox words, the
       lane drives its pins from that record, and the model and the lane read codes back from
       the pins and refuse a pattern that is not one-hot and thermometer.
     - The lane's PRBS and launch rows on the recorded pins; the ``logic`` bench case ``pins``
       (every code and POST value); ``tests/test_lane.py`` and ``tests/test_bangbang.py`` refuse
       garbled pins; the planted fault ``thermometer_off_by_one`` fails ``logic_bench``.
   * - T2
     - With independent instances the interpolator term appears twice in the launch budget
       (62 ps against 60), and the first centre put the targets 9, 5 and 1 codes from the edge.
     - Launch rows
     - The centre offset is 28 codes, so the targets are the edge code less 8, less 4 and the
       edge code itself, and the goal on each interpolator's span error is 8 ps.
     - ``launch`` row on trained codes at every corner; ``launch_mismatch`` with three instances
       a seed; ``span4_ps`` and ``span8_ps`` of the ``pi`` bench.
   * - T3
     - Three corners of two lane decks took 168 CPU minutes, and full interpolator sweeps in the
       model at three corners and five seeds would have passed 240 CPU minutes on 8 cores.
     - CI time
     - The model takes its curves from one deck of three instances with two periods a code, and
       the lane runs the same deck generators. The lane decks use KLU, which halved their CPU time
       with every figure unchanged, and the bang-bang check has a short deck of its own.
     - The time of the whole ``.ci/run`` in the README.
   * - T4
     - Training takes 15.4 us whatever the flops do, and reaching 40 us needs at least 49 votes,
       which a 5-bit field cannot hold, so the watchdog was dead logic.
     - Training
     - The votes field of ``TRAIN`` is 6 bits.
     - ``logic`` bench case ``watchdog``: 63 votes, training stops at 40 us with ``timeout`` set
       and ``train_done`` clear.
   * - T5
     - ``mux2`` gives ``main = ckpi ? mx : my``, so odd bits leave on CKPI's rising edge and even
       bits on its falling edge, while the documents said the reverse.
     - Documents
     - The README and the review say that odd bits leave on the rising edge, which training
       aligns, and even bits on the falling edge.
     - None beyond the per-parity launch figure.
   * - U1
     - The first PAM4 plan fed segment 3 from a second serialiser in both modes, so NRZ mode
       lost the single serialiser that the specification shares among the three segments, and
       segment 3's data came from a cell with its own clock branch and a lighter load than
       serialiser A's trunk to three inputs.
     - Specification
     - Serialiser A feeds all three segments in NRZ mode and B's clock branch is held. Every
       segment has the same static select (``spice/sel2.sp``) at its retiming inputs, segments
       1 and 2 tied to A and segment 3 on ``pam4``, so both trunks load three selects. A's and
       B's branches are the same gated buffer in ``ckin``, A's enable tied high.
     - Every NRZ lane deck holds B's word flops at zero with ``pam4`` low, and meets the PRBS,
       launch and swing rows at every corner in CI; the ``ser10`` bench prints
       ``ser10b_errors`` and ``ser10b_held_edges`` (B serialises with ``pam4`` high and holds
       with it low); the ``pam4`` bench runs the PAM4 mode at tt.
   * - U2
     - At ss the bench changed the code 700 ps after a CI edge. At the step from code 7 to 8
       mixer A's edge was under way, every unit moved to the early node, which still held the
       previous quadrant's reset, and the edge turned back. The logic changes codes at a fixed
       phase of CKI, so some quadrant change falls in that window, training's jump from code 31
       to the target included.
     - Codes rewritten under data
     - Every code step moves exactly one mixing unit. The weight runs from bus x to bus y
       through the even quadrants and back through the odd ones, so the bus that changes phase
       at a quadrant step carries no unit, and unit 7 leaves a bus before its phase changes and
       joins it after. The code latches at a safe phase of the output are not built.
     - The ``pi`` bench steps across every quadrant boundary in both directions, with the
       downward steps at a second clock phase, and counts every CKPI period outside 800 ps plus
       or minus two steps (``missed_edges``, ``model/piphase.py``, ``tests/test_piphase.py`` and ``sim/pisweep.py``);
       rows ``pi_missed_edges`` at every corner and ``pi_missed_edges_mismatch_ss`` over the
       five seeds at ss; ``make pi-phases`` steps the change over 16 phases 50 ps apart;
       ``make lane-step`` steps one segment of the lane across a quadrant boundary and back
       under PRBS7. One period at tt still falls outside (``signoff/pending``).
   * - U3
     - The launch budget's 58 ps assumes 8 ps of span error for each interpolator, but the
       drawn cell reads a 4-code span error of 15.4 ps at ss and 16.3 to 20.8 ps over the five
       seeds there, so the worst case at ss with mismatch is 62.8 ps against 60. No row caught
       it.
     - Launch rows
     - The 4- and 8-code span errors (at most 8 ps) and the duty's range over the codes (at most
       0.6% of the period) are rows on the ``pi`` runs that CI already makes. If the drawn cell
       cannot meet them, the margin comes from another budget term, never from the 0.15 UI limit.
     - Rows ``pi_span4``, ``pi_span8`` and ``pi_duty_range`` at every corner, and their
       ``_mismatch_ss`` rows over the five seeds at ss. The misses stand in ``signoff/pending``
       with their best figures.
   * - U4
     - The plan aimed CI at 35 minutes where the specification aims at 30, and about 280 CPU
       minutes on 8 cores at the packing of the last run cannot fit 30.
     - CI time
     - The aim is 30 minutes. The work shrinks, with no row, seed, corner or fault dropped: the
       ``pi`` deck is shorter, and the clock input's planted fault is caught by a quadrature row
       on the ``ser10`` bench (under a minute) instead of a model run (about nine). The PAM4
       deck runs on transistors at tt only, and at ss and ff as ``make pam4-corners``, whose
       results the README records, while the model gives the PAM4 figures at every corner.
     - The README records the wall time and CPU minutes of each clean-clone ``.ci/run``, split
       by configuration, with the lane's critical path at ss apart; a run over 30 minutes stands
       in ``signoff/pending`` with that split.
   * - V1
     - The ``pi`` bench drove the extracted cell from 50 ohm sources with 50 ps edges and read
       4.2 degrees at ss. Driven by ``ckin`` on 30 fF of wire, as in the lane, the same cell read
       11.5 degrees and a 4-code span error of 39 ps, the model's deck 11.9 degrees, and the
       model's launch error over five seeds at ss reached 0.199 UI.
     - INL and launch rows
     - The ``pi`` bench drives the cell through ``ckin`` with the lane's wire and loads CKPI
       with ``retime``, four ``mux2``, the bang-bang flop and its dummy, in both configurations.
       The cause was the branch's slow rising edge, which shortened the ramps' overlap
       (``benches/pi_drive.sp``, design notes); the branch's output stage is now 16/32. The lock
       gained ``launch_mismatch_ss``.
     - Rows ``pi_inl``, ``pi_inl_cold``, ``pi_inl_mismatch`` and ``pi_inl_mismatch_ss`` and the
       span, step, duty and missed-edge rows on that bench; ``launch_mismatch_ss`` (model bench,
       five seeds at ss); ``make pi-drive`` writes the inner nodes at codes 0 to 8 on both drives.
   * - V2
     - A stronger branch leaves the mismatch of the phase curve: the worst-case sum of the
       launch budget at ss with the worst seeds' span errors and a duty spread of up to 34 ps
       came to 63 ps against 60.
     - Launch rows
     - The mismatch was traced by device group on the worst seed: the clock branch's first stage
       moved the phase curve more than any group inside the cell. The branch is now sized for
       matching (first stage 6/12, its dummies too), which took the duty spread over five seeds
       at ss from 38 to 23 ps and the quadrature from 5.2 to 1.5 ps. The launch budget at ss is
       re-split from the five-seed figures in the datasheet.
     - ``launch_mismatch_ss``; the span, step and duty rows over the five seeds at ss, which
       still miss and stand in ``signoff/pending`` with their attempts.
   * - V3
     - Two segments whose CKI edges straddle a code train a code apart, and the error is the
       real step there, not 25 ps. Steps of 40, 10, 25, 33, 40, 10, 25 and 17 ps meet every
       earlier ``pi`` row and give 48 ps before the random and duty terms.
     - Launch rows
     - The budget counts quantisation as the largest real step, and the ``pi`` bench's largest
       single-step error is a row, at most 8 ps at every corner and over the five seeds at ss.
     - Rows ``pi_dnl`` and ``pi_dnl_mismatch_ss`` (open, ``signoff/pending``); the model case in
       ``tests/test_eye.py`` that puts two CKI edges 1 ps apart across the largest step of the
       worst seed's curve at ss (``tests/cases/worst_seed_curve_ss.json``).
   * - V4
     - 227 CPU minutes, 42 more for the five model runs at ss and 8 for the PAM4 deck, less 25
       to 41 for one instance in the nominal block decks, take 118 to 126 minutes on two cores
       against the 120-minute limit.
     - CI time
     - The README keeps a table of CPU minutes by bench from each clean-clone run and names the
       cuts: one instance of each segment's blocks in the nominal block decks, and job counts
       from the cores and the available memory.
     - The README's table from the clean-clone ``.ci/run``, with ``nproc``; a total over 200 CPU
       minutes stands in ``signoff/pending`` with the table.
   * - V5
     - The bang-bang flop's input gates hang on CI and CIB only and kick when CKPI rises, while
       the ``ser10`` bench loads every phase with an equal 50 fF, so about 3 ps of quadrature
       error at the cell went unseen.
     - Clock input
     - A dummy flop on CQ and CQB in every segment (``segment.sp``, and the model's decks), and
       the quadrature taken at the cell's inputs on the lane's loads.
     - Row ``ckin_quadrature`` on the ``pi`` bench; row ``ckin_branch_quadrature`` on the ``ser10``
       bench keeps the twelve branches matched on equal loads and must catch the planted swap of
       segment 1's Q and QB buffers.
   * - W1
     - Segments 1 and 2 see the same CKI edge and segment 2's curve sits slightly early, so
       e2 = e1 + 1 and segment 2 launches at the CKI edge less its 3-code span. An 8-code span
       8 ps long beside a 3-code span of 59 ps meets every span row yet spaces the launches
       149 ps apart, and with the random and duty terms the launch error is 66 ps (0.165 UI).
     - Launch rows
     - The 3- and 7-code span errors are held to 8 ps beside the 4- and 8-code ones, so the
       budget's 25 + 8 + 8 ps holds for every straddle.
     - Project rows ``pi_span3`` and ``pi_span7`` on the ``pi`` bench at every corner and
       ``pi_span3_mismatch_ss`` and ``pi_span7_mismatch_ss`` over the five seeds at ss
       (``signoff/lane.toml``). They miss on the two-mixer cell (14.90, 7.41 and 19.53 ps and
       10.99, 8.13 and 11.85 ps at tt, ss and ff) and stand in ``signoff/pending``; the
       current-mode cell, whose spans they were written for, is drawn but not yet in the lane.
   * - W2
     - Two cores hold 240 CPU minutes in 120 minutes at perfect packing, and one tree read 237
       and 321 CPU minutes in two clean-clone runs. A tree at 180 on the first kind of run reads
       about 244 on the second, and the drawn driver adds about a quarter to every lane deck.
     - CI time
     - A clean-clone run spends at most 160 CPU minutes, and the drawn driver's deck cost is
       measured and paid for within it. Every bench prints its own CPU time.
     - The README's table of CPU minutes by bench from each clean-clone ``.ci/run``, with
       ``nproc`` and the wall time; ``ci_time`` stands in ``signoff/pending`` while the total is
       over 160 CPU minutes or the wall time over 30 minutes on 8 cores.
   * - W3
     - ``post_tap_polarity`` swaps ``post`` and ``postb`` in ``spice/sst.sp`` with no build step.
       Once ``sst`` has its layout key the driver bench simulates the drawn cell, which the patch
       never touches, so either the bench cannot run (a crash is no catch) or it reads about
       12 dB and nothing is caught.
     - Faults
     - Plant the swap in a block that stays schematic (the retiming flops' post outputs, for
       example), or patch the layout script and the schematic together with a build step.
     - The moved fault caught by ``deemph_max`` in the first sign-off with the drawn driver.
       Not built yet: the driver is not drawn, and the fault still patches ``spice/sst.sp``,
       which every bench simulates today.
   * - W4
     - Each side of ``spice/sst.sp`` holds six single slices and one slice instance with ten of
       every device on one set of inner nets. Ten drawn slices have ten sets of inner nets, so
       the layout keeps about 63 nets and 135 devices a side more than the schematic and LVS
       fails.
     - LVS
     - The schematic writes the ten main slices as ten instances of one slice, which simulates
       the same.
     - LVS of ``signoff/sst.toml``, and the lane's rows unchanged at tt on the rewritten
       schematic before the layout lands. Not built yet: the schematic still uses one instance
       with ten of each device.
   * - W5
     - Runs outside CI read two CKPI periods outside the window at ss, tt and ff at 1.71 V and
       -40 C and at ss at 1.89 V. The cold rows hold INL, span, step and duty, so a cell that
       meets them but still stretches an edge at a quadrant crossing in the cold passes CI.
     - Interpolator
     - Each cold row's bench run also holds ``missed_edges`` at most 0.
     - Row ``pi_missed_edges_cold`` on the ``pi`` bench at ss, tt and ff at 1.71 V and -40 C,
       on the same runs as ``pi_inl_cold``, now at all three, and ``pi_duty_cold``. The two-mixer
       cell meets the INL there (7.55, 4.46 and 8.61 degrees at tt, ss and ff) but misses two
       periods at each, so the row stands in ``signoff/pending``.
   * - W6
     - At tt the rising pad of every electrode crosses its mid level 58 to 61 ps before the
       falling pad (46 to 68 ps at the sign-off corners, 108 to 113 ps at ss, 1.71 V and -40 C),
       so both pads sit high together and the common mode jumps by about 0.45 V at each
       transition. In the cold the differential dwells within 10% of zero for a median of 61 ps.
       Every row is taken on the differential crossing, so none sees it.
     - Driver
     - The slice's select gate and predriver chain are sized so that the pad's rising and falling
       delays match, and so that the stages driven by nfets and by pfets take equal time on
       either edge, which keeps the match at every corner and in the cold (design notes, driver).
     - Project row ``pad_skew`` on the lane's ``pad_skew_ps`` at most 10 ps at every corner, with
       ``zero_dwell_ps`` printed beside it (``sim/farend.py`` ``pad_figures``,
       ``tests/test_farend.py``); the ``driver`` bench prints both at every corner;
       ``make cold-lane`` records the lane at ss, tt and ff at 1.71 V and -40 C
       (``doc/crossed_corners.md``).
   * - X1
     - Only 200 ps pass between the late edge of one transition and the early edge of the next,
       so the current-mode mixer's output never settles, and units graded by the settled
       model's ratio still leave a 9 ps step error and 9 ps of 3- and 4-code span error. A load
       biased to hold I R would move tau with the reference current.
     - Interpolator
     - The units are graded to the cell's simulated curve, and the loads are the kit's poly
       resistors on gate capacitors, so tau follows only their spread (design notes, the
       current-mode interpolator).
     - ``make pi-cm`` records ``dnl_ps`` and the 3-, 4-, 7- and 8-code span errors at the eight
       points, with the reference at 40 and 60 uA at ss and ff and over five seeds at ss
       (``doc/pi_cm_table.md``). The 3- and 4-code spans miss 8 ps at ff, at ff with 60 uA, at
       ss with 40 uA and at two of the five seeds.
   * - X2
     - An offset at the mixer output moves the falling edge against the rising one, which
       training does not align. The drafts' triode loads gave about 8 mV sigma, 18 ps between
       the worst pair of segments over five seeds against the budget's 5 ps duty line.
     - Launch budget
     - Poly resistor loads, a preamplifier of 6 um2 a side and a crossing of at least 1.2 mV/ps,
       about 2.6 mV sigma in all by hand.
     - CKPI's duty printed per seed over the five seeds at ss beside its range
       (``make pi-cm``, run ``ss_seeds``). It misses 1% at all five seeds (1.01 to 3.82%), from
       the summing nodes, the converter's mirrors and the output stage together (design notes).
       Not built yet: ``launch_mismatch_ss`` on its worst parity class comes with the cell in the
       lane.
   * - X3
     - A duty loop's filters start 1.8 V apart at every enable and need 15 to 150 ns to settle,
       longer than the decks read code 0 after the enable.
     - Interpolator, CPU
     - No duty loop. Both edges of CKPI come from the same units, loads and stages.
     - Run ``tt_enable`` of ``make pi-cm`` holds code 0 for 40.7 ns after the enable and prints
       the duty of the first measured pulse and of the last (``enable_duty_shift_pct``,
       ``sim/pisweep.py`` ``enable_duty_from_wave``, ``tests/test_pisweep.py``).
   * - X4
     - The mixer's load is never reset, so with two-period holds the last edge of a code is
       still off, and the cell's device count was counted before its decks were measured.
     - CPU
     - The decks keep three periods a code until a recorded run shows two agreeing within
       0.5 ps, and no CPU saving is counted before the cell's decks are timed.
     - Runs ``tt_hold2``, ``tt_hold3``, ``ss_hold2`` and ``ss_hold3`` of ``make pi-cm``
       (``doc/pi_cm_table.md``, Holds): two periods differ from three by up to 7.5 ps at tt and
       12.2 ps at ss, so the decks keep three, and ``make pi-cm-drawn`` runs the drawn cell on
       the same deck. Not built yet: the CPU table of the cell's decks comes with its clean-clone
       run in the lane, which waits for its extracted figures (``signoff/pending``,
       ``pi_current_mode``).
   * - X5
     - The ``pi`` bench writes the two-mixer cell's mix nodes, so a run on the one-mixer cell
       stops at ``wrdata``, and its mix-node swing goal cannot be met by a current-mode output.
     - Bench
     - The bench writes the new cell's summing nodes and output pair (``xpi.sump``,
       ``xpi.sumn``, ``xpi.ampp``, ``xpi.ampn``), and for this cell the swing goal gives way to
       the differential amplitude and the crossing slope at every code.
     - ``benches/pi_cm.sp`` and ``benches/pi_post.py --current-mode`` print
       ``amplitude_by_code_mv`` and ``slope_by_code_mv_ps`` (``tests/test_pisweep.py``); every
       run of ``make pi-cm`` prints both for every code.
