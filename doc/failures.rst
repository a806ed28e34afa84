Design failures
===============

Each failure met while the receiver was designed, with its cause and the fix. The newest are at
the end of each section.

Channel and front end
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The ladder's loss rippled near 12.5 GHz.
     - The losses were lumped every 40 ps of line.
     - Accepted there (55 dB down) and the monotonic-loss test was held to the band below the
       ripple.
   * - The CTLE's 10 fF wire load was counted twice.
     - The estimate sat in ``ip/ctle.sp`` and in the receiver top as well.
     - The cell carries none; the top and ``bench/ctle.sp`` carry it.
   * - A lane run with the first channel took 90 CPU seconds in the channel alone.
     - 872 sections of 5 ps a leg, with twelve loss branches every eight sections, about 4,400
       nodes.
     - Sections of 8 ps in groups of ten, which halves the nodes and keeps the ladder within
       0.16 dB of the continuous line up to 3 GHz. The loss test's band moved below the new ripple
       at 6.25 GHz.
   * - The lane at slow compared symbol 19, inside the fill of the transmitter.
     - Its longer latency put the first word after 22 ns one symbol early.
     - Comparison starts after 24 ns.
   * - Every lane run took four times longer than its budget of one CPU second a simulated bit.
     - The configuration tightened ngspice's reltol to 1e-4.
     - The default reltol of 1e-3, and a 10 ps step ceiling in place of 5 ps.

Preamp and threshold DAC
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The output common mode followed the input common mode as the tail current moved from one
       pair to the other.
     - The current the pairs traded left the folding and boost nodes unbalanced.
     - Half of the switched current is put back into each folding and each boost node, and a
       common-mode loop drives the sinks under the boost nodes.
   * - The folded cascodes (xmp6, xmp7) at 4 um needed 0.82 V of source-gate voltage at slow.
     - Too narrow for 100 uA, which pushed the folding nodes up into the sources' triode region.
     - 8 um.
   * - The boost nodes sat 0.1 V under the load nodes at fast, which left xmn6 and xmn7 in triode.
     - A single diode set the boost cascodes' gate.
     - A second diode at a quarter of the load diode's density under the first.
   * - A resistive common-mode sense cost 0.4 to 0.6 dB of gain at 1 GHz.
     - Its capacitance loaded the outputs.
     - The loop senses the outputs with a small differential pair.
   * - The largest DAC cell lost 4 % of its current.
     - The DAC cascodes' gate at 0.68 V left the unit sources in triode.
     - A narrow, long diode puts the gate near 1 V and the unit sources at 0.24 to 0.33 V.
   * - The spread of gain over common mode passed 3 dB at ss, 1.14 V and -40 C (3.7 dB with a
       240 um switch).
     - Thresholds rise in the cold, so the switch handed the tail current to the NMOS pair before
       that pair could use it.
     - Switch width and NMOS tail ratio sized at that crossing, which now has its own row in
       ``signoff/pam4rx_crossed.toml``.
   * - In the lane at typical the outer slicers (thresholds near +-105 mV) decided wrongly, while the
       middle one worked: the hi and lo preamp outputs had no phase at which every symbol had the
       right sign.
     - An input 285 mV beyond the threshold drove one output down to 0.13 V and cut off the load
       diode. The gate of the load's mirror then recharged through the 20 kohm resistor of the
       active load with a time constant near 0.4 ns, so a +3 after a run of -3 came out wrong.
     - 8.5 kohm in the active load, which shortens that recovery, and a 120 um current switch
       to hold the slow-cold spread under 3 dB (2.95 dB). Replaying recorded typical preamp
       inputs onto the preamp and DAC (outside the benches), the three output eyes are open over
       320 to 540, 265 to 595 and 365 to 535 ps of the symbol, and the clocks moved 80 ps
       earlier. The lane then made no errors at typical and slow. The gain at 1 GHz fell to 2.2
       to 5.7 dB over the corners, a known limit in the datasheet.
   * - The lane at fast makes 16 symbol errors in 127: +1 after -3 read as +3, -1 after +3 read as
       -3.
     - At fast and 1.0 V the active load gives 2.8 dB more gain at 1 GHz than at DC, so the preamp
       and the CTLE together over-equalise the outer slicers.
     - Mended by the resistive load below. A load mirror of 3 in place of 4 had opened the fast
       windows on recorded inputs but left the typical lo window 15 ps wide.
   * - The lane's DC transfer of the DAC saw a preamp output cross zero twice in one sweep.
     - At +-3 V at the transmitter, about 0.55 V at the preamp inputs, the pairs are fully switched
       and the largest DAC codes fold back.
     - The sweep spans +-2 V at the transmitter (about +-0.37 V at the preamp inputs), which holds
       every threshold the lane uses; the fold beyond +-0.4 V is a known limit.

   * - The preamp peaked 2 to 5 dB above its DC gain, most at fast and 1.0 V, and with the CTLE
       over-equalised the outer slicers (16 errors at fast).
     - The mirror xmn6, xmn7 took its gate from each output through 8.5 kohm, so the load's
       conductance fell from about 0.5 mS at DC to 0.12 mS above 1 GHz, an inductive load.
     - A 2.7 kohm resistor from each output to a centre tap is the whole differential load, and the
       diodes and the mirror sit on the centre tap. No peaking at any corner, and no symbol error
       at slow, typical or fast.
   * - With the first resistive load the threshold DAC reached only 73 mV at typical and 0.2 V.
     - At 0.2 V the PMOS pair's signal reaches the output through xmn4, which carried only 38 uA
       after 25 uA a side went into the load diodes, and xmn4 cut off once the DAC asked for more.
     - Load diodes at 7 to 20 uA and folding sources from 135 to 155 uA, so xmn4 carries 44 to 89
       uA. The reach is at least 253 mV at every corner and at 0.2, 0.6 and 1.0 V.
   * - With the resistive load the spread over common mode reached 2.85 dB at sf, 1.26 V, -40 C.
     - The resistive load no longer lifts the gain where the NMOS pair works alone.
     - xmn1 at 1.33 times xmn14, 2.35 dB there and under 2.75 dB at every corner.
   * - xmn6 sat 40 mV into triode at fs, 1.14 V, 100 C.
     - Its gate sits on the centre tap at 0.58 to 0.65 V, higher than the old load node.
     - xmn27 from 3.9 to 2 um lifts the boost nodes by about 40 mV.
   * - A cross-coupled pair on the resistive load (loop gain 0.27) put fast at 3.4 dB of spread and
       moved the -3 dB point from 1.3 to 0.95 GHz.
     - Its negative conductance trades bandwidth for gain one for one.
     - The pair is dropped, a change from the published circuit stated in the datasheet.
   * - The preamp bench printed 32 dB of peaking for a preamp with no output.
     - The peaking vector kept its initial values when every step failed.
     - The bench stops with an error when the gain at 10 MHz is not positive.
   * - With the cross-coupled pair back and 4.35 kohm loads, training on the model failed at
       typical (window under MIN_WINDOW) and at slow (no lock) in CI of commit 1381b3d, with model
       sampling margins of 13.4 to 20.8 mV at typical.
     - The larger load lowered the output pole to 0.72 GHz at typical and 0.61 GHz at slow
       (one-pole fits on the extracted slicer) at about the same gain-bandwidth, and the
       intersymbol interference at the latches grew faster than the gain.
     - A 2.0 kohm load puts the pole near 1 GHz at slow, where the model's margins peak at
       constant gain-bandwidth (``doc/attempts/preamp_gain_1ghz``).
   * - At ss, 1.14 V and -40 C the output kept only 0.61 of its small-signal swing 40 mV beyond an
       outer threshold (DAC code 66) with 1.0 V of common mode, and 0.80 with 0.2 V.
     - The DAC's standing current is split by its code, so one side's summing path runs short of
       current. At 1.14 V the folding sources sit in triode, and they took about a third of the
       NMOS pair's signal current whenever the folding node moved.
     - Folding sources at 105 to 153 uA and folding cascodes twice as wide, which give 0.79 and
       0.90 (DC runs of the preamp and DAC outside the benches).
   * - The preamp bench showed no hysteresis for a stand-in pair latched at a return ratio of
       1.76, and its known-answer test failed in CI of commit 1381b3d.
     - Near balance a latched pair has three DC solutions, and Newton followed the unstable middle
       one through both sweeps.
     - The bench fails a return ratio at or above 1 before it sweeps.
   * - The planted PMOS gate swap no longer applied after the resize (CI of commit 1381b3d).
     - Its context lines held the old sizes of xmp1, xmp4 and xmp5.
     - Rewritten against the new netlist. On a patched copy the spread over common mode reads
       about 60 dB at every corner (preamp bench).

