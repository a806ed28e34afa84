amplitudeslicer datasheet
=========================

amplitudeslicer receives a 2 GBd PAM4 signal (4 Gb/s) on two pads and delivers sixteen decisions
at 250 Mb/s, in IHP SG13G2 1.2 V CMOS with sg13_lv devices only. The host port is DC-coupled, so
the input common mode can sit anywhere from 0.2 to 1.0 V. A 100 ohm termination with a bypassed
centre tap and a passive CTLE pass the common mode through untouched, and three rail-to-rail
slicers decide each symbol at half rate against thresholds set by their own DACs.

Every figure on this page comes from ngspice, on the schematic or with the drawn slicer extracted
as each says, or from the model where it is marked, and each names the run that made it.

Pins
----

=================================== ========= ==================================================
Pin                                 Direction Description
=================================== ========= ==================================================
padp, padn                          in        receiver pads
ckp, ckn                            in        1 GHz differential clock, full swing, 0 and 180 degrees
rst                                 in        asynchronous divider reset, active high
iref                                in        20 uA bias reference, sunk by the receiver
trim_hi_e0..5 ... trim_lo_o0..5     in        six latch trim codes, 6-bit two's complement, bit 5 the sign
thr_hi0..7, thr_mid0..7, thr_lo0..7 in        threshold codes, 8-bit two's complement, bit 7 the sign
obs0, obs1                          in        decoder select: 00 Gray, 01 t_hi alone, 10 t_lo alone, 11 lsb held at 0
data0..15                           out       eight symbols at 250 Mb/s; data[2j] is the msb of symbol j
ck250, ck125                        out       divided clocks; ck125 is the logic's clock
vdd, vss                            supply    1.2 V +-5 %
=================================== ========= ==================================================

Every trim and threshold port is two's complement, and the cells decode it as it stands. A
positive code raises the trip point of the latch or slicer. For example a threshold code of -50
is driven as 1100 1110 (thr7 down to thr0) and puts the slicer's threshold about 90 mV below zero
at typical.

Symbols are Gray coded (00 is -3, 01 is -1, 11 is +1, 10 is +3). Symbol 0 of each 4 ns window is the
one taken by the even latches on the first ck0 edge after reset, and it appears on data1:data0 at the
first falling edge of ck125.

Blocks
------

=============== ============================================================================
Block           Design
=============== ============================================================================
rx_pad          The kit's ESD diodes (diodevdd_2kv, diodevss_2kv, 52 fF at 0.6 V) and 148 fF
                for the pad itself, 200 fF per leg.
rx_term         Two 50 ohm rppd resistors, centre tap to ground through 2.4 pF of MIM.
ctle            526 ohm in parallel with 1.45 pF in each leg and 694 ohm across the outputs:
                -8 dB at DC, zero at 209 MHz.
preamp          Rail-to-rail front end after the asynchronous comparator of Lim and Kwon
                (below), with a current switch, a common-mode loop and about 1.1 mW at
                typical.
thr_dac         Sign and seven bits of current steered into the preamp's outputs, unit cell
                0.63 uA, input-referred step 1.7 to 2.4 mV.
sa_latch        StrongARM latch with an NMOS input pair and a 6-bit trim (R-2R ladders drive a
                steering pair into the integrating nodes through an attenuator), about 4 to
                5 mV a code near code 0 and at least +-100 mV at its input.
sr_latch        NAND SR latch, holding each decision for one clock period.
clk_buf         Inverter chains with cross-coupled inverters between the 0 and 180 degree rails.
                The netlist carries the rails' wire-load estimate, and ck0 and ck180 are the
                far slicer's pins (see Clock rails).
therm2gray      msb = t_mid and lsb = t_lo xor t_hi, with the obs select.
dff, demux14    Static master-slave flip-flops; 1:2 at 500 MHz, then 1:2 at 250 MHz per stream.
                The first stage samples 710 to 950 ps after the latch edge of its stream.
divider         Divides by 2, 4 and 8 with an asynchronous reset; the half-rate toggle is built
                once for each clock phase. Each ck500 pin follows it through three inverters,
                two of them small delay stages that the quarter-rate toggle does not wait for.
                Every net carries a wire-load estimate.
bias            Mirrors the 20 uA reference into each preamp (20 uA drawn) and each DAC (10 uA
                pushed).
=============== ============================================================================

StrongARM trim
~~~~~~~~~~~~~~

Each latch carries its own offset trim. Two R-2R ladders turn the code into two voltages, one the
complement of the other, and an attenuator of 2R bars to a centre held near 1.0 V by two diodes
scales their difference down onto the gates of a steering pair. The pair takes its current from a
segment of the latch's tail and adds it to the integrating nodes, so the trim acts inside the
latch rather than on its inputs. Code 0 is no trim.

The trim has to cover the whole slicer's offset, not the latch's alone. On the offset bench the
preamp's mismatch dominates, and the drawn slicer adds a systematic 4 to 5.5 mV, so the first trim
(+-44 to +-50 mV at the latch input) ended some mismatch samples at an end code, where the
calibration stops with a saturated trim. We widened it about 2.5 times. The attenuator has 10 bars
a side instead of 25, which passes 1/6 of the ladders' swing instead of 1/13.5, and the segment is
10 um wide instead of 4 um. The segment sets how far the trim reaches, because towards the end
codes the steering pair takes nearly all of its current. With 4 um the trim stopped at +-81 mV at
fast, and with 6 um at +-106 mV. A wider segment alone also raises the step at code 0, so the
steering pair was narrowed from 2 to 1.3 um, which keeps that step within 5 % of the 6 um
segment's. The transfer still compresses towards the end codes, but it stays monotonic, and the
model takes the measured table code by code.

Note that the segment's current comes out of the latch's tail, so the input pair gets less of it
and the latch's own offset grows with the segment. With the 10 um segment the whole slicer's sigma
at the preamp inputs is 18.9, 13.8 and 16.0 mV at 0.2, 0.6 and 1.0 V, against 16.8, 12.0 and
13.9 mV with 4 um (sim offset typical, 12 samples at each common mode). The trims then reach 4.12
sigma after the systematic part at fast and 0.6 V, short of the 4.5 that the row
trim_reach_sigma asks for, and at least 4.68 at slow and typical (``doc/attempts/trim_reach_sigma``).
No trim search of the offset bench ends at an end code, at typical or at fast.

======== ============== ================= ============== ==========================
Corner   Step at code 0 Range (mV)        Smallest step  Before: step and range
         (mV)                             (mV)           (mV)
======== ============== ================= ============== ==========================
slow     4.9            -136.9 to 136.0   2.2            1.58, -50.0 to 49.4
typical  4.6            -124.1 to 124.2   1.25           1.49, -47.2 to 46.7
fast     4.4            -118.2 to 117.2   2.0            1.38, -43.9 to 43.2
======== ============== ================= ============== ==========================

The trim at the latch input on the schematic latch, outside CI. The typical row is the model
bench's own sweep of all 64 codes, the worst of 0.2, 0.6 and 1.0 V (``make model-cases``). The
slow and fast rows come from the same latch rig run on codes -32 to -30, -3 to 2 and 29 to 31
at 0.2 V (slow) and 1.0 V (fast), so their smallest step is that of the end codes. The earlier
trim's figures are CI's, from the lane bench's block runs.

