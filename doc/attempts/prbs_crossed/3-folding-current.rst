Attempt 3: more folding current, wider folding cascodes, a 2.0 kohm load
========================================================================

Row: prbs_crossed, as in attempt 1.

What was tried. The folding sources xmp2 and xmp3 carry half as much again (105 to 153 uA), so
the summing path keeps current at the outer codes. The folding cascodes xmp6 and xmp7 are twice
as wide, because at 1.14 V the folding sources sit in triode and took a third of the NMOS pair's
signal current when foldp moved. The load went to 2.0 kohm, which puts the output pole near 1 GHz
at slow. At constant gain-bandwidth the model's sampling margins peak there: scaling the fitted
pole up and the gain down by 1.4 to 1.6 in a slow parameter file raised them from 17 to 22 mV to
37 to 39 mV (``build/model/Vtrain_top`` on edited copies of the lane's parameter file).

Figures. DC runs at ss, 1.14 V, -40 C (outside the benches) give 0.90 of the small-signal swing on
the starved side at code 66 and 0.85 at code 80 for 0.2 V, 0.79 and 0.70 for 1.0 V. Schematic
lanes with the drawn sum lines as lumped wire load (``signoff sim ... lane --schematic``):

=================== ====== ===================== =====================================
Corner              Errors Sampling margin (mV)  Latch eye height (mV)
                           hi / mid / lo         hi / mid / lo
=================== ====== ===================== =====================================
typical, 0.6 V      0      45.6 / 49.6 / 50.2    100.5 / 103.3 / 105.5
slow, 0.2 V         0      32.1 / 27.6 / 33.0    69.0 / 63.2 / 72.8
fast, 1.0 V         0      52.9 / 55.9 / 48.8    107.7 / 112.7 / 102.3
slow_cold, 0.2 V    1      39.9 / 36.9 / 38.7    82.2 / 81.2 / 82.8
slow_cold, 1.0 V    1      21.9 / 35.2 / 28.3    60.1 / 70.5 / 72.8
fast_hot, 0.2 V     0      36.9 / 36.8 / 37.0    74.3 / 75.6 / 75.4
fast_hot, 1.0 V     0      36.4 / 39.7 / 38.4    77.3 / 79.5 / 79.8
=================== ====== ===================== =====================================

The one error at slow_cold is the same at both common modes: an isolated +3 between runs of -3
read as +1. The lane at 0.2 V was rerun with the SR latch outputs saved. The hi slicer's
difference at its odd latch was 76 mV at the clock edge, but the isolated pulse is only 320 ps
wide above zero and falls through zero 150 ps after the edge. The StrongARM had not resolved when
its clock fell 500 ps after the edge, and its SR latch kept the previous 0. The margin at the
clock edge does not see this: the latch decides on its input over its integration time after the
edge, and at slow_cold that window reaches the falling side of a narrow pulse.

With the slicer extracted (``signoff sim signoff/pam4rx_crossed.toml lane --corner slow_cold``
and ``--corner fast_hot``, and the receiver's lanes at its three corners) the margins at the
locked corners grew further, but slow_cold did not follow:

=================== ====== ===================== =====================================
Corner, extracted   Errors Sampling margin (mV)  Latch eye height (mV)
                           hi / mid / lo         hi / mid / lo
=================== ====== ===================== =====================================
typical, 0.6 V      0      48.1 / 54.6 / 41.0    108.9 / 115.1 / 104.2
slow, 0.2 V         0      30.7 / 34.9 / 37.2    74.5 / 77.7 / 80.4
fast, 1.0 V         0      45.6 / 52.0 / 40.3    98.8 / 113.2 / 90.5
slow_cold, 0.2 V    19     22.7 / 39.0 / 20.4    61.8 / 94.0 / 49.3
slow_cold, 1.0 V    10     26.7 / 42.5 / 34.1    71.1 / 92.5 / 74.0
fast_hot, 0.2 V     0      32.9 / 40.1 / 34.3    78.4 / 81.3 / 77.4
fast_hot, 1.0 V     0      32.1 / 43.6 / 30.9    81.4 / 87.3 / 80.1
=================== ====== ===================== =====================================

Every error at slow_cold is an outer level read as the inner one, or once an inner one as outer,
next to a symbol at the other end of the range. Sampling the saved latch-input differences at
the clock edge moved by -150 to +150 ps shows each eye opening 55 to 75 ps before the edge and
closing 70 to 95 ps after it, centred within 25 ps of the edge as at the other corners, so the edge sits where it should and
still 20 mV or more is lost after it. The schematic slicers with the same wiring lumped on the sum
lines made 1 error at each common mode. What the extraction adds at -40 C has not been traced:
the StrongARM's kickback into the sum lines, its integration time or its own imbalance.

The extracted slicer's own sampling instant was then measured (a step at the slicer input,
bisected for the flip of the even latch's decision, runs outside the benches): its decision
follows its inputs until they are 37 to 55 ps past the clock edge at slow and 57 to 65 ps at
slow_cold. With the bench clock 50 ps earlier (``CLOCK_DELAY`` at 100 ps, every lane rerun) the
errors at slow_cold fell only to 13 and 8, and the sampling margins at the edge fell at every
other corner (17.8 to 26.6 mV at slow, 26.9 to 40.0 mV at typical), so the clock was left at
150 ps.

Outcome. Kept for the margins at the locked corners. The row stays open with 19 and 10 symbol
errors at slow_cold, more than the receiver before these changes made at 0.2 V (14). The loss
lies after the clock edge, in the latch's effective sampling instant and aperture, which the model
at the decision has to learn first.
