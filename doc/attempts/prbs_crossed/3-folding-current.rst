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

Outcome. Kept. The row stays open with one symbol error at slow_cold. The remaining error is a
matter of where the latch samples inside the pulse, the latch's effective sampling instant and
aperture, which the model at the decision has to learn first.
