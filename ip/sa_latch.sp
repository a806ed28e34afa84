* StrongARM latch with its own 6-bit offset trim

.subckt sa_latch inp inn clk outp outn t0 t1 t2 t3 t4 t5 vdd vss

* clocked tail and input pair
xtail tail clk vss vss sg13_lv_nmos w=10u l=0.13u ng=10 $ 6 um was 8 ps slower to resolve at slow, 14 um only 4 ps faster
xinp intp inp tail vss sg13_lv_nmos w=2u l=0.3u ng=4 $ 0.6 um2 for 5 mV sigma(Vt); 0.3 um has the lowest threshold of the lengths, most drive at 0.6 V
xinn intn inn tail vss sg13_lv_nmos w=2u l=0.3u ng=4 $ matches xinp

* regenerative pair
xrgnp outn outp intp vss sg13_lv_nmos w=1.5u l=0.2u ng=1 $ 1 x 0.13 um gave 10 mV of offset sigma, more than the input pair; this gives 7 mV for 24 ps at slow
xrgnn outp outn intn vss sg13_lv_nmos w=1.5u l=0.2u ng=1 $ matches xrgnp
xrgpp outn outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ only restores the high side, wider loads the outputs
xrgpn outp outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ matches xrgpp

* precharge
xpcon outn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ back to vdd well inside the low phase at slow; 0.4 to 0.8 um resolve within 1 ps of each other
xpcop outp clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ matches xpcon
xpcip intp clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as the outputs
xpcin intn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as the outputs

* Trim current. A segment biased at the inputs' own common mode feeds a steering pair
* into the integrating nodes. The segment runs at the input pair's current density and
* the steering pair at 1.5 times it, so the steering pair refers its gate difference to
* the input by a ratio that moves little from weak to strong inversion and over 0.6 to
* 0.8 V of common mode.
xcmp inp inmid vss rhigh w=0.5u l=73.5u b=0 m=1 $ 200 kohm; the two latches' dividers take 3 % off the preamp's DC gain
xcmn inn inmid vss rhigh w=0.5u l=73.5u b=0 m=1 $ matches xcmp
xcmc inmid vss cap_cmim w=8u l=8u $ 96 fF holds the segment gate against its own kick
xseg split inmid tail vss sg13_lv_nmos w=10u l=0.25u ng=8 $ reaches +-117 mV at fast where 6 um stopped at +-106 mV and 4 um at +-81 mV, but takes most of the tail from xinp and xinn, so the slicer's offset sigma rose from 16.8 to 18.9 mV at 0.2 V; 0.25 um flattens the step over common mode
xstp intp steerp split vss sg13_lv_nmos w=1.3u l=0.16u ng=4 $ narrower than the pair so the larger segment leaves the step at code 0 within 5 %; 0.16 um for the flattest step over the corners
xstn intn steern split vss sg13_lv_nmos w=1.3u l=0.16u ng=4 $ matches xstp

* trim bit complements
xbb0n tbar0 t0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ a few kohm against the 100 kohm ladder legs
xbb0p tbar0 t0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ twice the nmos
xbb1n tbar1 t1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as bit 0
xbb1p tbar1 t1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as bit 0
xbb2n tbar2 t2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as bit 0
xbb2p tbar2 t2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as bit 0
xbb3n tbar3 t3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as bit 0
xbb3p tbar3 t3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as bit 0
xbb4n tbar4 t4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as bit 0
xbb4p tbar4 t4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as bit 0
xbb5n tbar5 t5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as bit 0
xbb5p tbar5 t5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as bit 0

* trim bit buffers
xbt0n tbuf0 tbar0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as the complements, so both ladders see the same source resistance
xbt0p tbuf0 tbar0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ twice the nmos
xbt1n tbuf1 tbar1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as bit 0
xbt1p tbuf1 tbar1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as bit 0
xbt2n tbuf2 tbar2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as bit 0
xbt2p tbuf2 tbar2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as bit 0
xbt3n tbuf3 tbar3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as bit 0
xbt3p tbuf3 tbar3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as bit 0
xbt4n tbuf4 tbar4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as bit 0
xbt4p tbuf4 tbar4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as bit 0
xbt5n tbuf5 tbar5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as bit 0
xbt5p tbuf5 tbar5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as bit 0

