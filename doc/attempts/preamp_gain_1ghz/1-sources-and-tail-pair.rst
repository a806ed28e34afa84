Attempt 1: output current sources and a cross-coupled pair on its own tail
=========================================================================

Row: preamp_gain_1ghz (at least 3 dB at 1 GHz, smallest over 0.2 to 1.0 V of input common mode,
locked corners), with the cross-coupled pair (mn9, mn10) back in the load.

What was tried. The pair was given a tail of its own, so that its loop gain no longer followed
the load's standing current, and PMOS current sources were added at the outputs so that the load
resistors could grow without starving the summing devices. The sizes of the sources, the pair,
its tail and the load resistors were then searched one at a time, keeping each change that raised
the smallest gain at 1 GHz with the loop gain under 0.7 and the spread over common mode under
3 dB at every corner (preamp AC runs outside the benches, schematic, a lumped load on each output).

Figure. With 22 fF on each output, near what the drawn slicer later showed, the best point gave
about 0 dB at slow and 0.2 V. Raising the resistors further only lowered the output pole: the pair's negative
conductance adds gain at low frequency, not at 1 GHz.

Outcome. The row stayed unmet at slow. The output sources were kept (xmp25, xmp26).
