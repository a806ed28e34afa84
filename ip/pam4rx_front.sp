* PAM4 receiver front end, pads to the two Gray-coded streams of each phase

.subckt pam4rx_front padp padn ckp ckn iref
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
+ msb_e lsb_e msb_o lsb_o ck0 ck180 vdd vss

* pads and termination
xpadp padp vdd vss rx_pad
xpadn padn vdd vss rx_pad
xterm padp padn vss rx_term

* equaliser
xctle padp padn prep pren vss ctle
cprep prep vss 10f   $ wire-load estimate, CTLE to three preamps
cpren pren vss 10f   $ wire-load estimate

* bias
xbias iref ipre_hi ipre_mid ipre_lo idac_hi idac_mid idac_lo vdd vss bias

* clocks
xclk ckp ckn ck0 ck180 vdd vss clk_buf

* slicers
xslice_hi prep pren ck0 ck180
+ trim_hi_e0 trim_hi_e1 trim_hi_e2 trim_hi_e3 trim_hi_e4 trim_hi_e5
+ trim_hi_o0 trim_hi_o1 trim_hi_o2 trim_hi_o3 trim_hi_o4 trim_hi_o5
+ thr_hi0 thr_hi1 thr_hi2 thr_hi3 thr_hi4 thr_hi5 thr_hi6 thr_hi7
+ t_hi_e t_hi_eb t_hi_o t_hi_ob ipre_hi idac_hi vdd vss slicer
xslice_mid prep pren ck0 ck180
+ trim_mid_e0 trim_mid_e1 trim_mid_e2 trim_mid_e3 trim_mid_e4 trim_mid_e5
+ trim_mid_o0 trim_mid_o1 trim_mid_o2 trim_mid_o3 trim_mid_o4 trim_mid_o5
+ thr_mid0 thr_mid1 thr_mid2 thr_mid3 thr_mid4 thr_mid5 thr_mid6 thr_mid7
+ t_mid_e t_mid_eb t_mid_o t_mid_ob ipre_mid idac_mid vdd vss slicer
xslice_lo prep pren ck0 ck180
+ trim_lo_e0 trim_lo_e1 trim_lo_e2 trim_lo_e3 trim_lo_e4 trim_lo_e5
+ trim_lo_o0 trim_lo_o1 trim_lo_o2 trim_lo_o3 trim_lo_o4 trim_lo_o5
+ thr_lo0 thr_lo1 thr_lo2 thr_lo3 thr_lo4 thr_lo5 thr_lo6 thr_lo7
+ t_lo_e t_lo_eb t_lo_o t_lo_ob ipre_lo idac_lo vdd vss slicer

* decoders
xdec_e t_hi_e t_mid_e t_lo_e obs0 obs1 msb_e lsb_e vdd vss therm2gray
xdec_o t_hi_o t_mid_o t_lo_o obs0 obs1 msb_o lsb_o vdd vss therm2gray

.ends pam4rx_front
