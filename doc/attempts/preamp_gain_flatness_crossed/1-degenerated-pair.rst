Attempt 1: the degenerated pair and a 4.35 kohm load
====================================================

Row: preamp_gain_flatness_crossed (gain at 1 GHz varying by at most 3 dB over 0.2 to 1.0 V of
input common mode, at every crossing of the configuration), missed at fast_hot.

Run. ``signoff sim signoff/pam4rx_crossed.toml preamp --corner fast_hot``, schematic with the
drawn sum lines as wire load, on the preamp of commit 55ee8ef.

Figure. 3.00 dB (3.002), the gain at 1 GHz running from 1.38 at 0.2 V to 1.96 in the middle of the
range, where both input pairs conduct. The same preamp gave 2.50 dB at fast and 2.94 dB at
slow_cold. Before the pair came back the row was met at every crossing.

Outcome. Replaced for the eye at the latches (attempt 3 of preamp_gain_1ghz).
