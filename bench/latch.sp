Latch resolve time, clock edge to SR output, for +-20 mV at the slicer input
.include ip/preamp.sp
.include ip/thr_dac.sp
.include ip/sa_latch.sp
.include ip/sr_latch.sp
.include ip/bias.sp
.include ip/slicer.sp
.include ip/therm2gray.sp

vdd vdd 0 {vdd}

* KLU factors the extracted slicer's coupling capacitors 2.4 times faster than the default
* solver
.options klu

* bias from the 20 uA reference
iref vdd iref 20u
xbias iref ipre_hi ipre_mid ipre_lo idac_hi idac_mid idac_lo vdd 0 bias

* clocks, full swing through 50 ohm
vck0 ck0src 0 pulse(0 {vdd} 0.48n 40p 40p 460p 1n)
vck180 ck180src 0 pulse({vdd} 0 0.48n 40p 40p 460p 1n)
rck0 ck0src ck0 50
rck180 ck180src ck180 50

* Input at the corner's common mode, +20 mV from 0.25 ns and -20 mV from 1.25 ns, every
* 2 ns. Each latch then sees the two polarities on alternate samples, and every change
* lands 250 ps after an odd sample and 250 ps before an even one.
vinp srcp 0 pulse({vcm - 0.01} {vcm + 0.01} 0.23n 40p 40p 960p 2n)
vinn srcn 0 pulse({vcm + 0.01} {vcm - 0.01} 0.23n 40p 40p 960p 2n)
rinp srcp inp 400
rinn srcn inn 400

* slicer at threshold and trim codes 0
xslice inp inn ck0 ck180 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ qe qeb qo qob ipre_mid idac_mid vdd 0 slicer

* Loads: each phase's decoder, on its heaviest input (thi), and the route to it
xdece qe 0 0 0 0 dece_msb dece_lsb vdd 0 therm2gray
xdeco qo 0 0 0 0 deco_msb deco_lsb vdd 0 therm2gray
cqe qe 0 3f $ wire-load estimate, route to the decoder
cqo qo 0 3f $ wire-load estimate, route to the decoder

.tran 5p 10.6n

* The first eight cycles let the bias and SR latches settle. Each delay runs from the
* latch's own clock pin crossing vdd/2 to its q crossing vdd/2.
.meas tran even_rise trig v(ck0) val={vdd/2} rise=9 targ v(qe) val={vdd/2} rise=1 td=8.5n
.meas tran even_fall trig v(ck0) val={vdd/2} rise=10 targ v(qe) val={vdd/2} fall=1 td=9.5n
.meas tran odd_rise trig v(ck180) val={vdd/2} rise=9 targ v(qo) val={vdd/2} rise=1 td=9n
.meas tran odd_fall trig v(ck180) val={vdd/2} rise=10 targ v(qo) val={vdd/2} fall=1 td=10n
.meas tran resolve_ps param='1e12 * max(max(even_rise, even_fall), max(odd_rise, odd_fall))'

.end
