* NAND SR latch behind the StrongARM

.subckt sr_latch sb rb q qb vdd vss

* q side
xqps q sb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ drives the 3 fF decoder input; 1 um doubled the history in the StrongARM's trip point
xqpf q qb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ as xqps
xqns qx sb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ set input at the bottom, it is settled before qb moves; the StrongARM's winning side is still near 0.7 V then at slow, and 0.3 um left q falling 40 ps later
xqnf q qb qx vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ late input nearest the output; the other order left over 20 mV of history in the trip point

* qb side
xbps qb rb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ matches xqps
xbpf qb q vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ matches xqpf
xbns qbx rb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ matches xqns
xbnf qb q qbx vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ matches xqnf

.ends sr_latch
