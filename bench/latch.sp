Latch resolve time, clock edge to SR output, for +-20 mV at the slicer input
.include ip/preamp.sp
.include ip/thr_dac.sp
.include ip/sa_latch.sp
.include ip/sr_latch.sp
.include ip/clk_buf.sp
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

* Clocks through clk_buf, with the slicer under test at the far end of both rails. The other two
* slicers' pins and the divider's hang on inner nets of clk_buf's rail estimate, reached by the
* names that ngspice gives them when it flattens xclk. The source leads by the 137 ps that clk_buf
* takes at slow, so ck0 crosses vdd/2 at the slicer 250 ps after an input change, as it did when
* the bench drove the slicer directly.
vckp ckpsrc 0 pulse(0 {vdd} 0.343n 40p 40p 460p 1n)
vckn cknsrc 0 pulse({vdd} 0 0.343n 40p 40p 460p 1n)
rckp ckpsrc ckp 50
rckn cknsrc ckn 50
xclk ckp ckn ck0 ck180 vdd 0 clk_buf
cpin0lo xclk.ck0_lo 0 19.4f $ lo slicer's ck0 pin, 17.8 to 19.4 fF by charge over swing, extracted slicer
cpin0mid xclk.ck0_mid 0 19.4f $ mid slicer's ck0 pin, as cpin0lo
cpin0div xclk.ck0_div 0 6f $ divider's ck0 gates, 2.8 to 3.0 fF by charge over swing, and its own 3 fF wire
cpin180lo xclk.ck180_lo 0 19.4f $ lo slicer's ck180 pin, as cpin0lo
cpin180mid xclk.ck180_mid 0 19.4f $ mid slicer's ck180 pin, as cpin0lo
cpin180div xclk.ck180_div 0 6f $ divider's ck180 gates, as cpin0div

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

* delay through clk_buf and the slowest 20 to 80 % edge at the slicer's pins
.meas tran buffer_delay trig v(ckp) val={vdd/2} rise=9 targ v(ck0) val={vdd/2} rise=9
.meas tran ck0_rise trig v(ck0) val={0.2 * vdd} rise=9 targ v(ck0) val={0.8 * vdd} rise=9
.meas tran ck0_fall trig v(ck0) val={0.8 * vdd} fall=9 targ v(ck0) val={0.2 * vdd} fall=9
.meas tran ck180_rise trig v(ck180) val={0.2 * vdd} rise=9 targ v(ck180) val={0.8 * vdd} rise=9
.meas tran ck180_fall trig v(ck180) val={0.8 * vdd} fall=9 targ v(ck180) val={0.2 * vdd} fall=9
.meas tran edge_ps param='1e12 * max(max(ck0_rise, ck0_fall), max(ck180_rise, ck180_fall))'

.end
