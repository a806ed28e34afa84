* Stand-in preamp with a known hysteresis, for the preamp bench's up and down sweeps
.subckt preamp inp inn outp outn ibias vdd vss

* the two tails the bench reads
xmp1 ibias ibias vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xmn1 tailn tailn vss vss sg13_lv_nmos w=1u l=1u ng=1
rtail vdd tailn 100k

* State s = tanh(g (vin - offset) + f s) on a 1 ohm resistor. With f > 1 it folds at
* s = +-sqrt(1 - 1/f), so the output jumps there, g apart in input for each unit of the
* fold's (atanh(s) - f s).
bstate 0 state i = tanh({gain_h} * (v(inp, inn) - {offset_h}) + {feedback} * v(state))
rstate state 0 1
vmid mid vss 0.7
ep outp mid state 0 {drive * 0.1}
en outn mid state 0 {-drive * 0.1}

* A small pair on the ideal outputs, where the bench looks for mn9 and mn10. Its gates sit on
* a fixed bias, so its currents stay equal on either branch of the fold.
vpairbias pairbias vss 0.5
xmn9 outp pairbias ptailp vss sg13_lv_nmos w=0.3u l=2u ng=1
xmn10 outn pairbias ptailn vss sg13_lv_nmos w=0.3u l=2u ng=1

vtailp ptailp vss 0
vtailn ptailn vss 0

.ends preamp
