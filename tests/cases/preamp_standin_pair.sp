* Stand-in preamp whose load is a cross-coupled pair beside diodes {ratio} times its size,
* for the loop gain of the preamp bench
.subckt preamp inp inn outp outn ibias vdd vss

* the two tails the bench reads
xmp1 ibias ibias vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xmn1 tailn tailn vss vss sg13_lv_nmos w=1u l=1u ng=1
rtail vdd tailn 100k

* The diodes and the pair share each output's current at the same gate and drain voltage,
* so the pair's gm is 1/ratio of the diodes' and its loop gain is close to 1/ratio.
gp outp vss inp inn 0.1m
gn outn vss inn inp 0.1m
ip vdd outp {100u * (1 + ratio)}
in vdd outn {100u * (1 + ratio)}
xmd1 outp outp vss vss sg13_lv_nmos w=4u l=2u ng=1 m={ratio}
xmd2 outn outn vss vss sg13_lv_nmos w=4u l=2u ng=1 m={ratio}
xmn9 outp outn ptailp vss sg13_lv_nmos w=4u l=2u ng=1
xmn10 outn outp ptailn vss sg13_lv_nmos w=4u l=2u ng=1

vtailp ptailp vss 0
vtailn ptailn vss 0

.ends preamp
