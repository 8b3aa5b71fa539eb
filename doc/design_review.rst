Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan.
Each fault below was shown with a failing case. R1 to R9 came from the first review and S1 to S4
from a second reading. The last column names the test or run that covers the fault, or says that
the part it needs is not built yet (those parts stand in ``signoff/pending``).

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
     - ``lane.launch_error_ui`` at every corner from rising and falling crossings of the same bits
       (``model/farend.py``); ``span4_ps`` and ``span8_ps`` printed by the ``pi`` bench.
       The ``launch_mismatch`` row and the model case of two edges 1 ps apart are not built yet.
   * - R2
     - The CKI edge inside the dither at code 0 was read at both ends of the sweep, so a healthy
       segment failed in about a quarter of trainings, and a spurious pair near the falling edge
       was accepted.
     - Training
     - One sweep from 0 to 31 searched circularly, with exactly one 0-to-1 and one 1-to-0 pair
       12 to 20 codes apart.
     - Not built yet (the training sequencer and its bench).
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
     - The lane sends PRBS7 with ``d[0]`` first through kit flops. The gearbox and its words are
       not built yet.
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
     - ``tests/test_farend.py`` with unequal launch errors in both orders and rising against
       falling in both orders. The training cases are not built yet.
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
     - Before its data, the lane sets every segment three codes below and then three above its
       edge code and reads the transistor ``bb_k``, which must be 0 and then 1. Three codes
       rather than two, because the flop's own offset is -26 to -44 ps over the corners. A
       mismatch counts in ``lane.errors``.
     - Project row ``bang_bang_read`` and the PRBS rows of the ``lane`` bench at every corner.
       Until training exists, the edge code comes from the interpolator sweep.
   * - S2
     - One mismatch sample shared by all three segments cancels offsets, skew and quantisation,
       so the ``launch_mismatch`` row would show only the span error.
     - Launch rows with mismatch
     - Planned with the model bench: each seed simulates ``pi``, ``bbpd``, the clock branch and the
       output path separately for every segment, and the launch budget gains a term for mismatch
       between interpolators.
     - Not built yet (the model bench).
   * - S3
     - Rows meant for the extracted interpolator could be met by its schematic.
     - Extracted rows
     - A ``pi`` layout with its own configuration of kind analog, whose extracted netlist the lane
       includes.
     - Not built yet. A configuration of kind models judges these rows on the schematic, so until
       the layout exists they are met on the schematic only, which ``signoff/pending`` states
       under ``pi_layout``.
   * - S4
     - A post tap of the wrong polarity reads -12 dB, which a magnitude prints as 12 dB and passes.
     - De-emphasis rows
     - ``deemph_max_db`` is the lowest signed value over rising and falling runs, and ``s11_db``
       keeps its sign. Magnitudes are used only for ``deemph_off_db``, launch error and eye error.
     - ``tests/test_farend.py`` reads an inverted tap as -12 dB; ``benches/driver_post.py`` prints
       the signed minimum.
