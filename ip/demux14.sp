* 1:4 demultiplexer for one 1 Gb/s stream, dff leaves only

.subckt demux14 d ck500 ck500b ck250 ck250b q0 q1 q2 q3 vdd vss

* ck500 must rise after a decision at the latch's 500 ps limit has passed the decoder, 790 ps
* after the latch edge of the stream at slow, and before the next decision can follow, 1240 ps
* after it at fast. The even streams take ck500e and ck500eb and the odd streams ck500o and
* ck500ob.

* 1:2 at 500 MHz
xfirst d ck500 first vdd vss dff
xsecond d ck500b second vdd vss dff
xalign first ck500b early vdd vss dff

* 1:2 at 250 MHz
xhold0 early ck250b held0 vdd vss dff
xhold1 second ck250b held1 vdd vss dff

* output rank
xout0 held0 ck250 q0 vdd vss dff
xout1 held1 ck250 q1 vdd vss dff
xout2 early ck250 q2 vdd vss dff
xout3 second ck250 q3 vdd vss dff

.ends demux14