StrongARM latch
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Offset sigma of 10 mV from the regenerative pair alone, more than from the input pair.
     - Minimum 1 x 0.13 um cross-coupled NMOS.
     - 1.5 x 0.2 um, 7 mV for 24 ps more resolve time at slow.
   * - A two's complement trim code needed converting before it reached the ladders.
     - Both ladders were driven by the bits as an offset-binary code.
     - Bits 0 to 4 drive one ladder true and the sign bit inverted, the other ladder takes the
       complements with its termination to vdd, so the code is used as it stands and code 0 is no
       trim.
   * - The trims ran out on the offset bench: codes from -32 to +30 over 216 latches, and the
       odd mid latch of sample 1 at -32 at every common mode.
     - The whole slicer's offset, mostly the preamp's, is 9 to 11 mV sigma at the preamp inputs,
       and +-44 to +-50 mV at the latch input covered only about 2.6 sigma of it.
     - The attenuator has 10 bars a side instead of 25, and the segment is 6 um, which gives
       +-105 to +-127 mV.
   * - With only the attenuator cut to 10 bars the range reached +-81 mV at fast, with the end
       steps half the middle ones.
     - The 4 um segment's current was mostly steered to one side at the end codes.
     - The segment is 6 um wide.
   * - With 47 fF on the steering gates, which kept the trim's 0.8 ns settling behind the weaker
       attenuator, the offset bench's worst residual at typical and 0.2 V rose to 6.9 mV.
     - The splitter's kick on the steering gates moved the trip points between the bench's trim
       search and its residual search.
     - The gates keep 96 fF, 4.6 mV on the same samples.
   * - On the wider trim the fast corner reached about 4.2 sigma of the whole slicer's offset,
       short of 4.5 at every common mode.
     - The 6 um segment's current was nearly all steered to one side at the end codes, so the
       ends reached +-106 mV at fast against 4.2 mV a code near code 0.
     - The segment is 10 um and the steering pair 1.3 um instead of 2 um, which gives +-117 mV at
       fast for a step at code 0 of 4.2 to 4.4 mV (scratch latch sweeps of the model bench's
       latch rig, schematic latch).

