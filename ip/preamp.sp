* Rail-to-rail preamp; the bias block draws 20 uA out of ibias
.subckt preamp inp inn outp outn ibias vdd vss

* Lim and Kwon, "Design of an asynchronous comparator for a 1.2 Gbps signal receiver",
* section II. Device names follow the paper; its single-ended output stage (mp8, mp9,
* mn12, mn13) is left out because clocked latches follow, and higher numbers are the
* additions.

* bias references
xmp19 ibias ibias vdd vdd sg13_lv_pmos w=17u l=0.5u ng=5 $ 0.85 um per uA, about 0.1 V of saturation voltage for the tails, which copy this density
xmp20 nbias ibias vdd vdd sg13_lv_pmos w=17u l=0.5u ng=5 $ 20 uA into the NMOS reference
xmn23 nbias nbias vss vss sg13_lv_nmos w=7.2u l=0.5u ng=2 $ 0.36 um per uA, the density of every NMOS mirror below

* PMOS input pair and its tail
xmp1 tailp ibias vdd vdd sg13_lv_pmos w=231u l=0.5u ng=58 $ 240 to 280 uA, the most the gain at the low end of the range repays
xmp4 boostp inn tailp tailp sg13_lv_pmos w=4.1u l=0.13u ng=2 $ shortest length for the most gm per fF; with xmn2 the input stays under 15 fF at fast
xmp5 boostn inp tailp tailp sg13_lv_pmos w=4.1u l=0.13u ng=2 $ matches xmp4

* NMOS input pair and its tail
xmn2 foldp inn tailn vss sg13_lv_nmos w=3.3u l=0.2u ng=1 $ 0.2 um has a 14 mV lower threshold than 0.18 um at slow cold, where the middle of the range runs short of gate voltage; longer puts the input over 15 fF
xmn3 foldn inp tailn vss sg13_lv_nmos w=3.3u l=0.2u ng=1 $ matches xmn2
xmn1 tailn switched vss vss sg13_lv_nmos w=165u l=0.5u ng=41 $ 1.83 times xmn14, as the switch hands over only 90 to 100 uA at slow

* Current switch. It takes the tail current off the PMOS pair as tailp rises with the
* common mode and hands it to the NMOS tail. The switch gate sits at vref, which
* follows vdd and the PMOS threshold, so the handover lands where both pairs still
* work. At 1.14 V neither pair has headroom in the middle of the range, and the tail
* runs into triode there.
xmp10 switched vref tailp tailp sg13_lv_pmos w=120u l=0.35u ng=30 $ wider takes current off the PMOS pair at slow cold before the NMOS pair can use it
xmn14 switched switched vss vss sg13_lv_nmos w=90u l=0.5u ng=23 $ takes the switched current
xmn28 vref nbias vss vss sg13_lv_nmos w=7.2u l=0.5u ng=2 $ 20 uA
xmp24 vref vref vdd vdd sg13_lv_pmos w=20u l=0.35u ng=5 $ vref 0.68 V at slow, 0.62 V at slow cold, 0.81 V at fast

* Current the pairs trade must not move the output common mode, so the switched
* current is put back into each boost node for the PMOS pair and into each folding
* node for the NMOS pair. The common-mode loop takes up the rest.
xmn15 pfoldcomp switched vss vss sg13_lv_nmos w=62u l=0.5u ng=16 $ three quarters of what the NMOS pair draws from each folding node
xmp11 pfoldcomp pfoldcomp vdd vdd sg13_lv_pmos w=18u l=0.25u ng=8 $ same density as the folding sources
xmp12 foldp pfoldcomp vdd vdd sg13_lv_pmos w=18u l=0.25u ng=8 $ low saturation voltage, as foldp sits only 0.24 V under vdd at slow
xmp13 foldn pfoldcomp vdd vdd sg13_lv_pmos w=18u l=0.25u ng=8 $ matches xmp12
xmn16 pboostcomp switched vss vss sg13_lv_nmos w=45u l=0.5u ng=12 $ half the switched current
xmp14 pboostcomp pboostcomp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 $ low density; the boost nodes sit near 0.3 V, so there is headroom to spare and the drains stay small
xmp15 boostp pboostcomp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 $ replaces what the PMOS pair no longer delivers to boostp
xmp16 boostn pboostcomp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 $ matches xmp15

* folding branch
xmp21 pfold pfold vdd vdd sg13_lv_pmos w=2.4u l=0.25u ng=2 $ 20 uA at the folding sources' density
xmn24 pfold nbias vss vss sg13_lv_nmos w=7.2u l=0.5u ng=2 $ 20 uA
xmp2 foldp pfold vdd vdd sg13_lv_pmos w=14.4u l=0.25u ng=6 $ 105 to 153 uA, so xmp6 still carries current when the DAC sets an outer threshold
xmp3 foldn pfold vdd vdd sg13_lv_pmos w=14.4u l=0.25u ng=6 $ matches xmp2
xmp6 outp vcasc foldp foldp sg13_lv_pmos w=16u l=0.18u ng=4 $ 89 to 162 uA; at half this width foldp moved with the signal and the folding sources, in triode at 1.14 V, took a third of the NMOS pair's current
xmp7 outn vcasc foldn foldn sg13_lv_pmos w=16u l=0.18u ng=4 $ matches xmp6
xmn25 vcasc nbias vss vss sg13_lv_nmos w=3.6u l=0.5u ng=1 $ 10 uA
xmp22 vcasc vcasc vdd vdd sg13_lv_pmos w=0.8u l=1u ng=1 $ long, holds foldp about 0.2 V under vdd

