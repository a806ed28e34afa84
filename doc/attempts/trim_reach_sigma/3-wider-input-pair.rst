Attempt 3: a latch input pair twice as wide
===========================================

Row: trim_reach_sigma (at least 4.5), as in attempt 1.

What was tried. With attempt 2's trim, the latch's input pair went from 2 to 4 um (8 fingers),
so that it takes a larger share of the tail from the 10 um segment and its own threshold mismatch
falls by the square root of the area. This was run on the schematic only, without a layout.

Figure. The whole slicer's sigma fell to 15.15, 10.85 and 12.51 mV at 0.2, 0.6 and 1.0 V (sim
offset typical, 12 samples at each common mode), and the offset bench's worst residual to
2.92 mV, with no trim search at an end code. The trim's current now moves a latch with twice the
transconductance, so its range at the latch input about halves, and the model bench read 2.14,
2.09 and 2.17 sigma at fast (sim model fast, with that sigma).

Outcome. The row fell further from its limit, and the pair was left at 2 um. The reach and the
sigma move together with the share of the tail that the segment takes, so a larger reach at fast
needs a trim that injects its current without taking it from the input pair, or a smaller preamp
offset. Note that the model's trim table is measured on the latch alone, while in the lane a
trim code moves a latch's trip point at the preamp inputs 1.2 to 1.8 times as far as that table
over the preamp's gain, so the row's figure is likely pessimistic until the table is measured
behind the preamp.
