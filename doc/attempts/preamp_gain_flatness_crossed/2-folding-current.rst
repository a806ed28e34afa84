Attempt 2: more folding current and a 2.0 kohm load
===================================================

Row: preamp_gain_flatness_crossed, as in attempt 1.

What was tried. The design of attempt 3 for prbs_crossed: the folding sources at 105 to 153 uA,
folding cascodes twice as wide and the load at 2.0 kohm.

Figures. Preamp bench, schematic with the drawn sum lines: 3.20 dB at fast_hot (0.93 at 0.2 V to
1.35 at 0.7 V), 2.55 dB at slow_cold, and 2.00 to 2.38 dB at the four crossings of sf and fs. The
wider cascodes pass more of the NMOS pair's current, which lifts the middle and the top of the
range where the PMOS pair alone cannot follow at fast_hot.

Outcome. Kept for the lanes. The row stays open at fast_hot.
