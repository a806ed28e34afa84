Attempt 2: a 10 um segment with a narrower steering pair
========================================================

Row: trim_reach_sigma (at least 4.5), as in attempt 1.

What was tried. The segment went from 6 to 10 um so that the steering pair runs out of current
later at fast, and the steering pair from 2 to 1.3 um so that the step at code 0 stays within
about 5 % of attempt 1's. The offset bench's trim search was retimed for the trim's slower
settling at the same time.

Figure. The range at the latch input became +-117 mV at fast and +-136 mV at slow, with a step at
code 0 of 4.2 to 4.9 mV, and against attempt 1's sigma the row read 4.65 to 4.78 at fast. The
segment takes its current from the latch's tail, so the input pair gets less of it and the
latch's own offset grows. The offset bench then gave a whole-slicer sigma of 18.86, 13.77 and
15.96 mV at 0.2, 0.6 and 1.0 V (sim offset typical, 12 samples at each common mode, schematic
blocks), against 16.81, 12.03 and 13.91 mV with the 4 um segment, and the same bench at fast gave
18.73, 13.39 and 15.37 mV. With the new sigma the model bench reads 4.15, 4.12 and 4.17 at fast
(sim model fast) and at least 4.68 at typical and slow. No trim search of the offset bench ends
at an end code, at typical or at fast.

Outcome. The row stays unmet at fast by about 8 %. The design was kept, because no latch of the
36 mismatch runs ends at an end code and the 4-sigma logic case trains.