* summing and gain boost
xmn4 outp vboost boostp vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 68 to 138 uA; this current sets how far the DAC can pull the PMOS path
xmn5 outn vboost boostn vss sg13_lv_nmos w=4u l=0.13u ng=2 $ matches xmn4
xmp23 vboost ibias vdd vdd sg13_lv_pmos w=5.95u l=0.5u ng=2 $ 7 uA
xmn26 vboost vboost vboostlow vss sg13_lv_nmos w=0.36u l=0.13u ng=1 $ near xmn4's current density
xmn27 vboostlow vboostlow vss vss sg13_lv_nmos w=2u l=0.25u ng=1 $ puts the boost nodes 0.22 to 0.33 V under the outputs, so xmn4 and xmn6 stay saturated

* Output current sources. They carry most of the DAC's standing current into the
* outputs, so the folding nodes keep a small capacitance.
xmp25 outp psrc vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2 $ 72 to 96 uA, four times xmp27
xmp26 outn psrc vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2 $ matches xmp25
xmp27 psrc psrc vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 $ mirror input
xmn30 psrc nbias vss vss sg13_lv_nmos w=7.2u l=0.5u ng=2 $ 20 uA

* Load. A resistor from each output to a centre tap sets the gain, and the diodes and
* the mirror xmn6, xmn7 hang on the centre tap, where the differential signal cancels,
* so they act on the common mode alone.
xr1 outp loadc vss rppd w=0.5u l=3.7u b=0 m=1 $ 2.0 kohm; output pole near 1 GHz at slow, where the model's eye at the latches is widest
xr2 outn loadc vss rppd w=0.5u l=3.7u b=0 m=1 $ matches xr1
xmn8 loadc loadc vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 $ 6 to 18 uA through each resistor, which leaves xmn4 enough current for the DAC's top codes
xmn11 loadc loadc vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 $ matches xmn8
xmn6 boostp loadc vss vss sg13_lv_nmos w=1.2u l=0.25u ng=2 $ 22 to 62 uA, so the loop's sinks need less width
xmn7 boostn loadc vss vss sg13_lv_nmos w=1.2u l=0.25u ng=2 $ matches xmn6

* Cross-coupled pair (mn9, mn10 of the paper). Each half has its own tail, and xr5 with
* xc1 joins the sources. At low frequency xr5 degenerates the pair, so the loop gain
* stays at 0.08 to 0.12 and no hysteresis can arise. Above about 0.3 GHz xc1 shorts the
* sources, and the pair's negative conductance takes off part of the load's, which lifts
* the gain near 1 GHz without raising it at DC or peaking the response.
xmn9 outp outn ptailp vss sg13_lv_nmos w=1.4u l=0.13u ng=1 $ loop gain 0.25 to 0.29 with the sources shorted
xmn10 outn outp ptailn vss sg13_lv_nmos w=1.4u l=0.13u ng=1 $ matches xmn9
xmn29 ptailp nbias vss vss sg13_lv_nmos w=5.6u l=0.5u ng=2 $ 8 to 14 uA
xmn31 ptailn nbias vss vss sg13_lv_nmos w=5.6u l=0.5u ng=2 $ matches xmn29
xr5 ptailp ptailn vss rppd w=0.5u l=60u b=0 m=1 $ 31 kohm
xc1 ptailp ptailn cap_cmim w=3.5u l=3.5u $ 19 fF, zero with xr5 near 0.28 GHz; larger peaks the response at fs cold

* Output common mode. The sinks carry the PMOS pair's standing current with xmn6 and
* xmn7. Their gates are driven by a common-mode loop that holds the outputs near 0.57
* of vdd for the StrongARM's NMOS inputs.
xmn17 boostp vcmctrl vss vss sg13_lv_nmos w=21.8u l=0.25u ng=6 $ 83 to 210 uA as the common mode moves
xmn18 boostn vcmctrl vss vss sg13_lv_nmos w=21.8u l=0.25u ng=6 $ matches xmn17
xr3 vdd vcmref vss rppd w=0.5u l=82.4u b=0 m=1 $ 43 kohm
xr4 vcmref vss vss rppd w=0.5u l=109.2u b=0 m=1 $ 57 kohm
xmn19 cmdiode outp cmtail vss sg13_lv_nmos w=0.5u l=0.18u ng=1 $ senses the outputs directly; a resistive sense would load them
xmn20 cmdiode outn cmtail vss sg13_lv_nmos w=0.5u l=0.18u ng=1 $ matches xmn19
xmn21 vcmctrl vcmref cmtail vss sg13_lv_nmos w=1u l=0.18u ng=1 $ twice xmn19
xmp17 cmdiode cmdiode vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ mirror load
xmp18 vcmctrl cmdiode vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ matches xmp17
xmn22 cmtail nbias vss vss sg13_lv_nmos w=3.6u l=0.5u ng=1 $ 10 uA

.ends preamp
