Back end on PRBS7 decisions: SR latches, decoders with each obs setting, demultiplexers, divider and clock buffer
.include ip/demux14.sp
.include bench/backend_stimulus.sp

vdd vdd 0 {vdd}

* clock buffer and the three latches on each rail
xclk ckp ckn ck0 ck180 vdd 0 clk_buf
clatch0 ck0 0 60f   $ three sa_latch clock inputs, 20 fF each by charge over swing
clatch180 ck180 0 60f   $ as clatch0

* divider
xdiv ck0 ck180 rst ck500e ck500eb ck500o ck500ob ck250 ck250b ck125 vdd 0 divider

* SR latches behind the StrongARM outputs
xsr_hi_e sb_hi_e rb_hi_e thi_e thi_eb vdd 0 sr_latch
xsr_mid_e sb_mid_e rb_mid_e tmid_e tmid_eb vdd 0 sr_latch
xsr_lo_e sb_lo_e rb_lo_e tlo_e tlo_eb vdd 0 sr_latch
xsr_hi_o sb_hi_o rb_hi_o thi_o thi_ob vdd 0 sr_latch
xsr_mid_o sb_mid_o rb_mid_o tmid_o tmid_ob vdd 0 sr_latch
xsr_lo_o sb_lo_o rb_lo_o tlo_o tlo_ob vdd 0 sr_latch
cthi_e thi_e 0 3f   $ wire-load estimate, decoder route
ctmid_e tmid_e 0 3f   $ wire-load estimate, decoder route
ctlo_e tlo_e 0 3f   $ wire-load estimate, decoder route
cthi_o thi_o 0 3f   $ wire-load estimate, decoder route
ctmid_o tmid_o 0 3f   $ wire-load estimate, decoder route
ctlo_o tlo_o 0 3f   $ wire-load estimate, decoder route

* decoders
xdec_e thi_e tmid_e tlo_e obs0 obs1 msb_e lsb_e vdd 0 therm2gray
xdec_o thi_o tmid_o tlo_o obs0 obs1 msb_o lsb_o vdd 0 therm2gray

* demultiplexers, symbols 0 2 4 6 even and 1 3 5 7 odd
xdmx_em msb_e ck500e ck500eb ck250 ck250b data0 data4 data8 data12 vdd 0 demux14
xdmx_el lsb_e ck500e ck500eb ck250 ck250b data1 data5 data9 data13 vdd 0 demux14
xdmx_om msb_o ck500o ck500ob ck250 ck250b data2 data6 data10 data14 vdd 0 demux14
xdmx_ol lsb_o ck500o ck500ob ck250 ck250b data3 data7 data11 data15 vdd 0 demux14

* logic inputs
cdata0 data0 0 5f   $ wire-load estimate, logic input and route
cdata1 data1 0 5f   $ wire-load estimate, logic input and route
cdata2 data2 0 5f   $ wire-load estimate, logic input and route
cdata3 data3 0 5f   $ wire-load estimate, logic input and route
cdata4 data4 0 5f   $ wire-load estimate, logic input and route
cdata5 data5 0 5f   $ wire-load estimate, logic input and route
cdata6 data6 0 5f   $ wire-load estimate, logic input and route
cdata7 data7 0 5f   $ wire-load estimate, logic input and route
cdata8 data8 0 5f   $ wire-load estimate, logic input and route
cdata9 data9 0 5f   $ wire-load estimate, logic input and route
cdata10 data10 0 5f   $ wire-load estimate, logic input and route
cdata11 data11 0 5f   $ wire-load estimate, logic input and route
cdata12 data12 0 5f   $ wire-load estimate, logic input and route
cdata13 data13 0 5f   $ wire-load estimate, logic input and route
cdata14 data14 0 5f   $ wire-load estimate, logic input and route
cdata15 data15 0 5f   $ wire-load estimate, logic input and route
cck250 ck250 0 5f   $ wire-load estimate, logic input and route
cck125 ck125 0 10f   $ wire-load estimate, logic clock root

.control
tran 20p 26n

* the count is made from this file by scripts/backend.py
set wr_singlescale
set wr_vecnames
wrdata backend.txt v(vdd) v(ck125) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(data10) v(data11) v(data12) v(data13) v(data14) v(data15)

* first-stage timing, from the decoder outputs and the ck500 pins
wrdata first_stage.txt v(vdd) v(msb_e) v(lsb_e) v(msb_o) v(lsb_o) v(ck500e) v(ck500eb) v(ck500o) v(ck500ob)
.endc

.end