The steering gates keep their 96 fF. Behind 2.2 times the source resistance (8.3 against
3.7 kohm) they settle with about 1.5 ns instead of 0.8 ns (runs outside the benches). 47 fF would
have kept 0.8 ns, but the splitter's kick then moved the trip points between the offset bench's
trim search and its residual search, and the worst residual of 12 samples at typical and 0.2 V
rose from 4.6 to 6.9 mV. The 10 um segment and the narrower steering pair leave the latch's
resolve time where it was. On the latch rig at slow and 0.2 V it is 324 and 380 ps for +-20 mV
against 324 and 381 ps with the 6 um segment, and ``signoff run signoff/slicer.toml`` gives 451
to 453 ps for slicer_resolve at slow on the schematic.

Changes from the published comparator
-------------------------------------

The preamp follows the asynchronous comparator of Lim and Kwon, "Design of an asynchronous
comparator for a 1.2 Gbps signal receiver", section II: an NMOS folded-cascode pair (mn1 to mn3,
mp2, mp3, mp6, mp7) and a PMOS source-coupled pair (mp1, mp4, mp5, mn6, mn7) are summed through the
gain-boosting pair mn4 and mn5 with r1 and r2, and loaded by the positive-feedback latch load, the
cross-coupled pair mn9 and mn10 beside the diodes mn8 and mn11. The device names in
``ip/preamp.sp`` are the paper's, and higher numbers are additions. Three things change at 1.2 V.

Folded-cascode headroom. At 3.0 V each device of the folded branch had room to spare, but at 1.2 V
it gets about 0.15 V, so the two pairs conduct together only in a narrow band of common mode. We
added a current switch (xmp10 and xmn14) that hands the tail current from the PMOS pair to the
NMOS pair as the common mode rises, inside the band where both still work, and puts the traded
current back into the folding and boost nodes so the output common mode does not move. A small
common-mode loop holds the outputs near 0.65 V for the StrongARM's NMOS inputs. At 1.14 V the
folding sources (mp2, mp3) sit in triode about 0.2 V under vdd, so they take part of any signal
current that moves the folding nodes. The folding cascodes (mp6, mp7) are therefore wide, 16 um,
which keeps the folding nodes still, and the folding sources carry 105 to 153 uA, so the cascode
on the side that an outer threshold code starves still conducts. The output current sources
xmp25 and xmp26 (72 to 98 uA) carry most of the DAC's standing current, and the common-mode sinks
take 83 to 210 uA. Around an outer threshold (DAC code 66, about 120 mV) the output keeps 0.90 of
its small-signal swing 40 mV either side at ss, 1.14 V and -40 C with 0.2 V of common mode, and
0.79 with 1.0 V, where the receiver before these changes kept 0.80 and 0.61 (DC runs of the
preamp and DAC outside the benches).

