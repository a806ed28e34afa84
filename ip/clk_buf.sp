* 1 GHz clock buffer for the 0 and 180 degree rails

.subckt clk_buf ckp ckn ck0 ck180 vdd vss

* input stage
xipn n0 ckp vss vss sg13_lv_nmos w=3.5u l=0.13u ng=4 $ about 14 fF on the 50 ohm source, under 1 ps; sets the delay through the buffer, on which the lane's sampling phase was centred
xipp n0 ckp vdd vdd sg13_lv_pmos w=6.3u l=0.13u ng=4 $ 1.8 times the nmos, paired with the driver ratio for 50 % duty at every corner
xinn n180 ckn vss vss sg13_lv_nmos w=3.5u l=0.13u ng=4 $ mirror of the ckp side
xinp n180 ckn vdd vdd sg13_lv_pmos w=6.3u l=0.13u ng=4 $ mirror of the ckp side

* phase lock between the halves
xxan n180 n0 vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1 $ half the input stage, halves a skew between ckp and ckn
xxap n180 n0 vdd vdd sg13_lv_pmos w=3.15u l=0.13u ng=1 $ same ratio as the input stage
xxbn n0 n180 vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1 $ mirror of the other coupling inverter
xxbp n0 n180 vdd vdd sg13_lv_pmos w=3.15u l=0.13u ng=1 $ mirror of the other coupling inverter

* rail drivers
xopn ck0_drive n0 vss vss sg13_lv_nmos w=14u l=0.13u ng=8 $ 62 ps edges (20 to 80 %) at the far slicer at slow, into 94 fF of rail and about 60 fF of pins
xopp ck0_drive n0 vdd vdd sg13_lv_pmos w=21.6u l=0.13u ng=12 $ 1.54 times the nmos, duty error under 0.4 % at every corner
xonn ck180_drive n180 vss vss sg13_lv_nmos w=14u l=0.13u ng=8 $ mirror of the ck0 driver
xonp ck180_drive n180 vdd vdd sg13_lv_pmos w=21.6u l=0.13u ng=12 $ mirror of the ck0 driver

* Rail wire-load estimate. Each rail is Metal4, 1 um wide, with a vss shield 2 um away on either
* side: 0.128 fF and 0.103 ohm per um from the kit's Magic rules at high R and C (9.7 aF/um2 to
* substrate, 32.0 aF/um fringe and 27.3 aF/um to each shield per edge, fringe not reduced for the
* shields). From the driver it runs 20 um past the divider, then 153 um to each slicer in turn
* (lo, mid, hi). A slicer's clock pin sits 92 um from the rail, reached by a Metal3 stub 0.5 um
* wide (19 ohm, 10.8 fF). The far slicer's pins are ck0 and ck180, about 5 ps after the driver.
* Pin loads are not included, since every user of clk_buf connects its own slicers or latches.
rr0a ck0_drive ck0_div 2.1 $ wire-load estimate, 20 um of rail to the divider
rr0b ck0_div ck0_rail_lo 15.8 $ wire-load estimate, 153 um of rail to the lo slicer
rr0c ck0_rail_lo ck0_rail_mid 15.8 $ wire-load estimate, 153 um of rail to the mid slicer
rr0d ck0_rail_mid ck0_rail_hi 15.8 $ wire-load estimate, 153 um of rail to the hi slicer
rs0lo ck0_rail_lo ck0_lo 19 $ wire-load estimate, stub to the lo slicer's pin
rs0mid ck0_rail_mid ck0_mid 19 $ wire-load estimate, stub to the mid slicer's pin
rs0hi ck0_rail_hi ck0 19 $ wire-load estimate, stub to the hi slicer's pin
cw0drive ck0_drive vss 1.3f $ wire-load estimate, half of the 20 um to the divider
cw0div ck0_div vss 11.1f $ wire-load estimate, half of each rail section beside the divider
cw0rlo ck0_rail_lo vss 25f $ wire-load estimate, half of each rail section and of the stub
cw0rmid ck0_rail_mid vss 25f $ wire-load estimate, half of each rail section and of the stub
cw0rhi ck0_rail_hi vss 15.2f $ wire-load estimate, half of the last rail section and of the stub
cw0lo ck0_lo vss 5.4f $ wire-load estimate, half of the stub
cw0mid ck0_mid vss 5.4f $ wire-load estimate, half of the stub
cw0hi ck0 vss 5.4f $ wire-load estimate, half of the stub
rr180a ck180_drive ck180_div 2.1 $ wire-load estimate, as the ck0 rail
rr180b ck180_div ck180_rail_lo 15.8 $ wire-load estimate, as the ck0 rail
rr180c ck180_rail_lo ck180_rail_mid 15.8 $ wire-load estimate, as the ck0 rail
rr180d ck180_rail_mid ck180_rail_hi 15.8 $ wire-load estimate, as the ck0 rail
rs180lo ck180_rail_lo ck180_lo 19 $ wire-load estimate, as the ck0 rail
rs180mid ck180_rail_mid ck180_mid 19 $ wire-load estimate, as the ck0 rail
rs180hi ck180_rail_hi ck180 19 $ wire-load estimate, as the ck0 rail
cw180drive ck180_drive vss 1.3f $ wire-load estimate, as the ck0 rail
cw180div ck180_div vss 11.1f $ wire-load estimate, as the ck0 rail
cw180rlo ck180_rail_lo vss 25f $ wire-load estimate, as the ck0 rail
cw180rmid ck180_rail_mid vss 25f $ wire-load estimate, as the ck0 rail
cw180rhi ck180_rail_hi vss 15.2f $ wire-load estimate, as the ck0 rail
cw180lo ck180_lo vss 5.4f $ wire-load estimate, as the ck0 rail
cw180mid ck180_mid vss 5.4f $ wire-load estimate, as the ck0 rail
cw180hi ck180 vss 5.4f $ wire-load estimate, as the ck0 rail

.ends clk_buf