Clocks and back end
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The demultiplexer's first stage sampled 745 to 810 ps after the latch edge, past 800 ps at
       slow, with 65 ps between the four divided clocks.
     - A single-polarity toggle with two-inverter buffers, and each complement one inverter later.
     - The half-rate toggle is built once for each polarity, so every ck500 pin is three stages
       from its rail edge.
   * - After that fix the fast corner sampled 616 ps after the edge, 16 ps inside the window.
     - Output inverters and pass gates too strong.
     - Output inverters from 1.6 to 1.1 um and pass gates from 0.6 to 0.4 um, which centres the
       window at 629 to 768 ps across the corners.
   * - The divider's netlist did not load ("device already exists").
     - The quarter-rate stage reused device and node names of the half-rate stage.
     - Renamed.
   * - The clock buffer gave 50.9 % duty, a 9.5 ps crossing offset and 80 ps edges at slow.
     - P/N ratio of 2 in both stages and weak cross-coupling.
     - P/N ratios of 1.8 in the input stage and 1.54 in the driver, larger drivers and stronger
       cross-coupling.
   * - The decoder's lsb path took up to 272 ps at slow.
     - Four stages, and self-loading in the and-or-invert gate of the first rewrite.
     - A sizing sweep, 242 ps at slow in the back-end deck. Wider gates were slower.
   * - In the lane on stand-ins, each window carried its odd-latch symbol ahead of its even one.
     - The stand-in divider released the odd half-rate clock in the wrong phase.
     - The transistor divider defines the phases after reset, and the lane compares the word
       order exactly.
   * - With decisions as late as the latch_resolve row allows (500 ps at slow), the back end made
       3 wrong outputs at slow, and lsb reached the first demultiplexer stage 13 ps after its
       ck500 edge.
     - The stage was timed against the schematic latch's 426 ps, and the bench's StrongARM
       stand-ins put the SR latch outputs near 375 ps at slow, so neither the row's limit nor
       the extracted latch's 449 to 461 ps was ever tried.
     - Two small 0.2 um inverters on each ck500 pin move the sample about 170 ps later at slow
       and 90 ps at fast, and the quarter-rate toggle is clocked ahead of them, so ck250 and the
       data latency do not move. The stimulus now decides late next to each threshold and early
       (a 300 mV input at fast) elsewhere, and the bench prints the first stage's setup and hold.
   * - With its rails estimated for three drawn slicers and the divider, the clock buffer gave
       104 ps edges (20 to 80 %) at the far slicer at slow, over the drawn buffer's 80 ps row, and
       latch_resolve rose to 453 and 455 ps (sim latch slow).
     - The drivers were sized for 40 fF of rail (200 um), and the rail with its stubs to the slicers'
       pins carries 94 fF.
     - Drivers twice as wide and an input stage 1.75 times as wide, with the same P/N ratios: 62 ps
       at slow, and the delay through the buffer within 4 ps of what it was at every corner.
   * - With a wire load on every inner net of the divider, ck500e rose 1048 ps after its ck0 edge
       at slow, 106 ps later than before. The model's latency search then took the next ck0 edge
       as the source (data_latency 8, training stopped), and the back-end bench paired each ck500
       edge with the wrong decision (setup -766 ps).
     - The 0.2 um long first inverters and delay stages drove 1 to 5 fF more each, the most on
       ck500e_pre, which also clocks the quarter-rate toggle.
     - First inverters and delay stages at 0.13 um, the delay stages 0.3 um wide and xen 0.8 um:
       ck500e at 950 ps and ck500o at 939 ps at slow, within 10 ps of before at every corner.