Clocked sampling behind the preamp. The published comparator decides asynchronously, and its
positive-feedback load gives the gain and speed of that decision. Here two half-rate StrongARM
latches decide, so the preamp only has to give linear gain, and the CTLE alone sets the
equalisation. Each output is loaded by a 2.0 kohm resistor (r1, r2) to a centre tap, where the
diodes mn8 and mn11 and the mirror mn6, mn7 sit. The differential signal cancels there, so they
carry the common mode only. The cross-coupled pair keeps its place on the outputs, but each half
has its own tail (xmn29, xmn31) and the two sources are joined by 31 kohm and 19 fF (xr5, xc1).
At low frequency the resistor degenerates the pair, so its loop gain is 0.08 to 0.12 (preamp
bench, the pair's return ratio at 10 MHz, every corner and crossing) and an up and down DC sweep
shows no hysteresis. Above about 0.3 GHz the capacitor joins the sources, and the loop gain
rises to 0.25 to 0.29 (the same bench with xr5 shorted, outside CI).

The load sets where the output pole falls, and we put it where the eye at the latches is widest
rather than where the gain at 1 GHz is highest. With the drawn sum lines (24.6 fF on each) and the
15 fF input budget the preamp's gain-bandwidth is about 1.3 GHz at slow, so a larger load raises
the gain at 1 GHz only by lowering the pole. At 4.35 kohm the gain at 1 GHz was 1.2 dB at slow and
the pole 0.6 GHz, and the model's sampling margins at typical fell to 13 to 21 mV with training
failing. Scaling the fitted pole and gain at constant gain-bandwidth in the model puts the widest
margins at a pole of 1.05 to 1.2 GHz at slow, which the 2.0 kohm load gives. The gain at 1 GHz is
then below 1 at slow (``doc/attempts/preamp_gain_1ghz``), and the sampling margins at the latch
inputs are listed under Results.

No single-ended output stage. The paper's current-mirror output stage (mp8, mp9, mn12, mn13)
converts to one CMOS output. The latches take the preamp's differential outputs directly, so the
stage is dropped, and with it its delay and power. Each output drives the two latches' input
gates and 24.6 fF of sum line, and the latches see eyes of 74 to 115 mV at the clock edge around a
common mode near 0.65 V (CI, lane, extracted, every corner).

Energy. The first two changes cost current. The preamps take 0.796 pJ/bit at typical, against
0.617 before the cross-coupled pair came back (CI, lane, extracted), and the receiver's total rose
from 1.199 to 1.369 pJ/bit. Most of the increase is in the folding sources and the common-mode
sinks, which carry half as much again, and in the output current sources.

Layout
------

One slicer is drawn, as ``ip/slicer.sp`` defines it: the preamp, the threshold DAC, both
StrongARM latches with their trims and both SR latches. ``layout/slicer.py`` places the four
blocks and wires them, and each block has its own script beside it (``layout/preamp.py`` and so
on), all placing the kit's PCells from ``SG13_dev`` and drawing every wire by hand. ``make
slicer-gds`` writes ``build/gds/slicer.gds``, which is never committed.

The preamp sits in the middle with the DAC below it. The even latch and its SR latch are placed
to the right and the odd pair is the same cells mirrored to the left, so both latches see the
same wiring from the preamp's outputs. The two sum lines run on Metal4 under the preamp from one
latch's inputs to the other's, and the preamp and DAC outputs drop onto them at the centre. Each
clock arrives on Metal4 from its own side, over the SR latch. The blocks keep to Metal1 to
Metal3, and the slicer's supply rails and straps use Metal4 and Metal5, except where the trim's
MIM capacitors need Metal5 and TopMetal1 inside the latch.

=============== =============== ========== ============ ===========================================
Block           Size (um)       Area (um2) Wiring (fF)  Matching
=============== =============== ========== ============ ===========================================
preamp          55.2 x 68.4     3,778      385          PMOS pair common-centroid, NMOS pair
                                                        interdigitated, both with dummies; loads
                                                        and mirrors in mirrored pairs
thr_dac         48.5 x 59.0     2,864      468          279 units in 18 rows, common-centroid by
                                                        rows, dummy rows and fingers all round
sa_latch        37.7 x 147.1    5,540      407          the two halves mirror images, input and
                                                        steering pairs side by side, ladders
                                                        mirrored, attenuator's folded bars
                                                        interleaved
sr_latch        5.3 x 3.4       18         4.8          the two halves mirror images
slicer          152.7 x 147.1   22,465     1,714        (the whole, with its own wiring)
=============== =============== ========== ============ ===========================================

Areas and wiring are the figures of ``signoff run signoff/slicer.toml`` (``slicer.area_um2`` and
``slicer.wiring_fF``), and for each block those of the same checks on the block alone, run while
it was drawn and not in CI. Wiring counts every extracted capacitor, supplies included. The
trim's two ladders and its attenuator take most of each latch's height. Each of the attenuator's
2R bars is drawn as two R bars joined at their far ends, so its rows above and below the ladders
are half as tall. With the attenuator's 25 straight bars a side the latch was 182.4 um tall and
the slicer 152.7 x 182.4 um (27,848 um2). With 10 folded bars a side they are 147.1 um tall, and
the slicer is 152.7 x 147.1 um (22,465 um2, 1,714 fF of wiring, CI of ``signoff/slicer.toml``).

.. image:: plots/slicer_layout.png

The drawn slicer (``make layout-plot``). The preamp is at the top centre and the DAC's unit array
below it. The tall blocks at either side are the latches, with their cores at the outer ends of
the central band next to the SR latches, and the MIM capacitors below.

The first extraction showed how little it takes to offset a StrongARM. Both latches tripped at
+12 mV at the slicer input, where the schematic trips within 1 mV, and the even latch no longer
resolved a 20 mV step in the latch bench. Nothing was wrong in the wiring: the integrating nodes
intp and intn differed by 0.26 fF (7 %), and the clock coupled 0.04 fF more to one of them.
Scaling these capacitors by hand in the extracted netlist showed that each per cent of imbalance
on the latch's outputs is worth about 1 mV at its input. The core was redrawn as two mirror
halves, the SR latch's inputs were moved apart (their coupling fell from 0.67 to 0.08 fF) and the
slicer's supply tongues were kept clear of them. The residual systematic offset is listed under
the known limits, and the trims take it out like any other offset.

Clock rails
-----------

clk_buf drives ck0 and ck180 along a channel above the row of three slicers. The divider sits
between the buffer and the first slicer and taps both rails there. The rails are not drawn yet, so
``ip/clk_buf.sp`` carries an estimate of their wiring, and every bench that holds clk_buf sees its
slicers at the far end.

We take each rail as Metal4, 1 um wide, with a vss shield 2 um away on either side. Magic's
extraction rules for the kit at high resistance and capacitance give the figures below. The
fringe is not reduced for the shields, so the capacitance errs high.

============================================== ===================
Quantity                                       Value
============================================== ===================
Metal4 area capacitance to substrate           9.7 aF/um2
Metal4 fringe capacitance, each edge           32.0 aF/um
Metal4 sidewall to a shield 2 um away          27.3 aF/um
Metal4 sheet resistance                        0.103 ohm/sq
Rail, per um of length                         0.128 fF, 0.103 ohm
Stub to a slicer's pin, Metal3, 0.5 x 92 um    10.8 fF, 19 ohm
============================================== ===================

The rail runs 20 um past the divider and then 153 um, one slicer's width, to each slicer in turn
(lo, mid, hi), 479 um in all. A slicer's clock pins sit on its sides 92 um below its top edge, so
each is reached by a stub down a narrow gap between neighbouring slicers. A rail then carries 94 fF
of wire, where the earlier estimate was 40 fF for 200 um. The far end lags the driver by about
5 ps, so the netlist holds the rail as RC sections with a node at each tap.

The pins load the rail as well. A charge-over-swing run on the extracted slicer
(``build/extracted/slicer_merged.spice``, outside the benches) gives 17.8 fF on each clock pin at
slow, 18.5 fF at typical and 19.4 fF at fast. The divider's gates take 2.8 to 3.0 fF, besides its
own 3 fF of wire. Each rail therefore drives about 150 fF, and the drivers were doubled for it.
The slowest 20 to 80 % edge at the far slicer is then 62 ps at slow (sim latch slow, slicer
extracted), under the 80 ps that the drawn buffer must meet. The input stage grew 1.75 times, which
keeps the delay through the buffer within 4 ps of what it was at every corner, because the lane's
sampling phase was centred with that delay. The duty error stays under 0.2 % and the skew between
ck0 falling and ck180 rising under 1.2 ps at every corner (runs of clk_buf with capacitors for its
pins, outside the benches). The buffer then takes 0.203 pJ/bit at typical against 0.120 before,
about half of the increase to charge the longer rail, and the receiver 1.462 pJ/bit (sim lane
typical, slicers extracted).

The latch bench clocks the slicer through clk_buf from an ideal 1 GHz source with 40 ps edges
through 50 ohm. The slicer under test sits at the far end of both rails, and the other two
slicers' pins (19.4 fF each) and the divider (6 fF) hang on the rail's inner nodes at their
places. The source leads by the buffer's delay at slow, so the slicer's clock pin sees the input
change 250 ps before an even sample, as before. The bench prints the far-end edge (``edge_ps``)
and the delay through the buffer (``buffer_delay``) beside the resolve time, which is still
measured from the latch's own clock pin. Against the ideal clock the real edge costs the latches
about 10 ps at slow, 446 and 449 ps against 436 and 438 ps at 0.2 and 1.0 V (sim latch slow). In
the lane and in the model's clock run every slicer or latch hangs on ck0 and ck180 themselves, at
the far end, which is the pessimistic place.

Every net of the divider carries a wire-load estimate too, Metal2 at about 0.2 fF/um over the
length the net runs inside the block. A hop to the next stage gets 1 fF, the nets between master
and slave 2 to 3 fF, rst and rstb 8 fF across the three toggles, and ck500e_pre and ck500eb_pre
5 fF, since they also clock the quarter-rate toggle. The four ck500 pins keep 25 fF each for two
demultiplexers and their route. With these loads the first inverters and the delay stages are
0.13 um long, which puts the first demultiplexer stage's sample where it was: its setup and hold
against the latch decisions are 161.5 and 387.7 ps at slow, 128.0 and 470.2 ps at typical and
101.4 and 522.5 ps at fast (sim backend, schematic).

Logic
-----

The control logic (``rtl/``, top ``pam4rx_ctrl``) runs on ck125. The falling edge of ck125 takes the
earlier window of eight symbols into the low half of the word and the rising edge completes it, so
word[n] = b[n] with symbol 0 earliest. Reset is asserted asynchronously and released through a
two-flop synchroniser, and training starts by itself after the release. The codes are found at
the temperature and supply of that training, and nothing tracks them afterwards. Training is
restarted (CONTROL bit 0) once either has moved, because codes trained at 27 C and 1.2 V fail at
-40 C and 1.26 V.

=================== ========= ==================================================================
Port                Direction Description
=================== ========= ==================================================================
clk, rst_n          in        ck125 from the receiver, reset (active low)
data[15:0]          in        eight symbols from the demultiplexer, taken on both edges of clk
word[31:0]          out       received word, word[2k] the msb of symbol k
word_valid          out       a new word on this rising edge
trim_hi_e ... _lo_o out       six trim codes, 6-bit two's complement
thr_hi, _mid, _lo   out       threshold codes, 8-bit two's complement
obs[1:0]            out       decoder select
tx_enable           out       asks the far end to leave idle and send Gray PRBS7
reg_addr[5:0]       in        register word address
reg_wdata, reg_we   in        register write data and strobe
reg_rdata[31:0]     out       register read data, one cycle after the address
train_done          out       training finished
train_fail          out       training stopped with a failure code
=================== ========= ==================================================================

Training
~~~~~~~~

Every measurement goes through one window counter. It waits eight words for a new code to reach the
word and then counts ones, or checker errors, on the bits of the latch or slicer under test. Even
latches are watched on symbols 0, 2, 4 and so on, odd latches on the odd symbols, and each latch sees
all 127 PRBS7 phases within 16 words.

===== ============ =================================================== ============= ========================
Step  Name         Work                                                Time-out      Failure codes
===== ============ =================================================== ============= ========================
1     settle       128 valid words                                     2.0 us        1 no words
2     calibrate    Transmitter idle, thresholds at 0. Each latch in    24 us         2 trim saturated,
                   turn, watched alone (mid on msb, hi and lo on lsb                 3 not converged,
                   with obs 01 and 10): a 6-bit successive                           4 time-out
                   approximation for the highest trim that reads ones
                   at least half of 256 samples, then that trim or the
                   next, whichever reads nearer half
3     acquire      tx_enable. Each slicer on its own ones density      32 us         5 no plateau,
                   (25.2, 50.4 and 75.6 % within 2 %): the plateau's                 6 time-out
                   two ends by successive approximation, at least 4
                   codes wide, its middle kept and checked over 127
                   words
4     lock         The checker seeds its reference from the received   8.2 us        7 no lock
                   word and needs 16 error-free words in a row
5     centre       For each slicer, errors on msb (mid) or lsb (hi,    32 us         8 window under
                   lo): the upper rail is tried, then a bisection                    MIN_WINDOW,
                   finds the last error-free code; the same downward.                9 time-out
                   A rail without errors is the edge and sets a
                   status bit. Centre = floor((upper + lower) / 2)
===== ============ =================================================== ============= ========================

A failure asserts train_fail at once, the failure code and the latch or slicer index go to STATUS, and
TRAIN_TIME then reads 31250 cycles (250 us), the overall time-out. The step time-outs are about 1.5
times each step's longest run. In a normal training at 0.6 V the first window of acquisition ends
at 18.6 us, the first of centring at 38.2 us, and training is done at 55.0 us (logic bench, case
normal_vcm0p6, model).

.. image:: plots/training_trace.png

Codes and window counts against time in one training (logic bench, case normal_vcm0p6, on the model
at typical).

Registers
~~~~~~~~~

======== ======================== ========== ========================================================
Address  Name                     Access     Contents
======== ======================== ========== ========================================================
0        STATUS                   read       0 train_done, 1 train_fail, 2 busy, 3 checker locked,
                                             6:4 step (1 to 5 as above, 6 done, 7 failed),
                                             11:8 failure code, 18:16 failure index,
                                             21:19 lower rail reached (hi, mid, lo),
                                             24:22 upper rail reached (hi, mid, lo)
1        TRAIN_TIME               read       ck125 cycles from reset release (or restart) to done,
                                             31250 after a failure
2        CONTROL                  write      0 restarts training, 1 clears the error totals
3        MIN_WINDOW               read/write 7:0 smallest centred window in DAC codes, reset value 8
4 to 9   TRIM_HI_E to TRIM_LO_O   read       trim codes, sign-extended
10 to 12 THR_HI, THR_MID, THR_LO  read       threshold codes, sign-extended
13       ERRORS_MSB               read       msb errors since done or the last clear, saturating
14       ERRORS_LSB               read       lsb errors, likewise
15       WORDS_CHECKED            read       words compared, likewise
16 to 18 WINDOW_HI to WINDOW_LO   read       7:0 lower edge, 15:8 upper edge (signed codes),
                                             24:16 window in codes
19 to 21 DENSITY_HI to DENSITY_LO read       11:0 ones at the acquired code over 2032 samples
======== ======================== ========== ========================================================

Place and route
~~~~~~~~~~~~~~~

The logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2)
with the design's own configuration in ``flow/``. ``make flow`` runs it into ``build/flow``, and
the bench ``flow`` of ``signoff/pam4rx.toml`` runs the same script in CI. The flow repairs the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together. The script then times the
routed design on its OpenRCX parasitics one corner at a time, with a 5 % derate (late paths x 1.05,
early paths x 0.95) and 0.1 ns of clock uncertainty. Two things differ from the platform's
defaults: the routing tracks sit on the cells' 0.48 um by 0.42 um grid, and the fill has no
decap cells.

