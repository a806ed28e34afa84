* one slicer: preamp, threshold DAC, and a StrongARM with SR latch on each clock phase

.subckt slicer inp inn ck0 ck180
+ te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5
+ th0 th1 th2 th3 th4 th5 th6 th7
+ qe qeb qo qob ipre idac vdd vss

* preamp and threshold
xpre inp inn sump sumn ipre vdd vss preamp
xthr sump sumn th0 th1 th2 th3 th4 th5 th6 th7 idac vdd vss thr_dac

* even phase
xsae sump sumn ck0 evenp evenn te0 te1 te2 te3 te4 te5 vdd vss sa_latch
xsre evenn evenp qe qeb vdd vss sr_latch

* odd phase
xsao sump sumn ck180 oddp oddn to0 to1 to2 to3 to4 to5 vdd vss sa_latch
xsro oddn oddp qo qob vdd vss sr_latch

.ends slicer
