* receiver top, pads to sixteen 250 Mb/s outputs

.subckt pam4rx_afe padp padn ckp ckn rst iref
+ trim_hi_e0 trim_hi_e1 trim_hi_e2 trim_hi_e3 trim_hi_e4 trim_hi_e5
+ trim_hi_o0 trim_hi_o1 trim_hi_o2 trim_hi_o3 trim_hi_o4 trim_hi_o5
+ trim_mid_e0 trim_mid_e1 trim_mid_e2 trim_mid_e3 trim_mid_e4 trim_mid_e5
+ trim_mid_o0 trim_mid_o1 trim_mid_o2 trim_mid_o3 trim_mid_o4 trim_mid_o5
+ trim_lo_e0 trim_lo_e1 trim_lo_e2 trim_lo_e3 trim_lo_e4 trim_lo_e5
+ trim_lo_o0 trim_lo_o1 trim_lo_o2 trim_lo_o3 trim_lo_o4 trim_lo_o5
+ thr_hi0 thr_hi1 thr_hi2 thr_hi3 thr_hi4 thr_hi5 thr_hi6 thr_hi7
+ thr_mid0 thr_mid1 thr_mid2 thr_mid3 thr_mid4 thr_mid5 thr_mid6 thr_mid7
+ thr_lo0 thr_lo1 thr_lo2 thr_lo3 thr_lo4 thr_lo5 thr_lo6 thr_lo7
+ obs0 obs1
+ data0 data1 data2 data3 data4 data5 data6 data7
+ data8 data9 data10 data11 data12 data13 data14 data15
+ ck250 ck125 vdd vss

xfront padp padn ckp ckn iref
+ trim_hi_e0 trim_hi_e1 trim_hi_e2 trim_hi_e3 trim_hi_e4 trim_hi_e5
+ trim_hi_o0 trim_hi_o1 trim_hi_o2 trim_hi_o3 trim_hi_o4 trim_hi_o5
+ trim_mid_e0 trim_mid_e1 trim_mid_e2 trim_mid_e3 trim_mid_e4 trim_mid_e5
+ trim_mid_o0 trim_mid_o1 trim_mid_o2 trim_mid_o3 trim_mid_o4 trim_mid_o5
+ trim_lo_e0 trim_lo_e1 trim_lo_e2 trim_lo_e3 trim_lo_e4 trim_lo_e5
+ trim_lo_o0 trim_lo_o1 trim_lo_o2 trim_lo_o3 trim_lo_o4 trim_lo_o5
+ thr_hi0 thr_hi1 thr_hi2 thr_hi3 thr_hi4 thr_hi5 thr_hi6 thr_hi7
+ thr_mid0 thr_mid1 thr_mid2 thr_mid3 thr_mid4 thr_mid5 thr_mid6 thr_mid7
+ thr_lo0 thr_lo1 thr_lo2 thr_lo3 thr_lo4 thr_lo5 thr_lo6 thr_lo7
+ obs0 obs1
+ msb_e lsb_e msb_o lsb_o ck0 ck180 vdd vss pam4rx_front

* divided clocks
xdiv ck0 ck180 rst ck500e ck500eb ck500o ck500ob ck250 ck250b ck125 vdd vss divider

* demultiplexers, symbols 0 2 4 6 even and 1 3 5 7 odd
xdmx_em msb_e ck500e ck500eb ck250 ck250b data0 data4 data8 data12 vdd vss demux14
xdmx_el lsb_e ck500e ck500eb ck250 ck250b data1 data5 data9 data13 vdd vss demux14
xdmx_om msb_o ck500o ck500ob ck250 ck250b data2 data6 data10 data14 vdd vss demux14
xdmx_ol lsb_o ck500o ck500ob ck250 ck250b data3 data7 data11 data15 vdd vss demux14

.ends pam4rx_afe
