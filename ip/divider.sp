* divide by 2, 4 and 8 from the 0 and 180 degree rails, with asynchronous reset

.subckt divider ck0 ck180 rst ck500e ck500eb ck500o ck500ob ck250 ck250b ck125 vdd vss

* reset inverse
xrbn rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static gates only, no timing
xrbp rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the nmos

* The half-rate toggle is built once for each polarity, so every ck500 pin is the same five
* stages (pass gate, nand or nor, three inverters) from its rail edge. Those stages set where
* the first demultiplexer stage samples, 710 to 950 ps after the latch edge of its stream.

* half-rate master, open while ck0 is low
xamtn sqb ck180 am1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ sized with the output inverters for the sampling point
xamtp sqb ck0 am1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ as the nmos for a full-swing am1
xbmtn sq ck180 bm1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ twin of the am1 gate
xbmtp sq ck0 bm1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ twin of the am1 gate
xamap mq am1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ nand with rstb, mq is high in reset
xambp mq rstb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ nand with rstb
xaman mq am1 amx vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ two-high stack, falls within 5 ps of the nor output
xambn amx rstb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ two-high stack, as xaman
xbmap bmy rst vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 $ nor with rst, mqb is low in reset; two-high stack
xbmbp mqb bm1 bmy vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 $ two-high stack, as xbmap
xbman mqb bm1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ sets the ck500e rising edge with xen
xbmbn mqb rst vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as xbman
xamkn mqb ck0 am1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, holds am1 from the other polarity
xamkp mqb ck180 am1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, holds am1 from the other polarity
xbmkn mq ck0 bm1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, holds bm1 from the other polarity
xbmkp mq ck180 bm1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, holds bm1 from the other polarity

* half-rate slave, open while ck0 is high
xastn mq ck0 as1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ as the master gates, so both phases have the same delay
xastp mq ck180 as1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ as the master gates
xbstn mqb ck0 bs1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ as the master gates
xbstp mqb ck180 bs1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ as the master gates
xasap asy rst vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 $ nor with rst, sq is low in reset; as the master nor
xasbp sq as1 asy vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 $ as the master nor
xasan sq as1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as the master nor
xasbn sq rst vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as the master nor
xbsap sqb bs1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ nand with rstb, sqb is high in reset; as the master nand
xbsbp sqb rstb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ as the master nand
xbsan sqb bs1 bsx vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ as the master nand
xbsbn bsx rstb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ as the master nand
xaskn sqb ck180 as1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, holds as1 from the other polarity
xaskp sqb ck0 as1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, holds as1 from the other polarity
xbskn sq ck180 bs1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, holds bs1 from the other polarity
xbskp sq ck0 bs1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, holds bs1 from the other polarity

* half-rate outputs
* Each ck500 pin is driven through two extra inverters, which move the first demultiplexer stage's
* sample past a decision that takes the latch its full 500 ps at slow. The quarter-rate toggle is
* clocked from the first inverter, ahead of that delay, so ck250 and the data latency stay where
* they were.
xen ck500e_pre mqb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ also clocks the quarter-rate toggle and its 5 fF wire, so wider than xon
xep ck500e_pre mqb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ twice the nmos
xemn ck500e_mid ck500e_pre vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ delay stage, small
xemp ck500e_mid ck500e_pre vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the nmos
xeon ck500e ck500e_mid vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 $ two demultiplexers and the route
xeop ck500e ck500e_mid vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2 $ twice the nmos
xebn ck500eb_pre mq vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as xen
xebp ck500eb_pre mq vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ twice the nmos
xebmn ck500eb_mid ck500eb_pre vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as xemn
xebmp ck500eb_mid ck500eb_pre vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the nmos
xebon ck500eb ck500eb_mid vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 $ as xeon
xebop ck500eb ck500eb_mid vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2 $ twice the nmos
xon ck500o_pre sq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ first inverter
xop ck500o_pre sq vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the nmos
xomn ck500o_mid ck500o_pre vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as xemn
xomp ck500o_mid ck500o_pre vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the nmos
xoon ck500o ck500o_mid vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 $ as xeon
xoop ck500o ck500o_mid vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2 $ twice the nmos
xobn ck500ob_pre sqb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as xon
xobp ck500ob_pre sqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the nmos
xobmn ck500ob_mid ck500ob_pre vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as xemn
xobmp ck500ob_mid ck500ob_pre vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the nmos
xobon ck500ob ck500ob_mid vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 $ as xeon
xobop ck500ob ck500ob_mid vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2 $ twice the nmos