Logic, model and benches
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every noise draw of the model came out equal, as a fixed offset of 8.65 sigma on every
       latch.
     - Verilator 5.046 returns an ``inout`` function argument as zero, so the generator's state
       never advanced.
     - The state is passed by ``ref``.
   * - An ``op`` for each of the 256 threshold codes took 0.5 to 1 s, and DC sweeps that switched
       DAC bits fell back to gmin stepping.
     - A cold operating point of preamp, DAC and bias needs about 430 Newton iterations.
     - The DAC alone is stepped through its codes in Gray order, and each code's current is mapped
       through one servo-balanced sweep of the preamp.
   * - The latch's trim table came out with pairs of equal values at slow.
     - A trial right after a near-trip cycle moved the next trip point by 3 mV.
     - A reset cycle 10 mV below the expected trip point before every trial, and more settling
       cycles after a code change that flips several bits.
   * - Trip points in the offset bench drifted by about 1 mV within a run.
     - Each trim's steering gate node settles slowly from the operating point.
     - A short run first brings it to its running level, and each trim step waits for its own
       settling time.
   * - The lane's residual-offset ramp found no flip on the hi latches.
     - The ramp ran with the trained thresholds, which put the hi and lo trip points far outside
       its +-24 mV at the preamp inputs.
     - The residual ramp runs with the trained trims and threshold codes of 0.
   * - The back-end bench took 500 CPU s at typical.
     - Four whole words for each obs setting, with a skipped word at each change.
     - Symbol-by-symbol comparison over five words from PRBS7 symbol 108 and a 20 ps step
       ceiling, 117 to 122 CPU s.
   * - A guessed clock-buffer delay of 105 ps launched the back-end bench's decisions 36 ps early
       at slow.
     - The delay had not been measured with that bench's rail loads.
     - 141 ps, measured at slow in that bench.
   * - With the trim fault of ``tests/faults/trim_sign_swapped.patch`` applied, the model bench
       stopped at slow and 1.0 V instead of printing a failed training.
     - The latch's regeneration time constant came from a 2 mV input, which that latch, 45 mV out
       of balance, did not resolve within the cycle, so the timing measurement failed.
     - The small input follows a reset cycle, as every trial does, and the first of 2, 5 and 10 mV
       that resolves within the cycle gives the time constant. The fault now fails training_time
       at 250 us (``signoff sim signoff/pam4rx.toml model --corner slow --at vcm=1.0`` on a patched
       copy).
   * - CI took 43 min on 8 cores, over its 30 min.
     - About 13,600 CPU seconds of benches, the lane's 18-minute transistor run among them, and the
       planted trim fault's nine model runs after the rest.
     - The latch's trim table is swept on two rigs side by side, the lane's transistor runs take
       20 ps as their largest step, its offset ramps are a third shorter, and the Verilator
       builds use four jobs.
   * - CI then took 32 min 44 s, 8.5 min of it the planted faults.
     - signoff's fault check ran the trim fault's nine model runs two at a time, and each took
       about 100 s, most of it the latch's trim table on two rigs.
     - The trim table is swept on eight rigs, the preamp's operating point is taken alone
       first, and the DAC, clock, noise and AC runs go side by side with the rigs, so a model
       run takes about 30 s. With the tests and the crossed configuration at normal priority CI
       took 35 min, their share of the cores coming off the receiver's own runs, so they run at
       a lower priority again. The offset bench's residual search stops at 0.4 mV intervals
       instead of 0.2 mV, two probes fewer on most latches. CI then took 25 min 15 s.
   * - The logic's flow took 58 CPU minutes, 36 of them in detailed routing, whose first pass left
       about 2,000 Metal2 spacing faults and shorts.
     - Every pin is on Metal1, and the global router filled Metal2 to the same 70 % of its tracks
       as the other layers, so the pins' Via1 landings, their minimum-area patches and jogs met
       its vertical runs.
     - The global router gets 40 % of Metal2 (``flow/fastroute.tcl``). The first pass leaves
       1,268, detailed routing takes 23 CPU minutes and the flow 36.
   * - The lane bench stopped in its residual-offset ramp at ss, 1.14 V and -40 C with 0.2 V of
       common mode, on a latch output of 0.602 V 0.95 ns after its clock edge.
     - In the cold a latch whose input lies a fraction of a millivolt from its trip point has not
       regenerated by the read, just before its clock's next edge, and the ramp took every level
       between 30 and 70 % of vdd for an error.
     - The ramps read such a decision as undecided. Its input lay at the trip point, far closer
       than a ramp step, so the trip point is taken there. Up to two may lie within three
       decisions of the split between the 0s and the 1s, and more, or one farther away, still stop
       the bench. The rerun (``signoff sim signoff/pam4rx_crossed.toml lane --corner slow_cold
       --at vcm=0.2``) found one, on mid_o, next to its trip point. At 1.0 V the decision after an
       undecided one came out 0 on a ramp 1 mV above the trip point, which had put the split, and
       the offsets of hi_o and lo_o, one step too high.
   * - At ss, 1.14 V and -40 C the lane trained on the model made 14 symbol errors in 127 with 0.2 V
       of common mode and 5 with 1.0 V, every one an outer level taken for an inner one.
     - At 0.2 V the outer slicers' eyes at their latch inputs are 47.6 mV (hi) and 58.2 mV (lo)
       tall against 89.5 mV for the mid slicer, and their centres lie 22.9 mV under and 17.4 mV
       over the latches' zero, so the hi slicer keeps 0.9 mV where the model, whose preamp is
       linear, expected 51.2 mV. At 1.0 V they keep 13.6 and 16.7 mV at the clock edge and still
       fail (lane bench on the extracted slicer, runs of the crossed configuration at slow_cold).
     - Open. The rows prbs_crossed and prbs_bits_crossed of ``signoff/pam4rx_crossed.toml`` hold
       the lane at that crossing and at ff, 1.26 V and 100 C, both at 0.2 and 1.0 V, and the
       lane bench prints each slicer's eye height, margin and centre at its latch inputs. At ff,
       1.26 V and 100 C the lane makes no error, with 13.9 to 18.1 mV left on the outer slicers.
   * - The lane's block runs spent 36 to 49 CPU seconds in the preamp's AC rig, against 5 s in the
       model bench.
     - The rig loads the preamp with the extracted slicer, whose coupling capacitors fill the
       matrix, and the default solver factored it at each point of the nine AC sweeps.
     - The rig runs on KLU, 5.7 s in place of 47 s at ss, 1.14 V and -40 C, with every response
       within 2e-9 of the default solver's.
   * - The lane's offset and residual ramps cost 33 to 42 CPU seconds each.
     - Each ran the front end behind the channel for 27 ns, and the channel only delays and
       attenuates a ramp that slow.
     - The ramps drive the pads through the transmitter's 50 ohm, for 23.5 ns, with their span cut
       from 55 to 51 mV so that a decision still steps as before at the preamp inputs (0.984 mV
       against 0.987 mV at typical). A ramp now costs 23 to 30 CPU seconds. A trip point is only known to within half a step, and the
       readings moved by that much where the steps fell elsewhere. At ss, 1.14 V, -40 C and 0.2 V
       the offsets moved by 0.02 mV, and a ramp four times slower put every offset and residual
       within 1.0 mV of both the old and the new readings. Offsets 0.03 mV apart were enough for
       training on the model to choose one code more or less on a few trims and thresholds, which
       moved single sampling margins by up to 3.4 mV either way, with the same symbol errors (lane
       bench before and after at typical, and in the crossed configuration at slow_cold and
       fast_hot with 0.2 and 1.0 V).
   * - With the four crossed lanes added, CI on 8 cores was expected to take about 40 min, against
       its 30 min.
     - The lanes add about 2,300 CPU seconds to the 6,300 that the other benches take when each
       runs alone. In CI a bench took 1.7 to 2.8 times its CPU time alone (the typical lane 1240 s
       against 547 s, the back end 117 to 122 s against 52 s, the flow about 2,160 s against
       760 s), because every configuration ran at -j 8 and each block run starts up to fourteen
       simulations at once, so the cores carried several runnable simulations each. Two to four
       simulations on one core cost each 25 to 30 % more CPU time here, and the rest of the factor,
       not measured here, comes with all eight cores busy.
     - The lane bench's preamp rig runs on KLU and its ramps without the channel, about 60 CPU
       seconds less a lane (33 to 47 s in the rig, 16 to 24 s in the ramps). The receiver's
       configuration runs at -j 4 and the crossed one at -j 2, both at normal priority, and the
       slicer's and the tests at -j 1 and nice 10, so about eight simulations run at a time. The
       faults then get one core each, and the trim fault's nine model runs go one after another
       at the end. A model of the run fitted to the last CI's length, flow start and lane time
       gives 30 to 35 min with these settings, against 40 to 42 min with the old ones.
   * - With the settings above, CI was still expected to take 30 min or more, and part of that
       rested on how signoff schedules, which had not been measured.
     - A scratch copy of the receiver's configuration, each bench replaced by a command that
       sleeps a tenth of its CPU time alone, showed how signoff 1.6c runs it. It starts the runs
       in the order of the rows, lanes first and the flow after the 36 offset and nine model runs,
       and each run holds one of its -j cores however many simulations or threads it starts. The
       faults are planted only once every bench has ended, side by side, each rerun at -j divided
       by the three faults. At -j 4 the flow started 84 s into 128 s of benches and the trim
       fault's nine model runs went one after another (37 of the 42 s of faults). At -j 6 the
       flow started at 57 s of 100 s and the model runs went two at a time, at -j 8 at 36 s of
       79 s. A second cost came from the block runs. Two to four simulations on one core took 19
       to 21 % more CPU time each (the offset deck at typical on the schematic blocks, 42.0 to 42.7
       s against 35.3 s alone), and with eight cores busy and more work waiting a run took 13 to
       28 % more (the lane's residual ramp at typical, slicers extracted, 36.0 to 40.9 s against
       31.9 s).
     - The receiver's configuration runs at -j 6, three quarters of the cores, at normal
       priority, so its three lanes start first with three runs beside them and each fault's
       rerun gets two cores. The crossed configuration runs its four lanes at once at nice 10,
       with the slicer's configuration and the tests, and they take the cores that the receiver's
       chain of offset and model runs, flow and faults leaves. The model and lane benches start
       a simulation only while the kernel counts no more runnable tasks than cores, and two at
       any time (``Starts`` in ``scripts/decks.py``), so they go wide only when cores are idle,
       as at the end of CI. The model bench no longer lowers its own priority. The figures do not
       change: the model bench at typical and 0.6 V wrote the same parameter file and trained to
       the same codes with and without the limit.
   * - Shorter runs of the offset bench moved its figures by more than its 0.2 mV resolution.
     - Nine runs at typical on the schematic blocks (0.2, 0.6 and 1.0 V, samples 1 to 3, the deck
       with signoff's header) took 82,584 solver iterations. A 100 ps largest step changed trims
       by up to three codes and garbled one run.
       Leaving out the pauses at services that read nothing took 13 % fewer iterations and
       changed trims by up to two codes, and leaving them out only once the trims are set kept
       every trim but moved residuals by up to 1.34 mV for 2.7 % fewer iterations. A latch's trip
       point depends on the decisions before it, so any change to the time steps moves it by more
       than the search resolves. A model of the residual search over the same trip points found
       that the probe which serves both latches of a slicer best saves 0.3 probes in 6.7.
     - The offset bench is left as it is.
   * - Sweeping the trim table on fewer latch rigs saved CPU time but moved the table.
     - On the schematic StrongARM at typical (latch inputs at 0.673 V) eight, four and two rigs
       took 65.5, 51.1 and 42.6 CPU s. A code reached after a change of four or more bits read up to 0.45 mV off the same code
       after a warm-up (code -24), and the error halved with each code after it, because three
       to five settling cycles leave the segment node short of its new level. Eight rigs put
       those changes at the rigs' starts. A warm-up of 20 cycles reads code 0 within 0.023 mV of
       one of 60 cycles, and one of 10 within 0.052 mV.
     - The rigs, their warm-up and their settling cycles are left as they are.
   * - CI's length with these settings, before the run that measures it.
     - A fluid model of the run takes each run's CPU time alone, its threads and phases, signoff's
       order and -j, the kernel's shares by nice, and the two costs measured above. It gives
       26 min for these settings (the receiver's chain ending at 25 min, the crossed lanes at 23
       min) against 30 min for the last ones. The same model gives 24 min for the last green CI,
       which took 31.5 min, so it may read up to 7 min short. If the shortfall is the 1.7 to 2.8
       times CPU time noted above rather than idle cores, the model gives 32 to 36 min for these
       settings and 35 to 40 min for the last ones. In each case these settings save 2.5 to 4 min.
     - CI then took 21 min 31 s on 8 cores (clean clone of commit ccdf493, empty HOME, nothing
       else running), with the resized preamp and the crossed lanes in it. The receiver's
       configuration took 892 s for its benches and 210 s for its faults, the crossed one 1262 s,
       the slicer's 884 s for its benches and 665 s for DRC, and the tests 1039 s. The crossed
       configuration's four lanes (552 to 658 CPU seconds each, at nice 10 beside the rest) now
       set CI's length, and the lanes at the locked corners take 520 to 559 CPU seconds, about
       1.0 CPU second a simulated bit. A second run, of commit 1bba672 with the figures of the
       first written into the documents, took 22 min 51 s. An earlier run of commit 4cbad1e,
       whose circuits and benches are the same, took 58 min 18 s on this machine, its tests
       52 min against 17 here, which points to other work sharing its cores.
   * - CI's length with the offset bench's untrimmed search, the retimed trim search and the
       clock rails.
     - The offset bench now bisects each latch's untrimmed trip point before it trims and gives
       each trim trial up to 6.25 ns to settle, so each sample runs longer than before.
     - CI took 26 min 5 s on 8 cores (clean clone of commit d285f79, empty HOME, nothing else
       running). The receiver's configuration took 1241 s for its benches and 240 s for its
       faults, the crossed one 1533 s, the slicer's 1158 s for its benches and 407 s for DRC, and
       the tests 1343 s. The crossed configuration's lanes still set CI's length. A second run,
       of commit 3a5e1fc with the figures of the first written into the documents, took 26 min
       15 s and printed the same figures.
   * - The offset bench passed dies on which the logic's calibration stops with a saturated trim.
     - The bench's own trim search has no stop at the end codes, so the odd mid latch of sample 1
       ended at -32 at every common mode with its residual still inside the 10 mV row. The bench
       printed no offset before trim either, so the whole slicer's spread, which the trims must
       cover, was not measured anywhere.
     - The bench finds each latch's trip point at trim code 0 before it trims and counts the
       trim searches that end at -32, +30 or +31, and the row ``offset_end_codes`` holds that
       count at 0. ``scripts/offset_spread.py`` states the whole slicer's sigma from the bench's
       runs. On the present trim the row fails in 4 of 36 runs, the odd mid latch of sample 1 at
       -32 at each common mode and the even lo latch of sample 6 at +31 at 0.2 V (sim offset
       typical, schematic blocks), and stays open until the trim is wider.
   * - The model and logic benches trained against latch offsets of 3.8 to 5.7 mV sigma at the
       preamp inputs (CI, model), while the trained trims of the offset bench spread by 12.4
       codes, about 10 mV there.
     - The sigma came from the kit's mismatch of the latch's input pair alone, referred through
       the preamp. It left out the preamp's own offset, the larger part.
     - Offsets are drawn with the whole slicer's sigma, stated in ``scripts/slicer_offset.py``
       from the offset bench, and the model's cases were regenerated with it.
   * - With that sigma the trims reach 1.74 to 3.44 sigma after the systematic part (sim model
       at typical, slow and fast, each at 0.2, 0.6 and 1.0 V, schematic blocks), against 4.5 on
       the project's own row, and a training with every latch 4 sigma from the systematic part
       stops at hi_e with trim 31 and failure code 2 (logic bench, case offsets_4sigma).
     - The 6-bit trim spans 43 to 50 mV each way at the latch. At fast and 0.6 V that is 22.9 mV
       at the preamp inputs behind a gain of 1.89, where 4 sigma and the systematic part need
       45.5 mV.
     - Open until the trim is widened. The row stands in ``signoff/pending`` and the case is a
       listed miss of the logic bench.
   * - Once the latch bench clocked the slicer through clk_buf, ``signoff/slicer.toml`` failed
       slicer_resolve although every value was under 500 ps.
     - clk_buf is listed there as a cell with no layout yet, so signoff holds the row met only on
       the schematic.
     - The row stands in ``signoff/pending`` with its figure until clk_buf and its rails are drawn.
   * - On the wider trim the offset bench's trim searches ended two or three codes from the
       logic's code, and the worst residual rose from 2.7 to 5.5 mV.
     - The bench read each bit 1.25 to 3.25 ns after its trial, written for steering gates that
       settled with 0.8 ns. Behind the weaker attenuator they take 3.3 ns to 90 % of a step at slow.
     - The bits are read 7, 6, 5, 5 and 4 rounds apart and the residual search waits 4.2 ns after
       the last change. On samples 1 and 2 at typical and 0.2 V each search then ends where a
       residual search one code up or down shows the sign change.
   * - CI took 33 min 55 s on 8 cores (clean clone of commit 55a7eca, empty HOME) and then 30 min
       34 s (commit 87b8965), over its 30 min, where commit d285f79 took 26 min 5 s. Circuits,
       benches and logic are the same in all three.
     - Not found. Against d285f79 the receiver's benches took 1628 and 1464 s (1241), its faults
       285 and 251 s (240), the crossed configuration 1981 and 1795 s (1533), the slicer's benches
       1517 and 1382 s (1158) and its DRC 868 and 274 s (407), and the tests 1672 and 1544 s
       (1343). No other run of the project shared the machine, and the load from outside it was
       not recorded. The crossed lanes set CI's length in each run.
     - Not mended. The crossed lanes run at nice 10 on the cores that the receiver's chain
       leaves, so a shorter CI needs cheaper lanes or another share of the cores.

Slicer layout
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Metal1 area errors on the SR latch's inner stack nodes.
     - The PCell's bare contact strip (0.3 by 0.16 um) is under the 0.09 um2 minimum.
     - Each strip widened to 0.31 um.
   * - Magic's extraction of the threshold DAC hung instead of failing.
     - Bit 7's gate pads sat 0.04 um from the vdd n-tap. The extraction recorded an infinite
       coupling capacitance, and ext2spice looped on it.
     - The switch row moved up to clear the spacing. DRC is run before LVS while drawing.
   * - LVS of the preamp found outp and outn shorted.
     - A cascode drain riser overlapped the vboost riser by 15 nm, tying outp to vboost and through
       it to outn.
     - The gain-boost gates are joined across the centre on Metal1, with one vboost riser on the
       centre line.
   * - LVS of the preamp put xmp24's drain and gate on tailp.
     - The tailp via stack sat on the tail tap row, and its pad landed on the vref track.
     - tailp lands on a source strip of xmp10.
   * - LVS of the StrongARM dropped xcmc as a shorted capacitor.
     - Its top-plate route on Metal3 crossed the bottom-plate stack's Metal3 pad.
     - The vss plate feed moved to Metal2, clear of the stacks.
   * - pSD spacing errors between PMOS PCells placed side by side.
     - Each PCell draws its own pSD, and at 0.6 um apart the gaps are 0.24 um, under 0.31 um.
     - One pSD box covers each bank, or the PCells sit 0.7 um apart.
   * - Via3 and Via4 width errors at the preamp's vss spine.
     - The spine's centre is off the 5 nm grid, and each cut's two edges were snapped apart.
     - ``sg13.cuts`` snaps a cut's corner and adds its size.
   * - Metal3 notch beside the SR latch's vdd box.
     - The slicer's tongue from the box to the rail stopped 0.05 um short of a via pad that sits
       on the box's edge.
     - The tongue is as wide as the box.
   * - On the first extraction both latches tripped at +12 mV at the slicer input, and the even
       latch did not resolve its 20 mV step at slow at all.
     - Capacitive imbalance in the StrongARM: 3.94 against 3.68 fF on intp and intn, 0.04 fF more
       clock coupling to intn, and 0.67 fF between sb and rb in the SR latch. Each per cent of
       imbalance on the outputs moves the trip point by about 1 mV.
     - The core redrawn as two mirror halves, the SR latch's inputs moved apart and its supply
       tongues kept clear of them. The trip point came to +4 to +8 mV, taken out by the trims.
   * - The lane stopped at its first offset ramp: no latch flipped.
     - The ramp spanned 5.5 mV each way at the preamp inputs, sized for the schematic's latches,
       which trip within 2 mV of zero.
     - The ramp spans 15 mV each way over 30 ns, about 1 mV a decision.
   * - The extracted slicer's latch bench ran 12 times slower than the schematic's.
     - Magic gives every finger its own device (810 transistors against 259), and 2,146 coupling
       capacitors fill the matrix.
     - The lane and latch decks use KLU, which factors that matrix 2.4 times faster. The offset
       bench builds its slicers from the blocks, because the specification judges offset on the
       blocks' mismatch and 36 runs of three extracted slicers would take hours.
   * - With the decoder as its load the latch bench read 471 ps at slow on the schematic, 45 ps
       more than with a 3 fF estimate.
     - The SR latch's NMOS stack pulls q down while the StrongARM's winning output is still near
       0.7 V, through the decoder's 2 fF gate.
     - The SR latch's NMOS go from 0.3 to 0.6 um, 430 ps on the schematic.
   * - The planted trim fault gave an error in CI, not a failure.
     - The model bench listed the slicer among its cells, and with the patch applied to the
       StrongARM's schematic alone, signoff found the slicer's extraction no longer an extraction
       of its schematic.
     - The model bench lists only the blocks it measures. On a patched copy the fault now fails
       training_time at 250 us.
   * - CI took 32 min 48 s on 8 cores, over its 30 min.
     - The lanes on the extracted slicers cost 1320 to 1440 CPU seconds each, against 1150 to
       1260 on the schematic, and they set the length of the receiver's run.
     - Not mended. Listing the lane bench first changed nothing, because signoff starts its runs
       in the order of the specification's rows, not of the configuration's benches.
   * - With the logic's flow added, the receiver's sign-off took 34 min on 8 cores (the release run
       of commit e337397), 29 of them for the benches and 4.5 for the planted faults.
     - The flow's rows come last in the specification, so signoff starts the flow only once the
       offset bench's 36 runs and the model bench's nine are under way, about 18 minutes in. The
       flow then outlasts the lanes, which take 21 minutes, by about 8 minutes, and the faults run
       after everything.
     - The flow's routing was cut from 58 to 36 CPU minutes, the preamp bench runs three times
       faster (one AC sweep a step), and the model bench's runs yield to the lanes. CI stays
       over its 30 minutes.
   * - LVS of the preamp found outp and outn shorted once the cross-coupled pair was placed beside
       xmn4 in the output row.
     - The pair's gate risers crossed the Metal1 bar that joins the vboost gates of xmn4 and xmn5.
     - The pair, its tails, xr5 and xc1 have rows of their own under the load resistors, where only
       the output columns pass, and the output current sources a row below them.
   * - The preamp's own extraction gave outn 0.29 fF more than outp.
     - outn's cross wire, the lower of the two, ran 0.23 um above the bar joining the pair's
       sources.
     - The sources are joined under the active, clear of both cross wires.
   * - Row b ran past the supply spines when xmn1 grew to 41 fingers, and LVS then split xmn1 in
       two.
     - The bias mirrors beside xmn1 no longer fitted. Its halves of 20 and 21 fingers, drawn at
       80.49 and 84.51 um, got fingers of different widths, and the NMOS pair's tail bar reached
       the left half's last strip, which with 20 fingers is a source.
     - xmn23, xmn24, xmn25 and xmn28 moved to the ends of the output row beside xmn22, which shares
       their gate. Both halves are drawn at 4.025 um a finger, and the tail bar reaches the last
       drain strip.
   * - LVS merged tailp with boostp and pboostcomp, inn with pfoldcomp, vref with vcasc and ibias
       with vcmref as rows were resized.
     - Risers cross several rows at places set by their own row's devices. A tailp riser met
       xmp15's drain riser, xmp11's gate riser met the inn column, xmn28's riser met xmp22's and
       xmp19's met the vcmref column. DRC cannot see two nets merged on one layer.
     - tailp comes down on xmp10's innermost source strip, over xmp12 and xmp13, xmp11's riser is
       on its middle finger on the centre line, xmn28's in the gap beside xmn23 and xmp19's on its
       innermost finger. LVS is run after every resize.
   * - Via spacing errors where two risers of one net landed 0.2 to 0.4 um apart on a track
       (xmp1's gate beside the ibias port, xmn16's drain beside xmp14's gate), and Metal2 spacing
       errors at the loadc and nbias tracks.
     - Tracks were placed over a single device's top, and the loadc track followed xmn6's gate
       height, which came within 0.3 um of the diodes' via stack.
     - Each riser lands on the other's. A row's tracks start over its highest device, the loadc
       track sits 0.55 um over the diodes' stack, and xmn4's drain bar takes the free side of it.
   * - LVS of the preamp found foldn open and xmp20's gate off ibias when row e's devices shrank,
       and later ptailp and ptailn wired differently.
     - xmp3's drain bar stopped at xmp13's outer edge, short of its first drain strip, and the
       ibias column from xmp23 landed beyond xmp20's gate row. xc1's plates were swapped: the
       schematic names the top plate first.
     - The bars reach the first drain strip, a strap joins xmp20's gate to the column, and ptailp
       is on xc1's top plate.
   * - On the extracted slicer's latch bench at slow and vcm = 1.0 the even latch did not resolve
       the falling 20 mV step. The receiver's latch bench, on the merged extraction, gave 487 ps.
     - The even latch samples 250 ps after the input changes, and the sum lines carry 23.4 fF
       each, 27.7 fF counting their coupling to each other twice, where the preamp was sized for
       12 fF. Each StrongARM's input wiring holds 4.8 fF of it, 1.2 fF of that between inp and
       inn, and the preamp's own 8.4 fF. In the extracted deck, 88 % of the sum-line capacitance
       gave 496 ps, and removing only the coupling between the lines gave 463 ps.
     - Not mended in the layout. Output wires were taken off the load resistors and the output
       tracks given a free track beside them (9.7 to 8.4 fF in the preamp). Sum lines on Metal5
       reaching into the latches saved only 0.6 fF. The preamp's later 2.0 kohm load and wider
       folding branch settle the lines in time. The slicer redrawn for them carries 24.5 fF on each
       line, 4.2 fF of it between the two, and its latch bench in ``signoff run
       signoff/slicer.toml`` (Magic's extraction) gave 450 ps at slow and vcm = 1.0.
   * - DRC found a Metal2 space of 0.17 um (M2.b) at xmn26 when it narrowed from 0.62 to 0.36 um.
     - With the source's via in the middle of the shorter strip, its Metal2 pad came too close to
       the vboost stack on the gate contact just above.
     - The via sits 0.1 um above the foot of the strip.
   * - The lanes at ss, 1.14 V and -40 C made 19 symbol errors at 0.2 V and 10 at 1.0 V with the
       slicers extracted, and 1 at each on the schematic slicers with the same wiring lumped on
       the sum lines. Every error is an outer level next to the opposite one read as the inner
       level.
     - Not found. Every latch eye keeps 20 mV or more at the clock edge and is centred within
       25 ps of it. A rerun of the schematic lane at 0.2 V with the SR latch outputs saved showed
       the odd hi latch still unresolved when its clock fell 500 ps after the edge, its input
       76 mV at the edge but through zero 150 ps later, so the decision is taken over a window
       after the edge that reaches the next symbol.
     - Open (``signoff/pending``, prbs_crossed).
   * - A KLayout check of rule M3.e found the SR latch's vdd and vss boxes 0.21 um apart in both
       latches, where the kit's deck, which ``signoff run signoff/slicer.toml`` runs, reported
       nothing.
     - Both boxes are 1.5 um wide and face each other over 1.5 um, so M3.e's 0.24 um applies, not
       M3.b's 0.21 um. The deck checks M3.e as a separation between Metal3 and its own wide part,
       which does not report this pair.
     - The vdd box ends 0.24 um short of the vss box. A plain space check with each layer's
       figures (M1.e on Metal1, Mn.e on Metal2 to Metal5) finds no pair left in the slicer.
