Attempt 1: the receiver as signed off, before the pair came back
================================================================

Row: prbs_crossed (no symbol error on one PRBS7 period at ss, 1.14 V, -40 C and ff, 1.26 V,
100 C, at 0.2 and 1.0 V of input common mode, transistor lane trained on the model).

Run. ``signoff sim signoff/pam4rx_crossed.toml lane --corner slow_cold`` and ``--corner
fast_hot`` on the preamp without its cross-coupled pair (2.7 kohm load), slicers extracted.

Figures. 14 symbol errors in 127 at slow_cold and 0.2 V and 5 at 1.0 V, none at fast_hot. Every
error was an outer level taken for an inner one. At 1.0 V the outer slicers kept 13.6 and 16.7 mV
at their latch inputs at the clock edge.

Cause found. A DC run of the preamp and its DAC at the outer threshold codes (ss, 1.14 V, -40 C,
outside the benches) compares the output swing 40 mV either side of the threshold with the swing
at code 0. At code 66 the side towards which the DAC pulls kept 0.80 of it at 0.2 V and 0.61 at
1.0 V, and at code 80 only 0.64 and 0.41. The DAC's standing current is split by its code, so at
an outer code the summing device on one side (xmn4 at 0.2 V, the folding cascode xmp6 at 1.0 V)
runs short of current and the output compresses on that side of the threshold.