The constraints (``flow/constraint.sdc``) follow the receiver. clk is ck125 at 8 ns. The
demultiplexer changes data[15:0] midway between the edges of ck125, and the logic takes it on both
edges, so data carries an input delay of 1.5 to 2.5 ns against each edge. The register port and
every output get a quarter of the period. rst_n is a false path into the synchroniser, and the
synchroniser's release is timed as recovery and removal at every flip-flop. The worst setup path
at slow runs from the checker's reference state through the word compare into the error counter
(7.8 ns). The worst hold path at fast is a counter's own feedback, and at fast the worst setup
path is data into the word register.

========================================== ============== ============== ==========================
Figure                                     slow           fast           Run
========================================== ============== ============== ==========================
Router violations                          0                             CI, flow
Antenna violations after routing           0                             CI, flow
Worst setup slack, 5 % derate (ns)         0.727          1.626          CI, flow
Worst hold slack, 5 % derate (ns)          0.370          0.096          CI, flow
Cells after synthesis, flip-flops          5,439, 571                    CI, flow
Cell area, utilisation                     81,670 um2, 44 %              CI, flow
Die                                        467 x 467 um                  CI, flow
========================================== ============== ============== ==========================

The flow takes about 36 CPU minutes, 27 of them in routing. Every pin of the cells is on Metal1
and lands on Metal2 first, so the global router is given 40 % of Metal2's tracks against 70 % on
the other layers (``flow/fastroute.tcl``), and more of its vertical runs go to Metal4. The detailed
router's first pass then leaves about 1,300 Metal2 spacing faults and shorts at the pins, and the
later passes clear them. With 70 % of Metal2 the first pass left about 2,000 and the flow took
58 CPU minutes. A core at 30 % utilisation instead of 40 % left as many faults, and a site of
padding on each side of every cell only took them to 1,800, so the denser floorplan was kept.
OpenSTA's power report at slow, with its default switching activity, puts the logic at about
7.4 mW, 2.8 mW of it in the clock tree. That is an estimate, and the energy row covers the analog
front end alone.

Model
-----

