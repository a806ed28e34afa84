Attempt 3: a smaller NMOS tail
==============================

Row: preamp_gain_flatness_crossed, as in attempt 1.

What was tried. On the design of attempt 2, the NMOS pair's tail mirror xmn1 (and the folding
compensation xmn15 with it) at 152 and 140 um in place of 165 um, which lowers the middle of the
range where both pairs conduct (preamp bench, schematic with the drawn sum lines, every corner
and crossing).

Figures. At 152 um, 3.00 dB at fast_hot, and at 140 um 2.79 dB, every other corner and crossing
within 2.54 dB. The NMOS pair then runs short of current at the outer thresholds: in the DC run at
ss, 1.14 V, -40 C and 1.0 V (outside the benches) the starved side kept 0.73 of its small-signal
swing at code 66 against 0.79, and 0.60 at code 80 against 0.70, and the smallest gain at 1 GHz
at slow fell from -0.96 to -1.66 dB.

Outcome. Not kept: the margin at the decision at slow_cold and 1.0 V, the lane's weakest
crossing, counts for more than 0.2 dB of flatness at fast_hot. The row stays open with 3.20 dB.
