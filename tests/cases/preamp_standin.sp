* Stand-in preamp with a second-order low-pass of known peaking, for the preamp bench's tests
.subckt preamp inp inn outp outn ibias vdd vss

* the two tails the bench reads
xmp1 ibias ibias vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xmn1 tailn tailn vss vss sg13_lv_nmos w=1u l=1u ng=1
rtail vdd tailn 100k

* Gain {drive} into a series RLC on each leg, taken across the capacitor. The damping
* resistor follows the input common mode, so Q moves across the sweep.
vmid mid vss 0.7
ep drivep mid inp inn {drive / 2}
en driven mid inp inn {-drive / 2}
bdp drivep lp i = v(drivep, lp) / ({r_damp} * (1 + {q_slope} * (v(inp) + v(inn) - 1.2)))
bdn driven ln i = v(driven, ln) / ({r_damp} * (1 + {q_slope} * (v(inp) + v(inn) - 1.2)))
lp lp outp 0.633n
ln ln outn 0.633n
cp outp vss 10p
cn outn vss 10p

* a small cross-coupled pair, whose loop gain on the RLC's low impedance is near 0
xmn9 outp outn ptailp vss sg13_lv_nmos w=0.3u l=2u ng=1
xmn10 outn outp ptailn vss sg13_lv_nmos w=0.3u l=2u ng=1

vtailp ptailp vss 0
vtailn ptailn vss 0

.ends preamp