The model (``model/``) is real-number SystemVerilog, one module a block, and its parameters come from
short transistor runs of the blocks at the same corner (``scripts/blocks.py``), inside the bench that
uses them. It runs in Verilator.

The channel, pads, termination and CTLE are linear, so the differential voltage at the preamp inputs
is the measured pulse response p(t) scaled by every symbol sent, v(t) = sum over k of a_k p(t - k UI).
p comes from one UI of level +1 through the whole front end, loaded by the three preamps, sampled
every 10 ps. Each preamp passes v through one pole and an excess delay at its DC gain G, taken from a
table over common mode at the bench's vcm, and a latch decides 1 when

    s(t_edge) + n > offset + (thr(code) - thr(0)) + (trim(code) - trim(0)) / G

with every term referred to the preamp inputs. The threshold DAC and the trim enter code by code
from their measured tables, with no fit and no assumption of monotonicity. The trim table comes from
one latch swept on eight rigs of eight codes side by side. The first code of each rig comes while
the latch's slow input node still settles, and at typical it read up to 0.47 mV from the same code
in a sweep that reached it from the codes below (runs outside the benches). The offset is the
latch's trip point at codes 0. n is Gaussian with the noise budget's rms, drawn per decision from
the latch's own seeded generator, and each clock edge moves by the budget's rms jitter through the local slope.
An input too small to resolve within the half period decides at random. The decoder, demultiplexer
and divider place the decisions on data[15:0] with the latency of the transistor back end.

Training runs on a symbol-rate path (about forty taps at the sampling instant). The eye and the
sampling margins run on a 10 ps path over one PRBS7 period. margin_1e12 is an estimate: the smallest
signed vertical margin at the decision over the pattern and the six latches, less 7.03 sigma, with
sigma^2 = noise^2 + (slope x jitter)^2.