* Ladder to steern. Bits 0 to 4 drive it true and the sign bit inverted, so the ladder
* reads the code plus 32 and the two's complement code needs no conversion.
xln0 tbuf0 rungn0 vss rhigh w=0.5u l=36.8u b=0 m=1 $ 2R, 100 kohm; the trim draws 20 uA from vdd at code 0 and up to 72 uA at full scale
xlnt vss rungn0 vss rhigh w=0.5u l=36.8u b=0 m=1 $ 2R termination
xln01 rungn0 rungn1 vss rhigh w=0.5u l=18.4u b=0 m=1 $ R, 50 kohm
xln1 tbuf1 rungn1 vss rhigh w=0.5u l=36.8u b=0 m=1 $ 2R
xln12 rungn1 rungn2 vss rhigh w=0.5u l=18.4u b=0 m=1 $ R
xln2 tbuf2 rungn2 vss rhigh w=0.5u l=36.8u b=0 m=1 $ 2R
xln23 rungn2 rungn3 vss rhigh w=0.5u l=18.4u b=0 m=1 $ R
xln3 tbuf3 rungn3 vss rhigh w=0.5u l=36.8u b=0 m=1 $ 2R
xln34 rungn3 rungn4 vss rhigh w=0.5u l=18.4u b=0 m=1 $ R
xln4 tbuf4 rungn4 vss rhigh w=0.5u l=36.8u b=0 m=1 $ 2R
xln45 rungn4 steern vss rhigh w=0.5u l=18.4u b=0 m=1 $ R
xln5 tbar5 steern vss rhigh w=0.5u l=36.8u b=0 m=1 $ 2R, sign bit inverted

* Ladder to steerp, driven by the complements. Its termination goes to vdd, which moves
* it half a step and puts code 0 at zero trim.
xlp0 tbar0 rungp0 vss rhigh w=0.5u l=36.8u b=0 m=1 $ 2R
xlpt vdd rungp0 vss rhigh w=0.5u l=36.8u b=0 m=1 $ 2R termination
xlp01 rungp0 rungp1 vss rhigh w=0.5u l=18.4u b=0 m=1 $ R
xlp1 tbar1 rungp1 vss rhigh w=0.5u l=36.8u b=0 m=1 $ 2R
xlp12 rungp1 rungp2 vss rhigh w=0.5u l=18.4u b=0 m=1 $ R
xlp2 tbar2 rungp2 vss rhigh w=0.5u l=36.8u b=0 m=1 $ 2R
xlp23 rungp2 rungp3 vss rhigh w=0.5u l=18.4u b=0 m=1 $ R
xlp3 tbar3 rungp3 vss rhigh w=0.5u l=36.8u b=0 m=1 $ 2R
xlp34 rungp3 rungp4 vss rhigh w=0.5u l=18.4u b=0 m=1 $ R
xlp4 tbar4 rungp4 vss rhigh w=0.5u l=36.8u b=0 m=1 $ 2R
xlp45 rungp4 steerp vss rhigh w=0.5u l=18.4u b=0 m=1 $ R
xlp5 tbuf5 steerp vss rhigh w=0.5u l=36.8u b=0 m=1 $ 2R, sign bit true

* steering bias
xatn steern center vss rhigh w=0.5u l=36.8u b=0 m=10 $ 10 parallel 2R take 1/6 of the ladder swing; 25 gave only +-44 mV at fast
xatp steerp center vss rhigh w=0.5u l=36.8u b=0 m=10 $ matches xatn
xcsn steern vss cap_cmim w=8u l=8u $ 96 fF holds the steering gates against the splitter's kick; 47 fF settled twice as fast but left 6.9 against 4.6 mV of residual on the offset bench
xcsp steerp vss cap_cmim w=8u l=8u $ matches xcsn
xcfd vdd center vss rhigh w=0.5u l=3.7u b=0 m=1 $ 10 kohm, about 20 uA for the stack and both ladders
xcs1 center center stack vss sg13_lv_nmos w=0.5u l=1u ng=1 $ two diodes hold the centre at 0.96 to 1.03 V over the corners; a vdd divider would move it with the supply and about double the step's spread
xcs2 stack stack vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ matches xcs1

.ends sa_latch