* quarter-rate toggle on the ck500e_pre rising edge
xqmtn qsf ck500eb_pre qm1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ ck250 keeps over 580 ps from any first-stage change, so small
xqmtp qsf ck500e_pre qm1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as the nmos
xqmap qmq qm1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ nand with rstb, qmq is high in reset
xqmbp qmq rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ nand with rstb
xqman qmq qm1 qmx vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ doubled for the two-high stack
xqmbn qmx rstb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ doubled for the two-high stack
xqmfn qmf qmq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ feedback only
xqmfp qmf qmq vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the nmos
xqmkn qmf ck500e_pre qm1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, only holds qm1
xqmkp qmf ck500eb_pre qm1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, only holds qm1
xqstn qmq ck500e_pre qs1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as the master gate
xqstp qmq ck500eb_pre qs1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as the master gate
xqsap qsy rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ nor with rst, qsq is low in reset; doubled for the stack
xqsbp qsq qs1 qsy vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ doubled for the two-high stack
xqsan qsq qs1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nor with rst
xqsbn qsq rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nor with rst
xqsfn qsf qsq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ feeds the master and the ck250b buffer
xqsfp qsf qsq vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the nmos
xqskn qsf ck500eb_pre qs1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, only holds qs1
xqskp qsf ck500e_pre qs1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, only holds qs1

* quarter-rate outputs
xqo1n qo qsq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ fanout of three into the output stage
xqo1p qo qsq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos
xqo2n ck250 qo vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 $ 16 flip-flop clocks, the word-rate stage and the route to the logic
xqo2p ck250 qo vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ twice the nmos
xqob1n qob qsf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ fanout of three into the output stage
xqob1p qob qsf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the nmos
xqob2n ck250b qob vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 $ eight flip-flop clocks and the word-rate stage
xqob2p ck250b qob vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ twice the nmos

* word-rate toggle on the ck250 falling edge
xwmtn wsf ck250 wm1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ ck125 lands mid-word with 1.6 ns to spare, so small
xwmtp wsf ck250b wm1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as the nmos
xwmap wmq wm1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ nand with rstb, wmq is high in reset
xwmbp wmq rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ nand with rstb
xwman wmq wm1 wmx vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ doubled for the two-high stack
xwmbn wmx rstb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ doubled for the two-high stack
xwmfn wmf wmq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ feedback only
xwmfp wmf wmq vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the nmos
xwmkn wmf ck250b wm1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, only holds wm1
xwmkp wmf ck250 wm1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, only holds wm1
xwstn wmq ck250b ws1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as the master gate
xwstp wmq ck250 ws1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as the master gate
xwsap wsy rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ nor with rst, wsq is low in reset; doubled for the stack
xwsbp wsq ws1 wsy vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ doubled for the two-high stack
xwsan wsq ws1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nor with rst
xwsbn wsq rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nor with rst
xwsfn wsf wsq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ feeds the master only
xwsfp wsf wsq vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the nmos
xwskn wsf ck250 ws1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, only holds ws1
xwskp wsf ck250b ws1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, only holds ws1

* word clock output
xwo1n w1 wsq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ light load on wsq
xwo1p w1 wsq vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the nmos
xwo2n w2 w1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ tapered towards the output stage
xwo2p w2 w1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ twice the nmos
xwo3n w3 w2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 $ tapered towards the output stage
xwo3p w3 w2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ twice the nmos
xwo4n ck125 w3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ the logic's clock root and route, about 100 fF
xwo4p ck125 w3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 $ twice the nmos

* divided clock wire-load estimates
cwe ck500e vss 25f $ wire-load estimate, two demultiplexers
cweb ck500eb vss 25f $ wire-load estimate, two demultiplexers
cwo ck500o vss 25f $ wire-load estimate, two demultiplexers
cwob ck500ob vss 25f $ wire-load estimate, two demultiplexers
cwq ck250 vss 40f $ wire-load estimate, four demultiplexers and the word-rate stage
cwqb ck250b vss 40f $ wire-load estimate, four demultiplexers and the word-rate stage
cww ck125 vss 30f $ wire-load estimate, route to the edge of the logic