The noise budget (``scripts/noise_budget.py``) takes the noise from ``.noise`` of the front end and
preamp referred to the preamp inputs, and the jitter from ``.noise`` of the clock buffer over its
edge slope (an upper estimate). The offset sigma is not simulated on the model bench. It is the
whole slicer's (preamp and latch) at the preamp inputs, stated once in ``scripts/slicer_offset.py``
as 10.0 mV from the spread of the trained trims on the offset bench (CI, offset, 12.4 codes at
about 0.81 mV a code, schematic blocks with the kit's mismatch models), and the same value serves
every corner. We used to refer the kit's mismatch of the latch's input pair through the preamp,
which gave about 4 mV at typical and left out the preamp's own offset, the larger part. The same
file holds the drawn slicer's systematic offset, 5.5 mV, the largest latch offset before trim in
the extracted lanes (CI, lane, commit ccdf493).

The model bench also prints trim_reach_sigma, the reach of the trims at the preamp inputs after the
systematic offset, in units of that sigma. It takes the shorter end of each latch's trim table
against code 0, divides by the preamp's DC gain at the bench's common mode, subtracts the
systematic offset and divides by sigma, and keeps the worst of the six latches. For example, the
typical trim range and gain of the parameter table below (CI, lane), 47.2 mV below and 46.7 mV
above code 0 behind a gain of 1.70, reach 27.5 mV, which leaves (27.5 - 5.5) / 10 = 2.2 sigma.
A row of our own asks for at least 4.5 sigma at every corner and common mode.

Results
-------

``sim X C`` stands for ``signoff sim signoff/pam4rx.toml X --corner C``, and CI for the same
bench in ``signoff run signoff/pam4rx.toml`` on the clean clone of the last commit. Every bench
that holds the slicer simulates its extraction (``build/extracted/slicer_merged.spice``, Magic's
netlist with the fingers joined), with the other blocks as schematic: the lane's three slicers,
the latch bench and the slicer's own bench. The CTLE, preamp, back-end and offset benches hold
blocks but no slicer, so their figures are the schematic's. The lane's common mode is 0.6 V at
typical, 0.2 V at slow and 1.0 V at fast. Its bench clock is fixed at one phase, centred at
typical by the model's margin scan, and the lane runs on the port bits that the logic wrote after
training on the model at that corner, against the latch offsets measured on the lane's own front
end.

================================================ ============== ============== ============== ============================
Figure (source)                                  slow           typical        fast           Run
================================================ ============== ============== ============== ============================
PRBS7 symbol errors, 127 symbols (extracted)     0              0              0              CI, lane
Smallest eye at the preamp inputs (mV, extr.)    65.2           66.8           69.3           CI, lane
Smallest eye width (UI, extracted)               0.564          0.606          0.644          CI, lane
Model eye at the preamp inputs (mV), model       66.9           69.9           71.4           CI, lane
Model against transistor eye height (%)          2.6            4.6            3.0            CI, lane
Eye height at the latch inputs, hi, mid, lo      74.8, 82.0,    107.5, 115.9,  97.7, 111.8,   CI, lane
(mV, extracted)                                  81.2           107.0          90.1
Sampling margin hi, mid, lo (mV, extracted)      31.1, 39.2,    44.8, 57.5,    45.4, 51.7,    CI, lane
                                                 37.0           44.8           42.9
Model sampling margin hi, mid, lo (mV), model    44.8, 43.7,    60.1, 62.5,    55.7, 57.2,    CI, lane
                                                 45.0           56.7           56.4
Energy per bit (pJ), termination excluded, extr. 1.14           1.47           1.79           CI, lane
Trained trims (hi, mid, lo; even, odd)           -2, -2; -2,    -2, -2; -2,    -2, -2; -2,    CI, lane
                                                 -2; -2, -2     -2; -2, -2     -2; -2, -2
Latch offsets before trim (mV, extracted)        5.98 to 6.50   4.11 to 4.60   4.76 to 5.22   CI, lane
Residual offsets under the trained trims (mV)    -2.26 to       -1.30 to       -1.34 to       CI, lane
                                                 -1.74          -0.81          -0.87
Trained thresholds (hi, mid, lo)                 51, 0, -51     66, 1, -65     62, -1, -62    CI, lane
Threshold DAC step near code 0 (mV, extracted)   2.14           1.49           1.44           CI, lane (codes -16, 16)
Threshold DAC reach, last balanced codes (mV)    +305 (127),    +226 (127),    +210 (127),    CI, lane
                                                 -309 (-128)    -229 (-128)    -212 (-128)
Training time (us), 0.2, 0.6 and 1.0 V, model    54.4 to 55.0   55.0           54.7 to 55.0   CI, model
Margin at 1e-12 (mV), estimate, model            18.9 to 21.4   19.2 to 21.6   22.4 to 24.7   CI, model
Trim reach less the systematic part (sigma)      5.55 to 7.25   4.68 to 4.94   4.12 to 4.17   CI, model
CTLE boost at 1 GHz (dB, schematic)              7.18           6.90           6.54           CI, ctle
Preamp gain at 1 GHz, 0.2 to 1.0 V (dB, sch.)    -1.03 to -0.30 0.61 to 2.81   1.65 to 4.40   CI, preamp
Preamp gain spread over common mode (dB, sch.)   0.74           2.20           2.76           CI, preamp
Preamp peaking up to 4 GHz (dB, schematic)       0              0              0              CI, preamp
Cross-coupled pair's loop gain at 10 MHz (sch.)  0.097          0.086          0.085          CI, preamp
Preamp hysteresis, DC sweep up and down (mV)     < 1e-8         < 1e-8         < 1e-8         CI, preamp
Latch resolve, +-20 mV, 0.2, 1.0 V (ps, extr.)   441, 443       (not run)      (not run)      CI, latch
Clock edge at the far slicer, 20 to 80 % (ps)    62.3           (not run)      (not run)      CI, latch
Slicer alone, the same (ps, Magic's extraction)  451, 453       307, 306       214, 213       CI of signoff/slicer.toml
The slicer bench's far-end clock edge (ps)       63.9           47.5           35.1           CI of signoff/slicer.toml
Back end, wrong outputs (schematic)              0              0              0              CI, backend
First demultiplexer stage setup, hold (ps, sch.) 161.5, 388     128.0, 470     101.4, 523     CI, backend
================================================ ============== ============== ============== ============================

The eye at the latch inputs is read from each preamp's output difference at its latches' clock
edges over the pattern, where the DAC's current has already moved the slicer's threshold to zero.
Its height is the gap between the smallest difference that should decide 1 and the largest that
should decide 0, and the sampling margin is the smallest signed difference. The DAC step and reach
come from the lane's own DAC table, measured on the extracted slicer.

Magic's own netlist, with every finger a transistor, and the merged one differ a little. On the
latch bench at slow the merged netlist resolves 11 to 12 ps sooner, and a typical lane on Magic's
netlist (outside CI) made no symbol error either, with sampling margins of 16.3, 37.7 and 24.6 mV,
5 to 7 mV under the merged netlist's, at 4.4 CPU seconds a simulated bit against 2.2. The kit's
transistor model divides a device's fringe capacitance among its fingers, which a netlist of
single fingers cannot do, so the merged netlist is the closer of the two to the PCell as drawn.

Energy by block
~~~~~~~~~~~~~~~

The lane bench divides its energy per bit among the groups of the power budget, in the same PRBS
run and over the same 16 words as the total. Each group's current is read by a 0 V source on its
ground pin, which the bench places in its own copies of ``pam4rx_afe``, ``pam4rx_front`` and the
slicer, so the netlists in ``ip/`` and the extraction are simulated as they stand. We meter the
ground pins rather than vdd because the threshold DACs sink their current out of the preamp
outputs, and at vdd it would be counted as the preamps'. The extracted slicer is flat, so each of
its devices is put in a group by the names of its nets (``xpre_foldp`` belongs to the preamp), and
an unnamed net takes the group of the devices on it. The pads, termination and CTLE are not
metered. The groups add up to the total within 0.01 %, and the bench fails if they are more than
3 % apart.

The figures come from the lanes with the slicer extracted (CI, lane), at 4 Gb/s. The power at
typical is the energy per bit times 4 Gb/s, and the targets are the architecture's.

=========================== ========================================== ====== ======= ====== ====== ===========
Group                       Blocks                                     slow   typical fast   mW,    Target
                                                                       pJ/bit pJ/bit  pJ/bit typ.   (mW)
=========================== ========================================== ====== ======= ====== ====== ===========
Preamps                     three preamps                              0.544  0.796   1.027  3.18   6
Latches                     six StrongARM latches with their trims,    0.124  0.143   0.175  0.57   1
                            six SR latches
Threshold DACs              three DACs                                 0.152  0.167   0.180  0.67   0.8
Bias                        bias block and the 20 uA reference         0.026  0.027   0.029  0.11   0.5
Clock buffers               clock buffer (clk_buf)                     0.178  0.203   0.231  0.81   3
Decoders, demultiplexers    two decoders, four demultiplexers          0.053  0.060   0.068  0.24   2
Divider                     divider                                    0.063  0.071   0.080  0.28   0.5
All                                                                    1.139  1.468   1.792  5.87   14
=========================== ========================================== ====== ======= ====== ====== ===========

Every group is under its target, and the receiver draws about two fifths of the budget's 14 mW.
The preamps take three fifths of the total and most of its spread over the corners. The meters
cost the lane's transistor run about 4 % more CPU time, measured on a 24 ns cut of the typical deck
with and without them.

Schematic against extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same lane, once with the slicer as schematic (``sim lane C --schematic``, outside CI, three
corners side by side on an otherwise idle machine) and once extracted (the CI run of commit
ccdf493). Both columns are of the design before the wider trim and the clock rails, and they were
not run again; the extracted lane's present figures are in the Results table. The schematic
slicer carries no sum-line wiring, since the lane's wiring estimate lives in the preamp bench
alone.

====================================== ============ ============ ============= ============ ============= ============
Figure                                 slow, sch.   slow, extr.  typ., sch.    typ., extr.  fast, sch.    fast, extr.
====================================== ============ ============ ============= ============ ============= ============
PRBS7 symbol errors                    0            0            0             0            0             0
Smallest eye at the preamp inputs (mV) 64.7         65.2         66.5          66.9         69.2          69.3
Smallest eye width (UI)                0.562        0.564        0.606         0.606        0.646         0.646
Eye height at the latch inputs, hi     65.0         74.5         82.1          108.9        85.0          98.8
Eye height at the latch inputs, mid    65.4         77.7         92.2          115.1        92.2          113.2
Eye height at the latch inputs, lo     71.5         80.4         82.2          104.2        80.2          90.5
Smallest sampling margin, hi (mV)      30.5         30.7         36.0          48.1         40.7          45.6
Smallest sampling margin, mid (mV)     29.9         34.9         41.8          54.6         44.8          52.0
Smallest sampling margin, lo (mV)      29.7         37.2         33.3          41.0         37.9          40.3
Latch offsets before trim (mV)         -0.20 to     4.95 to 5.46 -0.81 to 0.18 3.62 to 4.11 -0.87 to 0.07 3.82 to 4.75
                                       0.32
Energy per bit (pJ)                    1.03         1.05         1.35          1.37         1.66          1.69
Lane bench CPU (s)                     498          520          498           526          542           559
====================================== ============ ============ ============= ============ ============= ============

The eye at the preamp inputs hardly moves, since the slicer's input capacitance is about the
schematic's. At the latch inputs the extracted slicer gives the taller eyes and the wider
margins. Its preamp's pole, fitted by the lane's own block runs, is 1.32 to 1.40 GHz at typical
against 1.86 to 2.06 GHz on the schematic slicer, whose outputs carry no wiring. Why the faster
schematic preamp leaves the smaller eyes at the latches has not been traced.

The model's margin at 1e-12 assumes 1.23 to 1.30 mV rms of noise and 0.42 ps rms of jitter at slow,
0.97 to 1.16 mV and 0.31 ps at typical, and 0.81 to 1.01 mV and 0.22 ps at fast, all from the noise
budget of the same run (CI, model). The model bench measures its blocks with the slicer as
schematic, as the preamp's load and in the DAC's rig. The lane's own block runs hold the extracted
slicer, and there the margin at 1e-12, with the lane's own offsets, is 24.4 mV at slow, 27.3 mV at
typical and 27.1 mV at fast (CI, lane), against 18.9 to 24.7 mV on the model bench. Offsets in the
model bench are drawn from a fixed seed with the whole slicer's sigma.

The lane's transistor runs take 20 ps as their largest time step. Runs of the same lane at 10 ps,
before its offset ramps were shortened and the preamp resized, gave a smallest eye of 65.7 mV at slow, 67.6 mV at typical
and 70.1 mV at fast, 0.9 to 1.1 mV more, at 1.3 to 1.4 times the CPU time (sim lane C with the
step changed, outside CI).

The residual offset after trim on the mismatch bench is at most 5.48 mV over 12 fixed-seed
samples at each of 0.2, 0.6 and 1.0 V (CI, offset, on the schematic blocks with the kit's mismatch
models), each residual found to within 0.4 mV, and no trim search of the 216 latches ends at an end
code. The logic bench passes every case with no failure, the case offsets_4sigma among them, and
no output of the logic is unknown after reset in Icarus (CI, logic).

Before it trims, the offset bench finds each latch's trip point at trim code 0 and threshold code
0, bisected over +-64 mV at the preamp inputs to within 1 mV, and prints it as ``offset_hi_e_mv``
and so on. This is the whole slicer's untrimmed offset (preamp, DAC and latch together) referred to
the preamp inputs, which is the spread that the offsets drawn in the model and logic benches
stand for. ``scripts/offset_spread.py`` reads the bench's run folders and prints the sigma over
every latch, sample and common mode, taken about each latch position's own mean, together with
those six means (the schematic's systematic part). The three common modes of a sample share its
mismatch, so each mean is known only to about the sigma over the square root of the number of
samples. For example, ``python3 scripts/offset_spread.py
build/signoff/pam4rx.sim.offset/spec/offset`` reads the runs that ``signoff sim`` leaves, and
run folders of one common mode given alone give that common mode's figures.

The bench also counts the latches whose trim would stop the logic's calibration. The logic keeps
the highest trim that reads ones at least half the time, then measures that code and the next one
up and keeps whichever reads nearer half, and it stops with a saturated trim if the search ends
at +31 or the kept code is -32 or +31. The bench's successive approximation ends on the same code
as the logic's. Each bit's trial is read 4 to 7 rounds of 1 ns after it is applied, because the
trim's steering gates take 3.3 ns to settle to 90 % of a step at slow, and a trial of 16 codes
gets 6.25 ns. The residual search judges a latch only 4.2 ns after its last change. From one
trip point the bench can't tell which of the two codes the logic keeps, so a search that ends at -32, +30 or +31 counts as an end code. The row ``offset_end_codes`` (the
project's own) holds ``end_codes`` at 0 on every sample and common mode.

``signoff/pam4rx_crossed.toml`` runs the crossings that the locked corners leave out: the
preamp bench at ss with 1.14 V and -40 C (slow_cold), ff with 1.26 V and 100 C (fast_hot), sf and fs
with 1.14 V and 100 C, and sf and fs with 1.26 V and -40 C, and the lane with its training at
slow_cold and fast_hot, each at 0.2 and 1.0 V. Its figures come from CI, with the slicers
extracted in the lanes.

=============================================== ============= ============= ============= =============
Figure (source)                                 slow_cold,    slow_cold,    fast_hot,     fast_hot,
                                                0.2 V         1.0 V         0.2 V         1.0 V
=============================================== ============= ============= ============= =============
PRBS7 symbol errors, 127 symbols (extracted)    7             2             0             0
Sampling margin hi, mid, lo (mV, extracted)     27.5, 43.1,   31.7, 43.2,   36.2, 39.4,   32.7, 43.9,
                                                15.2          35.1          34.3          32.1
Eye height at the latch inputs, hi, mid, lo     67.0, 96.2,   74.9, 94.1,   79.9, 81.5,   82.5, 91.3,
(mV, extracted)                                 44.1          74.9          78.0          82.1
Model sampling margin hi, mid, lo (mV), model   51.6, 52.6,   50.9, 51.4,   38.7, 39.6,   48.9, 50.7,
                                                54.4          51.8          40.7          48.9
Energy per bit (pJ, extracted)                  1.05          1.20          1.54          1.91
=============================================== ============= ============= ============= =============

Over the six crossings the preamp's gain spread over common mode is 2.00 to 3.20 dB (3.20 at
fast_hot, over the 3 dB row), its smallest gain at 1 GHz -1.18 dB (slow_cold) to 1.94 dB (sf_cold),
its peaking at most 0.0001 dB, the pair's loop gain 0.078 to 0.122 and its hysteresis under 1e-8
mV. At slow_cold every error is an outer level next to the opposite one read as the inner level,
while every sampling margin at the latch inputs keeps 15 mV or more at the clock edge. The lanes
made 19 and 10 errors there before the wider trim and the clock rails. Runs of the extracted slicer
alone (outside the benches) show its decision following its inputs until 37 to 55 ps after the
clock edge at slow and 57 to 65 ps at slow_cold, so at slow_cold the decision is taken partly on
the next symbol's transition (``doc/attempts/prbs_crossed``).

The CTLE and latch benches were run once outside CI at ss 1.14 V -40 C, ff 1.14 V 100 C, ss 1.14 V
100 C with the passives' bcs corners, ff 1.26 V -40 C with their wcs corners, and tt with each, at
0.2 and 1.0 V, before the preamp was resized. All met their rows: the lowest boost was 6.55 dB
(tt, bcs, 1.0 V), the slowest latch 429 ps (ss, 1.14 V, 100 C, bcs, 1.0 V) and 413 ps at ss
1.14 V -40 C. The back-end bench, which holds no preamp, made no wrong output at the same six
crossings in an earlier run.

The lane bench costs 0.99 to 1.06 CPU seconds per simulated bit and 520 to 559 CPU seconds in
all, block measurements and offset runs included (CI, lane, extracted slicers), and 552 to 658 CPU
seconds at the crossings.

.. image:: plots/eye_typical.png

The typical eye at the preamp inputs, folded over every symbol after the transmitter's fill, with
the slicers extracted (CI, lane, typical).

.. image:: plots/margin_scan.png

The model's margin against sampling phase at typical and 0.6 V, at the trained codes, plain and at
1e-12 (``make margin-scan`` on the trained parameter file of the CI model run at typical and
0.6 V).

Model parameters by corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

From the lane bench's own block runs at each corner's common mode (CI, lane). The preamp and pulse
rigs hold the extracted slicer as the preamp's load; the latch rigs hold the schematic StrongARM
and SR latch.

================================================ ============= ============= =============
Parameter                                        slow          typical       fast
================================================ ============= ============= =============
Pulse peak at the preamp inputs, level +1 (mV)   60.7          55.0          49.4
Preamp DC gain at the lane's common mode         1.24          1.70          1.63
Preamp pole (GHz), extracted slicer as its load  1.15          1.40          1.66
Trim step at the latch input, code 0 (mV)        4.87          4.62          4.40
Trim range at the latch input (mV)               -136.9 to     -124.1 to     -118.2 to
                                                 136.6         124.4         117.4
Latch resolve at 20 mV (ps), regeneration tau    380, 53.5     261, 35.2     184, 26.3
First ck0 edge after symbol 0 leaves (ps)        285           251           229
Noise at the preamp inputs (mV rms)              1.30          0.97          0.91
Jitter (ps rms)                                  0.32          0.20          0.14
Offset sigma at the preamp inputs (mV), stated   18.86         13.77         15.96
Decision to data[15:0] (symbols)                 10            10            10
================================================ ============= ============= =============

Known limits
------------

- The preamp's gain at 1 GHz is -1.03 to 4.40 dB across the corners and the common-mode range,
  and -1.18 dB at its lowest crossing (slow_cold), under the 3 dB row and the architecture's 6 to
  12 dB, and below unity at slow. With the drawn sum lines its gain-bandwidth at slow is about
  1.3 GHz, and the output pole is placed near 1 GHz there for the widest eye at the latches
  rather than for gain. The lane still decides every symbol at every corner, and its smallest
  sampling margin is 31.1 mV with the slicer extracted (hi slicer, slow), where it was 14.9 mV
  without the cross-coupled pair. Three attempts are in ``doc/attempts/preamp_gain_1ghz``.
- At ss, 1.14 V and -40 C the extracted lane makes 7 symbol errors in 127 with 0.2 V of common
  mode and 2 with 1.0 V, each an outer level next to the opposite one read as the inner level,
  although every sampling margin at the latch inputs keeps 15 mV or more at the clock edge. The StrongARM there still
  follows its inputs 57 to 65 ps after the edge, into the next symbol's transition, and neither
  the model nor the bench's fixed clock phase knows it. At ff, 1.26 V and 100 C the lane makes
  no error (``doc/attempts/prbs_crossed``).
- The preamp's gain spread over common mode is 3.20 dB at ff, 1.26 V and 100 C, over the 3 dB
  row. A smaller NMOS tail meets it at 2.79 dB but costs the outer slicers' swing at ss, 1.14 V
  and -40 C (``doc/attempts/preamp_gain_flatness_crossed``).
- The back-end bench drives the SR latches from stand-ins for the StrongARM outputs, not from the
  extracted slicer. Next to a threshold the stand-ins decide as late as the latch_resolve row
  allows (the SR output crosses 500 ps after its clock pin, against the extracted latch's 451 to
  453 ps at slow), and elsewhere as early as the extracted slicer does at fast with 300 mV in
  (150 ps). Both timings are kept at every corner, so the setup figures at typical and fast are
  pessimistic. The first demultiplexer stage keeps at least 101 ps of setup and 388 ps of hold,
  against the flip-flop's own 9 ps and 14 ps at slow. At ss, 1.14 V and -40 C, a crossing that
  signoff does not run, the same deck gave 125 ps of setup and no wrong output.
- The model's one-pole preamp has no overdrive recovery, kickback, clock skew or sampling
  aperture. Its sampling margins run up to 19.2 mV above the extracted lane's (lo slicer at
  typical), and at ss, 1.14 V and -40 C the codes it trained make symbol errors. Its eye at the
  preamp inputs is within 4.6 % of the transistors' at every corner.
- The schematic lane, whose slicers carry no sum-line wiring, keeps smaller eyes and margins at
  the latch inputs than the extracted lane (29.7 against 30.7 mV at slow, 33.3 against 41.0 mV at
  typical), although its preamp's pole is higher (about 2.0 against 1.4 GHz at typical). The
  cause has not been traced.
- In the lane a trim code moves its latch's trip point about 1.8 times as far at the preamp inputs
  as the model's trim table divided by the preamp's DC gain (1.43 against 0.81 mV at typical,
  measured in CI before the preamp was resized, with 2.7 kohm loads). The table is measured on a
  latch alone, driven from ideal sources, and in the lane the latch sits behind the preamp's
  outputs. The difference has not been traced further. A trained trim can therefore overshoot by
  a code or so, and the largest residual in the extracted lanes is 0.83 mV.
- The extracted latches trip 4.1 to 6.5 mV from zero at the preamp inputs before trim, where the
  schematic's trip within 1.2 mV. The StrongARM's outputs still differ by 0.08 fF in their 2.5 fF
  to the supplies and by 0.03 fF in their couplings to the integrating nodes, and each per cent
  of output imbalance is worth about 1 mV. The trims take it out at -1 or -2, one or two codes
  of the range.
- The StrongARM's input pair and steering pair are drawn side by side, not common-centroid. The
  interleaved pair put intp and intn on wiring 7 % apart, which gave +12 mV of systematic offset,
  far more than a process gradient can give over the 2.7 um between the halves' centroids.
- The model bench, which judges training time and the margin at 1e-12, holds no slicer, so its
  preamp and DAC rigs load the preamp with the schematic slicer. The lane bench's own block runs
  hold the extracted slicer, and there the margin at 1e-12 is 24.4 mV at slow where the model
  bench gives 18.9 to 21.4 mV. The model bench leaves the slicer out because the planted trim
  fault changes the StrongARM's schematic alone, and signoff refuses an extraction that no longer
  matches its schematic.
- The offset bench builds its three slicers from the schematic blocks, since 36 runs of three
  extracted slicers would take hours, so the residual offset row is the schematic's. The lane
  measures the extracted latches' offsets and residuals at every corner.
- The threshold DAC's transfer is not linear. The step near code 0 is 1.44 to 2.14 mV at the
  preamp inputs, and wider codes reach further per code as the input pairs compress. Every code
  from -128 to 127 balances within the measurement's +-0.4 V at every corner (CI, lane).
- The offset bench's trim search ends on the highest code whose trip point lies below zero, as
  the logic's own search does, and it does not go on to keep the nearer of that code and the next
  one up. Its residual therefore lies within one step of zero on one side, and one step at the
  preamp inputs is 3.3 to 6.2 mV at typical and 0.2 V, where the preamp's gain is lowest. The
  logic's calibration reads 256 samples for each bit and keeps the nearer of the two codes.
- The trims reach 4.12 sigma of the whole slicer's offset after the systematic part at fast and
  0.6 V, under the 4.5 of the row trim_reach_sigma. The trim's segment takes its current from the
  latch's tail, so a wider segment reaches further but also raises the latch's own offset, and a
  wider input pair lowers the offset but halves the reach (``doc/attempts/trim_reach_sigma``). The
  row judges the model's trim table, measured on a latch alone, and in the lane a code moves the
  trip point further than that table says, so the figure is likely pessimistic. No trim of the offset bench's 36 mismatch runs ends at an end
  code, at typical or at fast, and the logic bench trains with every latch 4 sigma from the
  systematic part.
- The lane runs without mismatch, so its offsets before and after trim show the trim's step and the
  latches' systematic offset only. Mismatch is judged on the offset bench.
- The channel is a 74 cm board trace with its package (``doc/channel.rst``), and the eye is
  measured for PRBS7 only. The peak-distortion bound for any pattern at slow is 48.6 mV in the
  budget (``doc/budget.rst``, from equations, not simulation).
