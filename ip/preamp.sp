* Rail-to-rail preamp; the bias block draws 20 uA out of ibias
.subckt preamp inp inn outp outn ibias vdd vss

* Lim and Kwon, "Design of an asynchronous comparator for a 1.2 Gbps signal receiver",
* section II. Device names follow the paper; its single-ended output stage (mp8, mp9,
* mn12, mn13) is left out because clocked latches follow, and so is its cross-coupled pair
* (mn9, mn10), which on a resistive load only trades bandwidth for gain; higher numbers are
* the additions.

* bias references
xmp19 ibias ibias vdd vdd sg13_lv_pmos w=17u l=0.5u ng=5 $ 0.85 um per uA, about 0.1 V of saturation voltage for the tails; every PMOS mirror below copies this density
xmp20 nbias ibias vdd vdd sg13_lv_pmos w=17u l=0.5u ng=5 $ 20 uA into the NMOS reference
xmn23 nbias nbias vss vss sg13_lv_nmos w=7.2u l=0.5u ng=2 $ 0.36 um per uA, the density of every NMOS mirror below

* PMOS input pair and its tail
xmp1 tailp ibias vdd vdd sg13_lv_pmos w=212u l=0.5u ng=54 $ 250 uA; 200 uA cost 0.4 dB of gain at 1 GHz at slow
xmp4 boostp inn tailp tailp sg13_lv_pmos w=3.9u l=0.13u ng=2 $ against 0.18 um, 0.13 um has 23 % more gm and 28 % less gate capacitance at 75 uA; 3.9 um with xmn2 keeps the input under 15 fF
xmp5 boostn inp tailp tailp sg13_lv_pmos w=3.9u l=0.13u ng=2 $ matches xmp4

* NMOS input pair and its tail
xmn2 foldp inn tailn vss sg13_lv_nmos w=3.5u l=0.18u ng=1 $ against 0.25 um, 0.18 um has 13 % more gm and 24 % less gate capacitance at 75 uA; the wider of the two pairs, as it carries the middle of the range at slow cold
xmn3 foldn inp tailn vss sg13_lv_nmos w=3.5u l=0.18u ng=1 $ matches xmn2
xmn1 tailn switched vss vss sg13_lv_nmos w=120u l=0.5u ng=30 $ 1.33 times xmn14 lifts the NMOS end of the range; 1.25 left sf cold at 2.6 dB of spread, 1.42 put fast at 2.4 dB

* Current switch. It takes the tail current off the PMOS pair as tailp rises with the
* common mode and hands it to the NMOS tail. The switch gate sits at vref, which
* follows vdd and the PMOS threshold, so the handover lands where both pairs still
* work. Near vdd the tail runs out of headroom and the NMOS pair gets 115 to 170 uA.
xmp10 switched vref tailp tailp sg13_lv_pmos w=120u l=0.35u ng=30 $ 140 um and 100 um both gave 2.85 dB of spread at slow cold, against 2.7 dB
xmn14 switched switched vss vss sg13_lv_nmos w=90u l=0.5u ng=23 $ takes the switched current
xmn28 vref nbias vss vss sg13_lv_nmos w=7.2u l=0.5u ng=2 $ 20 uA
xmp24 vref vref vdd vdd sg13_lv_pmos w=20u l=0.35u ng=5 $ vref 0.67 V at slow, 0.61 V at slow cold, 0.81 V at fast; held at 0.55 V or 0.75 V the slow spread passed 4 dB

* Current the pairs trade must not move the output common mode, so the switched
* current is put back, half of it into each boost node for the PMOS pair and half
* into each folding node for the NMOS pair. The common-mode loop takes up the rest.
xmn15 pfoldcomp switched vss vss sg13_lv_nmos w=45u l=0.5u ng=12 $ half the switched current
xmp11 pfoldcomp pfoldcomp vdd vdd sg13_lv_pmos w=15u l=0.5u ng=4 $ same density as the folding sources
xmp12 foldp pfoldcomp vdd vdd sg13_lv_pmos w=15u l=0.5u ng=4 $ replaces what the NMOS pair draws from foldp
xmp13 foldn pfoldcomp vdd vdd sg13_lv_pmos w=15u l=0.5u ng=4 $ matches xmp12
xmn16 pboostcomp switched vss vss sg13_lv_nmos w=45u l=0.5u ng=12 $ half the switched current
xmp14 pboostcomp pboostcomp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 $ low density; the boost nodes sit near 0.3 V, so there is headroom to spare and the drains stay small
xmp15 boostp pboostcomp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 $ replaces what the PMOS pair no longer delivers to boostp
xmp16 boostn pboostcomp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 $ matches xmp15

