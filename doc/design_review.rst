Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and
the plan and worked concrete cases through it. A second review of the plan added two cases (S1 and
S2), and a review of the first transistor lane four more (L1 to L4). The cases E1 to E4 were found
by the runs of the drawn slicer's extraction and of the back end against it, and are kept here
with the others. A review of the built receiver found B1 to B6, of which B1, B3, B4, B5 and B6
are taken up here, and B2 (the model at the decision) is still open. The table keeps every finding
with its severity, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Trim codes trained on the model's seeded offsets leave each transistor latch with minus that
       draw, up to 22 mV against a 25 mV half-eye at slow.
     - blocks prbs_corners
     - The lane trains against offsets measured on its own netlist at the corner.
     - The lane bench measures the six trip points on its own front end, trains the logic on the
       model against them, and prints each latch's residual offset under the trained trims
       (``scripts/receiver.py lane``, every corner).
   * - R2
     - With the transmitter on, the hi and lo thresholds cannot be acquired through the Gray lsb,
       so training ends in "no plateau".
     - blocks training_time
     - ``therm2gray`` has ``obs[1:0]``, which puts t_hi or t_lo alone on lsb.
     - The backend bench counts wrong outputs for Gray and each obs setting at every corner (row
       backend_wrong_outputs). The logic bench's case obs_densities acquires 25.2, 50.4 and 75.6 %
       through obs and sees errors on both sides of every eye.
   * - R3
     - Sign and 6 bits at 1.5 mV reach only 94.5 mV, short of the upper eye's top edge.
     - blocks training_time
     - Sign and 7 bits, two's complement, at least 170 mV each way at every corner.
     - The lane bench prints each DAC's reach from its code-by-code table at the corner. The logic
       bench's case outer_190mv trains with the hi window's upper edge at 191 mV.
   * - R4
     - A CTLE with 6.3 dB at typical gives 5.6 to 5.9 dB at fast, where rppd and MIM both run low.
     - blocks ctle_boost
     - Sized for 6.3 dB at the fast corner.
     - The ctle bench at every corner, loaded by three preamps.
   * - R5
     - With 3.3 kohm of CTLE and 60 to 80 fF of load no sizing meets both the fast boost and the
       slow eye.
     - blocks eye_height or ctle_boost
     - Rp + 2Rs of 1.5 to 2 kohm and at most 15 fF per preamp input. The channel's loss split was
       fixed from its physical description before the CTLE was sized.
     - ``scripts/budget.py`` writes the joint table (``doc/budget.rst``). The lane at slow prints
       the eye.
   * - R6
     - At lengths fast enough for 1 GHz the thresholds stay near 0.45 to 0.5 V, so both tails can
       starve around 0.6 V.
     - risks preamp_gain_flatness
     - Lengths from the fT budget, thresholds from the kit's models, and the current switch inside
       the measured overlap.
     - The preamp bench sweeps 0.2 to 1.0 V in 25 mV steps and prints both tail currents.
   * - R7
     - The sum of transconductances peaks by 2 to 3 dB where the tail current splits.
     - risks preamp_gain_flatness
     - The current switch's mirror ratio is set by the pairs' inversion level.
     - As R6.
   * - R8
     - A DAC fault read through a one-LSB model cannot move a model row.
     - blocks the faults check
     - The model takes each DAC's and trim's code-by-code transfer, and the model fault is a trim
       sign bit on the wrong side.
     - The fault trim_sign_swapped (a patch to ``ip/sa_latch.sp``) reaches the model through the
       measured trim table. signoff's fault check reruns training_time on the patched copy at every
       corner; on such a copy the model bench at slow read 250 us, the time-out, at 0.2, 0.6 and
       1.0 V.
   * - R9
     - "word[2k+1:2k] is symbol k, msb first" put the msb at word[2k+1], so a checker never locks.
     - blocks logic_bench
     - word[n] = b[n], so data[2j] and word[2k] carry the msb.
     - ``tests/test_measure.py`` holds a window with one +3 symbol at position 5. The logic bench's
       case symbol_order puts one +3 on data and finds it at word[10] and word[20] alone.
   * - R10
     - CI's CPU time was counted low.
     - cost
     - The plan's count was about 140 CPU minutes; the built benches took about 230 before the
       lane's step and ramps were cut, and about 195 after.
     - ``.ci/run`` prints its own time. The receiver's release run, the logic's flow included,
       took 34 min on 8 cores, over the 30 min aim (``doc/failures.rst``).
   * - S1
     - At ss, 1.14 V and -40 C the thresholds rise about 0.1 V, so the overlap of the two input
       pairs shrinks and the preamp's gain can collapse at mid common mode. No locked corner
       reaches that crossing.
     - risks preamp_gain_flatness
     - The overlap and the current switch are sized with that corner in view.
     - The preamp bench in ``signoff/pam4rx_crossed.toml`` (rows preamp_gain_flatness_crossed,
       at most 3 dB, and preamp_peaking_crossed, at most 1 dB) at ss, 1.14 V, -40 C and at the four
       skewed process corners, hot and cold: 1.73 to 2.74 dB. The CTLE and latch benches ran once
       outside CI at six crossings (datasheet, Results).
   * - S2
     - "Sign and 7 bits" in the DAC against "signed" ports in the logic: a two's complement -50
       read as sign and magnitude lands 39 to 70 mV too low.
     - blocks every prbs row once the logic drives the codes
     - One format for every trim and threshold port: two's complement, with the sign bit weighing
       -32 or -128. The DAC and the trim decode it in their own cells.
     - The training harness prints each code port of ``pam4rx_ctrl`` as its bits, and the lane
       bench drives one source a bit from them with no conversion (``tests/test_receiver.py``).
   * - L1
     - The preamp peaks above 1 GHz, more at fast, and with the CTLE over-equalises the outer
       slicers: 16 symbol errors in 127 at fast.
     - blocks prbs_corners
     - The preamp is held within 1 dB of flat from DC to 4 GHz, so the CTLE alone equalises.
     - The preamp bench prints peaking_db, held to 1 dB at every corner by the project's row
       preamp_peaking. prbs_corners at fast.
   * - L2
     - Each eye is measured at its own best phase, but decisions are made at the latch edges, so no
       figure showed the margin at the decision.
     - hides the cause of a corner failure
     - The lane prints each slicer's smallest signed preamp-output difference at its latch edges.
     - ``sampling_margin_hi_mv`` (mid, lo) of the lane bench beside the model's, every corner.
   * - L3
     - pam4rx_front and pam4rx_afe shared one file.
     - style
     - ``ip/pam4rx_front.sp`` holds the front end alone.
     - Reading ``ip/``.
   * - L4
     - ``bench/backend.sp`` ran in no configuration, so the obs select was checked by no CI run.
     - hides a broken obs path
     - The backend bench is part of ``signoff/pam4rx.toml`` and counts wrong outputs against the
       PRBS7 definition.
     - Row backend_wrong_outputs (at most 0) at every corner.
   * - E1
     - On the first extraction both latches of a slicer tripped at +12 mV, and the even latch did
       not resolve its 20 mV step at slow. intp and intn differed by 7 % in capacitance, and the
       SR latch's inputs coupled 0.67 fF to each other.
     - blocks latch_resolve
     - The StrongARM core is drawn as two mirror halves, the SR latch's inputs are moved apart
       and the slicer's supply tongues kept clear of them. The trims take out the 4 to 5 mV left.
     - ``signoff/slicer.toml`` (slicer_resolve on Magic's extraction, every corner, DRC and LVS).
       The lane prints each extracted latch's offset before trim and its residual under the
       trained trims at every corner.
   * - E2
     - Magic's netlist gives every finger a transistor (810 against 259), and a typical lane on
       it took 44 minutes, past CI's budget.
     - cost
     - The receiver's benches simulate the extraction with the parallel fingers joined again
       (``scripts/merge_fingers.py``), and the lane and latch decks use KLU.
     - ``tests/test_merge_fingers.py``. signoff checks the joined netlist against the schematic
       in every bench that holds the slicer, and ``signoff/slicer.toml`` judges Magic's own.
   * - E3
     - The back end was timed against the schematic latch's 426 ps, and its stimulus put the SR
       latch outputs near 375 ps at slow. With decisions at the row's 500 ps it made 3 wrong
       outputs at slow, and lsb reached the first demultiplexer stage 13 ps after its edge.
     - blocks backend_wrong_outputs and prbs_corners
     - Two small inverters on each ck500 pin move the sample 90 to 170 ps later, and the
       quarter-rate toggle is clocked ahead of them, so the data latency does not move.
     - The backend bench decides late next to each threshold and early elsewhere, and prints the
       first stage's setup and hold at every corner beside backend_wrong_outputs. The lane at
       every corner runs on the delayed divider.
   * - E4
     - The planted trim fault patches the StrongARM's schematic alone, and signoff refuses an
       extraction that no longer matches its schematic, so the model bench cannot hold the
       drawn slicer.
     - hides a margin loss in the model's stretch row
     - None yet. The model bench loads its preamp and DAC rigs with the schematic slicer, which
       the datasheet lists among the known limits. A fault that patches the layout script the
       same way would let it hold the extraction.
     - The lane bench's own block runs hold the extracted slicer, and it prints the model's margin
       at 1e-12 on them (model_margin_1e12_mv, with the lane's own offsets) at every corner.
   * - B1
     - The offset bench ended the odd mid latch of sample 1 at -32, the bottom trim code, at every
       common mode, where the logic's calibration stops with a saturated trim. The model and logic
       benches drew offsets from the latch pair's mismatch alone (3.8 to 5.7 mV sigma), while the
       whole slicer's spread was about three times that, mostly the preamp's own.
     - blocks training_time and every PRBS row on such dies
     - The trim reaches about 2.5 times as far, by an attenuator of 10 bars a side, a 10 um
       segment and a 1.3 um steering pair, and the latch is 35 um shorter. The offset bench finds
       each latch's trip point before trim and counts trim searches that end at an end code. The
       model and logic benches draw offsets with the whole slicer's sigma from that bench
       (``scripts/slicer_offset.py``). At fast the trims reach 4.12 sigma after the systematic
       part, short of 4.5 (``doc/attempts/trim_reach_sigma``).
     - Rows offset_end_codes (every mismatch sample and common mode) and trim_reach_sigma (open,
       model bench at every corner and common mode) in ``signoff/pam4rx.toml``, the logic bench's
       case offsets_4sigma, and known-answer tests in ``tests/test_offset_bench.py``,
       ``tests/test_offset_spread.py`` and ``tests/test_slicer_offset.py``.
   * - B3
     - The cross-coupled pair (mn9, mn10) of the published positive-feedback load had been
       removed, a change beyond the three that the specification names, and the preamp gave -1.0
       to 0.4 dB at 1 GHz at slow.
     - the technique is not what is built
     - The pair is back on the outputs, each half on its own tail, with the sources joined by
       31 kohm and 19 fF so that its loop gain stays at 0.08 to 0.12 at low frequency and no
       hysteresis arises. The gain at 1 GHz stays under 3 dB at slow: with the drawn sum lines the
       gain-bandwidth there is about 1.3 GHz, and the 2.0 kohm load puts the pole where the eye
       at the latches is widest (``doc/attempts/preamp_gain_1ghz``).
     - The preamp bench prints the smallest gain at 1 GHz, the pair's return ratio and the
       hysteresis of an up and down DC sweep at every corner and crossing, with known-answer
       tests in ``tests/test_preamp_bench.py``. Rows preamp_gain_1ghz (open), preamp_hysteresis
       and the stretch row in ``signoff/pam4rx.toml``, and the same rows at the crossings.
   * - B4
     - The latch benches drove ck0 and ck180 with ideal 40 ps edges through 50 ohm, where clk_buf
       gives 75 ps edges at slow into a rail estimated at 40 fF for 200 um, and three drawn
       slicers and the divider need at least 460 um.
     - risks latch_resolve and slicer_resolve
     - ``ip/clk_buf.sp`` carries the rails' wire-load estimate from the kit's Magic rules (Metal4,
       479 um with a stub to each slicer's pins, 94 fF), and the drivers are twice as wide, so the
       far slicer sees 62 ps edges at slow. The latch bench clocks the slicer through clk_buf, with
       the slicer at the far end and the other two slicers' pins and the divider at their places.
     - latch_resolve (``signoff/pam4rx.toml``) and slicer_resolve (``signoff/slicer.toml``, which
       lists clk_buf without a layout and keeps the row pending until it is drawn), both from the
       latch's own clock pin. The bench prints the far-end edge and the delay through the buffer,
       with known-answer tests in ``tests/test_latch_bench.py``.
   * - B5
     - ck500e_pre, ck500eb_pre, ck500o_pre, ck500ob_pre and the four delay-stage nets (ck500e_mid
       and so on) carried no wire load, and the 25 fF that covered the quarter-rate stage stayed
       on ck500e.
     - rule: schematics are simulated with estimated wire loads
     - Every net of the divider carries a wire-load estimate, and the quarter-rate stage's load moved to
       ck500e_pre and ck500eb_pre. The first inverters and the delay stages are 0.13 um long, so
       the ck500 pins rise where they did.
     - The back-end bench at every corner, and the model bench's latency search.
   * - B6
     - At ss, 1.14 V and -40 C the lane trained on the model and then made 14 symbol errors in
       127 at 0.2 V and 5 at 1.0 V, each an outer level read as the inner one, and the residual
       ramp stopped on a latch left undecided near its trip point.
     - blocks the zero-error row over the supply and temperature range
     - The lane and its training run at ss, 1.14 V, -40 C and at ff, 1.26 V, 100 C, both at 0.2
       and 1.0 V. The residual ramp reads an undecided latch as undecided. The preamp's folding
       sources and cascodes keep 0.90 and 0.79 of the small-signal swing at an outer threshold at
       that crossing, against 0.80 and 0.61. The ff crossing makes no error. At ss and -40 C the
       extracted lane still makes 7 and 2 errors (19 and 10 before the wider trim and the clock
       rails) while every sampling margin at the latch inputs keeps 15 mV or more at the clock
       edge, so the decision is lost after the edge (``doc/attempts/prbs_crossed``).
     - ``signoff/pam4rx_crossed.toml``, lane at slow_cold and fast_hot with rows prbs_crossed
       (open) and prbs_bits_crossed. The lane bench prints each slicer's eye height, centre and
       sampling margin at its latch inputs at every corner and crossing.