* Inner wire-load estimates, Metal2 at about 0.2 fF/um (the kit's Magic rules at high C, 0.2 um
* wide with a neighbour 0.5 um away). The quarter-rate toggle's wire sits on ck500e_pre and
* ck500eb_pre, which clock it. Stack nodes (amx, bmy, asy, bsx, qmx, qsy, wmx, wsy) are shared
* diffusion and carry no wire.
cwck0 ck0 vss 3f $ wire-load estimate, 15 um to the eight ck0 gates of the half-rate toggle
cwck180 ck180 vss 3f $ wire-load estimate, 15 um to the eight ck180 gates of the half-rate toggle
cwrst rst vss 8f $ wire-load estimate, 40 um across the three toggles
cwrstb rstb vss 8f $ wire-load estimate, 40 um across the three toggles
cwam1 am1 vss 1f $ wire-load estimate, 5 um inside the master
cwbm1 bm1 vss 1f $ wire-load estimate, 5 um inside the master
cwas1 as1 vss 1f $ wire-load estimate, 5 um inside the slave
cwbs1 bs1 vss 1f $ wire-load estimate, 5 um inside the slave
cwmq mq vss 3f $ wire-load estimate, 15 um to the slave, a keeper and the ck500eb_pre inverter
cwmqb mqb vss 3f $ wire-load estimate, 15 um to the slave, a keeper and the ck500e_pre inverter
cwsq sq vss 3f $ wire-load estimate, 15 um back to the master, a keeper and the ck500o_pre inverter
cwsqb sqb vss 3f $ wire-load estimate, 15 um back to the master, a keeper and the ck500ob_pre inverter
cwep ck500e_pre vss 5f $ wire-load estimate, 25 um to its delay stage and the quarter-rate toggle
cwebp ck500eb_pre vss 5f $ wire-load estimate, 25 um to its delay stage and the quarter-rate toggle
cwop ck500o_pre vss 1f $ wire-load estimate, 5 um to its delay stage
cwobp ck500ob_pre vss 1f $ wire-load estimate, 5 um to its delay stage
cwem ck500e_mid vss 1f $ wire-load estimate, 5 um to the output inverter
cwebm ck500eb_mid vss 1f $ wire-load estimate, 5 um to the output inverter
cwom ck500o_mid vss 1f $ wire-load estimate, 5 um to the output inverter
cwobm ck500ob_mid vss 1f $ wire-load estimate, 5 um to the output inverter
cwqm1 qm1 vss 1f $ wire-load estimate, 5 um inside the quarter-rate master
cwqmq qmq vss 2f $ wire-load estimate, 10 um to the feedback inverter and the slave gate
cwqmf qmf vss 1f $ wire-load estimate, 5 um inside the quarter-rate master
cwqs1 qs1 vss 1f $ wire-load estimate, 5 um inside the quarter-rate slave
cwqsq qsq vss 2f $ wire-load estimate, 10 um to the feedback inverter and the ck250 buffer
cwqsf qsf vss 2f $ wire-load estimate, 10 um back to the master and to the ck250b buffer
cwqo qo vss 1f $ wire-load estimate, 5 um to the ck250 output inverter
cwqob qob vss 1f $ wire-load estimate, 5 um to the ck250b output inverter
cwwm1 wm1 vss 1f $ wire-load estimate, 5 um inside the word-rate master
cwwmq wmq vss 2f $ wire-load estimate, 10 um to the feedback inverter and the slave gate
cwwmf wmf vss 1f $ wire-load estimate, 5 um inside the word-rate master
cwws1 ws1 vss 1f $ wire-load estimate, 5 um inside the word-rate slave
cwwsq wsq vss 2f $ wire-load estimate, 10 um to the feedback inverter and the output chain
cwwsf wsf vss 2f $ wire-load estimate, 10 um back to the master
cww1 w1 vss 1f $ wire-load estimate, 5 um inside the output chain
cww2 w2 vss 1f $ wire-load estimate, 5 um inside the output chain
cww3 w3 vss 1f $ wire-load estimate, 5 um inside the output chain

.ends divider
