Attempt 2: the degenerated pair and a 4.35 kohm load
====================================================

Row: prbs_crossed, as in attempt 1.

What was tried. The preamp of attempt 2 for preamp_gain_1ghz (commit 55ee8ef): the cross-coupled
pair back behind 31 kohm and 19 fF, 4.35 kohm loads and output current sources that carry part
of the DAC's standing current.

Figures. On the schematic slicers (``signoff sim signoff/pam4rx_crossed.toml lane --corner
slow_cold --schematic``) the lane made 35 symbol errors at 0.2 V. The latch eyes of the hi and lo
slicers were -6.5 and -30 mV high with centres 33 mV and 46 mV off, against 101.6 mV for the mid
slicer. A DC run at the outer codes (outside the benches) gave 0.70 of the small-signal swing on
the starved side at code 66 and 0.07 at code 80 (0.2 V), and 0.61 and 0.23 at 1.0 V. The output
pole at about 0.6 GHz added intersymbol interference that the model's one-pole fit carried into
training, which failed at typical and slow in CI of commit 1381b3d.

Outcome. Not kept.
