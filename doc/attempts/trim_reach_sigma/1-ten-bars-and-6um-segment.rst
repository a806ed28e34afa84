Attempt 1: ten attenuator bars and a 6 um segment
=================================================

Row: trim_reach_sigma (at least 4.5), the trims' reach at the preamp inputs less the drawn
slicer's systematic offset of 5.5 mV, in units of the whole slicer's offset sigma, worst latch and
end, at every corner and at 0.2, 0.6 and 1.0 V.

What was tried. The attenuator between the R-2R ladders and the steering pair went from 25 to 10
bars a side, so 1/6 of the ladder swing reaches the steering gates instead of 1/13.5. With the
4 um segment the steering pair then ran out of current at +-81 mV at fast, so the segment went to
6 um. The transfer stays monotonic and compresses towards the end codes.

Figure. The range at the latch input became +-127.5, +-116.6 and +-106 mV at slow, typical and
fast, from +-50, +-47 and +-44 mV (model bench latch sweep, schematic latch). Over the fast
corner's preamp gains of 1.40, 1.89 and 1.63 at 0.2, 0.6 and 1.0 V this reaches 75.9, 56.2 and
65.2 mV at the preamp inputs, about 4.2 sigma against the sigma then measured with the 4 um segment
(16.8, 12.0 and 13.9 mV). Slow and typical reached more than 4.5 sigma. The sigma of this design
itself was not measured.

Outcome. The row stayed unmet at fast. The attenuator and the layout with ten folded bars were
kept.