* folding branch
xmp21 pfold pfold vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=1 $ 20 uA at 0.12 um per uA
xmn24 pfold nbias vss vss sg13_lv_nmos w=7.2u l=0.5u ng=2 $ 20 uA
xmp2 foldp pfold vdd vdd sg13_lv_pmos w=18.6u l=0.5u ng=5 $ 155 uA at a seventh of the tail density; 135 uA left xmn4 too little current for the DAC's top codes; foldp has 0.3 V to vdd and its capacitance sets the NMOS path's pole
xmp3 foldn pfold vdd vdd sg13_lv_pmos w=18.6u l=0.5u ng=5 $ matches xmp2
xmp6 outp vcasc foldp foldp sg13_lv_pmos w=8u l=0.18u ng=2 $ at 4 um it needed 0.82 V of Vsg at 100 uA at slow, which pushed foldp up into the sources' triode region
xmp7 outn vcasc foldn foldn sg13_lv_pmos w=8u l=0.18u ng=2 $ matches xmp6
xmn25 vcasc nbias vss vss sg13_lv_nmos w=3.6u l=0.5u ng=1 $ 10 uA
xmp22 vcasc vcasc vdd vdd sg13_lv_pmos w=0.35u l=1u ng=1 $ narrow and long, holds foldp 0.29 to 0.33 V under vdd

* summing and gain boost
xmn4 outp vboost boostp vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 44 to 89 uA; this current sets how far the DAC can pull the PMOS path
xmn5 outn vboost boostn vss sg13_lv_nmos w=4u l=0.13u ng=2 $ matches xmn4
xmp23 vboost ibias vdd vdd sg13_lv_pmos w=5.95u l=0.5u ng=2 $ 7 uA
xmn26 vboost vboost vboostlow vss sg13_lv_nmos w=0.62u l=0.13u ng=1 $ copy of xmn4 at its current density
xmn27 vboostlow vboostlow vss vss sg13_lv_nmos w=2u l=0.25u ng=1 $ puts the boost nodes 0.25 to 0.36 V under the outputs, so xmn4 stays saturated and xmn6 nearly so at fs hot; 3.9 um left xmn6 40 mV into triode there

* Load. A resistor from each output to a centre tap sets the gain, which stays flat up
* to the output pole. The diodes and the mirror xmn6, xmn7 hang on the centre tap, where
* the differential signal cancels, so they act on the common mode alone. Taking the
* mirror's gate from the outputs through a resistor makes the load inductive, and the
* preamp then peaks by up to 5 dB at fast.
xr1 outp loadc vss rppd w=0.5u l=5.2u b=0 m=1 $ 2.7 kohm against about 40 fF on each output puts the pole at 1.1 to 1.6 GHz; 3.3 kohm gave 0.7 dB more at 1 GHz but narrowed the outer slicers' windows
xr2 outn loadc vss rppd w=0.5u l=5.2u b=0 m=1 $ matches xr1
xmn8 loadc loadc vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 $ 7 to 20 uA through each resistor; at 25 uA the resistors took that much from xmn4 and the DAC reached only 73 mV at 0.2 V
xmn11 loadc loadc vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 $ matches xmn8
xmn6 boostp loadc vss vss sg13_lv_nmos w=1.7u l=0.25u ng=2 $ 5.4 times xmn8, 37 to 100 uA, so the loop's sinks need less width
xmn7 boostn loadc vss vss sg13_lv_nmos w=1.7u l=0.25u ng=2 $ matches xmn6

* Output common mode. The sinks carry the PMOS pair's standing current with xmn6 and
* xmn7. Their gates are driven by a common-mode loop that holds the outputs near 0.57
* of vdd for the StrongARM's NMOS inputs.
xmn17 boostp vcmctrl vss vss sg13_lv_nmos w=18.2u l=0.25u ng=5 $ 25 to 145 uA as the common mode moves
xmn18 boostn vcmctrl vss vss sg13_lv_nmos w=18.2u l=0.25u ng=5 $ matches xmn17
xr3 vdd vcmref vss rppd w=0.5u l=82.4u b=0 m=1 $ 43 kohm
xr4 vcmref vss vss rppd w=0.5u l=109.2u b=0 m=1 $ 57 kohm
xmn19 cmdiode outp cmtail vss sg13_lv_nmos w=0.5u l=0.18u ng=1 $ senses the outputs directly; a resistive sense cost 0.4 to 0.6 dB of gain to its capacitance
xmn20 cmdiode outn cmtail vss sg13_lv_nmos w=0.5u l=0.18u ng=1 $ matches xmn19
xmn21 vcmctrl vcmref cmtail vss sg13_lv_nmos w=1u l=0.18u ng=1 $ twice xmn19
xmp17 cmdiode cmdiode vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ mirror load
xmp18 vcmctrl cmdiode vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ matches xmp17
xmn22 cmtail nbias vss vss sg13_lv_nmos w=3.6u l=0.5u ng=1 $ 10 uA

.ends preamp
