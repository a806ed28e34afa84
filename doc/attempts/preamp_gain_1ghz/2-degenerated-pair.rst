Attempt 2: a pair degenerated at low frequency and a 4.35 kohm load
===================================================================

Row: preamp_gain_1ghz, as in attempt 1.

What was tried. The pair's two tails were joined by 31 kohm (xr5) and 19 fF (xc1), so that its
loop gain is 0.17 to 0.25 at DC, where it could cause hysteresis, and 0.5 to 0.64 above about
0.3 GHz, where its negative conductance takes off part of the load's. The load resistors went to
4.35 kohm, the PMOS tail to 240 to 280 uA, and the folding sources were resized for the headroom
at 1.14 V (commit 55ee8ef).

Figures. On the preamp bench with the drawn sum lines as wire load (23.4 fF on each, 4.2 fF of it
between them), schematic: 1.20 dB at slow, 3.60 dB at typical, 5.25 dB at fast, and at the
crossings 1.08 dB at slow_cold and 2.82 dB at fast_hot. With the older 12 fF estimate it gave
3.19 dB at slow.

What it cost. The output pole fell to about 0.6 GHz at slow and 0.72 GHz at typical (one-pole fits
of the lane bench's preamp run, extracted slicer). In CI of commit 1381b3d the training on the
model stopped with a window under MIN_WINDOW at typical (code 8) and without lock at slow (code 7),
and the model's sampling margins at typical were 13.4 to 20.8 mV. A schematic lane at slow kept
4.4 mV on the hi slicer. At ss, 1.14 V and -40 C with 0.2 V it made 35 symbol errors.

Outcome. The row stayed unmet at slow and the lane lost most of its margin. Not kept.
