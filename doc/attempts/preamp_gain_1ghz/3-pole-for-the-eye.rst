Attempt 3: the gain-bandwidth limit, and the pole placed for the eye at the latches
==================================================================================

Row: preamp_gain_1ghz, as in attempt 1.

Analysis. At 1 GHz the preamp's gain cannot exceed its transconductance over the capacitance on
each output. The drawn slicer puts 23.4 fF of sum-line wiring on each output (4.2 fF of it between
the two), the two StrongARM inputs and the preamp's own drains come on top, and the 15 fF input
budget caps the input pairs. One-pole fits of the lane bench's preamp run give a gain-bandwidth
product of 1.3 GHz at slow (gain 1.7, pole 0.75 GHz) and 2.45 GHz at typical. With a single pole
the gain at 1 GHz is the gain-bandwidth over the square root of one plus the square of 1 GHz over
the pole, so 3 dB (1.41) at slow needs about 2 GHz of gain-bandwidth with the pole near 1.4 GHz,
half as much again as the slow corner gives. A larger load resistor raises the gain at 1 GHz only
by lowering the pole, and the cross-coupled pair's negative conductance does the same.

What was tried. The model was run at constant gain-bandwidth with the fitted pole scaled and the
gain scaled inversely (``build/model/Vtrain_top`` on edited copies of the lane bench's parameter
files). At typical the pole of attempt 2 (0.72 GHz) gave sampling margins of 13.4 to 20.8 mV and
failed training, 1.08 GHz gave 58.0 to 61.0 mV and 1.44 GHz 59.4 to 61.8 mV. At slow, 0.61 GHz
gave 1.6 mV or less, 1.07 to 1.22 GHz gave 42.8 to 45.7 mV and 1.53 GHz 31.1 to 33.4 mV. The load was therefore set to
2.0 kohm, for a pole near 1 GHz at slow, with the folding current and cascodes of attempt 3 for
prbs_crossed.

Figures. Preamp bench (``bench/preamp.sp``, schematic, the drawn sum lines as wire load), smallest
gain at 1 GHz over 0.2 to 1.0 V: -0.96 dB at slow (``signoff sim signoff/pam4rx.toml preamp
--corner slow``), 0.68 dB at typical and 1.71 dB at fast, and -1.10 dB at slow_cold and -0.59 dB
at fast_hot. The schematic lanes of that design kept 27.6 to 33.0 mV of sampling margin at slow
against 4.4 mV for attempt 2 and 14.9 mV for the receiver before the pair came back.

Outcome. The row is out of reach with the drawn sum lines and the input budget: a preamp that
meets it at slow gives away most of the eye at the latches. The row stays open with its figure,
and the design keeps the pole that gives the widest eye.
