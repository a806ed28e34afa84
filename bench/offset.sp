Input-referred offset of the six latches before and after trim, with mismatch
.include ip/preamp.sp
.include ip/thr_dac.sp
.include ip/sa_latch.sp
.include ip/sr_latch.sp
.include ip/therm2gray.sp
.include ip/bias.sp

vdd vdd 0 {vdd}

* bias from the 20 uA reference
iref vdd iref 20u
xbias iref ipre_hi ipre_mid ipre_lo idac_hi idac_mid idac_lo vdd 0 bias

* Clocks, full swing through 50 ohm. Both start low, so the operating point has all six
* latches in precharge, and ck180 rises 500 ps after ck0 from then on.
vck0 ck0src 0 pulse(0 {vdd} 0.48n 40p 40p 460p 1n)
vck180 ck180src 0 pulse(0 {vdd} 0.98n 40p 40p 460p 1n)
rck0 ck0src ck0 50
rck180 ck180src ck180 50

* Inputs at the corner's common mode through 400 ohm a leg, about the CTLE's output impedance.
* Each slicer has its own copy of the source, so the three can be searched side by side.
vcm cm 0 dc {vcm}
vinp_hi src_hi_p cm dc 0
vinn_hi src_hi_n cm dc 0
vinp_mid src_mid_p cm dc 0
vinn_mid src_mid_n cm dc 0
vinp_lo src_lo_p cm dc 0
vinn_lo src_lo_n cm dc 0
rinp_hi src_hi_p in_hi_p 400
rinn_hi src_hi_n in_hi_n 400
rinp_mid src_mid_p in_mid_p 400
rinn_mid src_mid_n in_mid_n 400
rinp_lo src_lo_p in_lo_p 400
rinn_lo src_lo_n in_lo_n 400
cinp_hi in_hi_p 0 3.3f $ wire-load estimate, a third of the CTLE's route to three preamps
cinn_hi in_hi_n 0 3.3f $ wire-load estimate
cinp_mid in_mid_p 0 3.3f $ wire-load estimate
cinn_mid in_mid_n 0 3.3f $ wire-load estimate
cinp_lo in_lo_p 0 3.3f $ wire-load estimate
cinn_lo in_lo_n 0 3.3f $ wire-load estimate

* trim bits, bit 5 the sign
vtrim_hi_e0 trim_hi_e0 0 dc 0
vtrim_hi_e1 trim_hi_e1 0 dc 0
vtrim_hi_e2 trim_hi_e2 0 dc 0
vtrim_hi_e3 trim_hi_e3 0 dc 0
vtrim_hi_e4 trim_hi_e4 0 dc 0
vtrim_hi_e5 trim_hi_e5 0 dc 0
vtrim_hi_o0 trim_hi_o0 0 dc 0
vtrim_hi_o1 trim_hi_o1 0 dc 0
vtrim_hi_o2 trim_hi_o2 0 dc 0
vtrim_hi_o3 trim_hi_o3 0 dc 0
vtrim_hi_o4 trim_hi_o4 0 dc 0
vtrim_hi_o5 trim_hi_o5 0 dc 0
vtrim_mid_e0 trim_mid_e0 0 dc 0
vtrim_mid_e1 trim_mid_e1 0 dc 0
vtrim_mid_e2 trim_mid_e2 0 dc 0
vtrim_mid_e3 trim_mid_e3 0 dc 0
vtrim_mid_e4 trim_mid_e4 0 dc 0
vtrim_mid_e5 trim_mid_e5 0 dc 0
vtrim_mid_o0 trim_mid_o0 0 dc 0
vtrim_mid_o1 trim_mid_o1 0 dc 0
vtrim_mid_o2 trim_mid_o2 0 dc 0
vtrim_mid_o3 trim_mid_o3 0 dc 0
vtrim_mid_o4 trim_mid_o4 0 dc 0
vtrim_mid_o5 trim_mid_o5 0 dc 0
vtrim_lo_e0 trim_lo_e0 0 dc 0
vtrim_lo_e1 trim_lo_e1 0 dc 0
vtrim_lo_e2 trim_lo_e2 0 dc 0
vtrim_lo_e3 trim_lo_e3 0 dc 0
vtrim_lo_e4 trim_lo_e4 0 dc 0
vtrim_lo_e5 trim_lo_e5 0 dc 0
vtrim_lo_o0 trim_lo_o0 0 dc 0
vtrim_lo_o1 trim_lo_o1 0 dc 0
vtrim_lo_o2 trim_lo_o2 0 dc 0
vtrim_lo_o3 trim_lo_o3 0 dc 0
vtrim_lo_o4 trim_lo_o4 0 dc 0
vtrim_lo_o5 trim_lo_o5 0 dc 0

* Start the slow node of each latch's trim segment (100 kohm, 96 fF) near its running
* level. From the operating point it drifts by about 20 mV over 30 ns, which moves the
* trip points by about 1 mV.
.param ic_hi_e = {0.57 * vdd}
.param ic_hi_o = {0.57 * vdd}
.param ic_mid_e = {0.57 * vdd}
.param ic_mid_o = {0.57 * vdd}
.param ic_lo_e = {0.57 * vdd}
.param ic_lo_o = {0.57 * vdd}
.ic v(xsae_hi.inmid) = {ic_hi_e}
.ic v(xsao_hi.inmid) = {ic_hi_o}
.ic v(xsae_mid.inmid) = {ic_mid_e}
.ic v(xsao_mid.inmid) = {ic_mid_o}
.ic v(xsae_lo.inmid) = {ic_lo_e}
.ic v(xsao_lo.inmid) = {ic_lo_o}

* Slicers at threshold code 0, each its preamp, DAC and two latches. They are built here from
* the blocks, not from the drawn slicer, because 36 runs of three extracted slicers would take
* several CPU hours; the offset is a matter of the blocks' mismatch and trims.
xpre_hi in_hi_p in_hi_n sum_hi_p sum_hi_n ipre_hi vdd 0 preamp
xthr_hi sum_hi_p sum_hi_n 0 0 0 0 0 0 0 0 idac_hi vdd 0 thr_dac
xsae_hi sum_hi_p sum_hi_n ck0 sa_hi_ep sa_hi_en trim_hi_e0 trim_hi_e1 trim_hi_e2 trim_hi_e3 trim_hi_e4 trim_hi_e5 vdd 0 sa_latch
xsre_hi sa_hi_en sa_hi_ep t_hi_e t_hi_eb vdd 0 sr_latch
xsao_hi sum_hi_p sum_hi_n ck180 sa_hi_op sa_hi_on trim_hi_o0 trim_hi_o1 trim_hi_o2 trim_hi_o3 trim_hi_o4 trim_hi_o5 vdd 0 sa_latch
xsro_hi sa_hi_on sa_hi_op t_hi_o t_hi_ob vdd 0 sr_latch

xpre_mid in_mid_p in_mid_n sum_mid_p sum_mid_n ipre_mid vdd 0 preamp
xthr_mid sum_mid_p sum_mid_n 0 0 0 0 0 0 0 0 idac_mid vdd 0 thr_dac
xsae_mid sum_mid_p sum_mid_n ck0 sa_mid_ep sa_mid_en trim_mid_e0 trim_mid_e1 trim_mid_e2 trim_mid_e3 trim_mid_e4 trim_mid_e5 vdd 0 sa_latch
xsre_mid sa_mid_en sa_mid_ep t_mid_e t_mid_eb vdd 0 sr_latch
xsao_mid sum_mid_p sum_mid_n ck180 sa_mid_op sa_mid_on trim_mid_o0 trim_mid_o1 trim_mid_o2 trim_mid_o3 trim_mid_o4 trim_mid_o5 vdd 0 sa_latch
xsro_mid sa_mid_on sa_mid_op t_mid_o t_mid_ob vdd 0 sr_latch

xpre_lo in_lo_p in_lo_n sum_lo_p sum_lo_n ipre_lo vdd 0 preamp
xthr_lo sum_lo_p sum_lo_n 0 0 0 0 0 0 0 0 idac_lo vdd 0 thr_dac
xsae_lo sum_lo_p sum_lo_n ck0 sa_lo_ep sa_lo_en trim_lo_e0 trim_lo_e1 trim_lo_e2 trim_lo_e3 trim_lo_e4 trim_lo_e5 vdd 0 sa_latch
xsre_lo sa_lo_en sa_lo_ep t_lo_e t_lo_eb vdd 0 sr_latch
xsao_lo sum_lo_p sum_lo_n ck180 sa_lo_op sa_lo_on trim_lo_o0 trim_lo_o1 trim_lo_o2 trim_lo_o3 trim_lo_o4 trim_lo_o5 vdd 0 sa_latch
xsro_lo sa_lo_on sa_lo_op t_lo_o t_lo_ob vdd 0 sr_latch

* decoders in Gray mode, loaded as the demultiplexer loads them
xdece t_hi_e t_mid_e t_lo_e 0 0 msb_e lsb_e vdd 0 therm2gray
xdeco t_hi_o t_mid_o t_lo_o 0 0 msb_o lsb_o vdd 0 therm2gray
cmsbe msb_e 0 6f $ wire-load estimate, two flip-flop inputs and wiring
clsbe lsb_e 0 6f $ wire-load estimate
cmsbo msb_o 0 6f $ wire-load estimate
clsbo lsb_o 0 6f $ wire-load estimate

.control
set names = ( hi_e hi_o mid_e mid_o lo_e lo_o )
set slicers = ( hi mid lo )
set nodes = ( xsae_hi xsao_hi xsae_mid xsao_mid xsae_lo xsao_lo )
set parents = ( hi hi mid mid lo lo )
let supply = @vdd[dc]

* searches on each slicer's input, in volts
let untrimmed_span = 64e-3
let untrimmed_knee = 16e-3
let untrimmed_resolution = 1e-3
let untrimmed_probes = 20
let residual_span = 32e-3
let residual_knee = 0.5e-3
* an interval ends below 0.4 mV, so each residual is its middle to within 0.2 mV
let residual_resolution = 0.4e-3
let residual_probes = 24

* Rounds of 1 ns, counted from the first read at trim code 0, at which the sign bit and then
* bits 4 to 0 are read. The steering gates settle to 90 % of a step in 3.3 ns and to 98.75 %
* in 5.4 ns at slow, so a trial of 16 codes gets 6.25 ns, one of 8 codes 5.25 ns, one of 4 or 2
* codes 4.25 ns and one of a single code 3.25 ns, which leaves each within a fifth of a code.
* The residual search starts as bit 0 is read.
compose reads values 0 7 13 18 23 27

* state of each latch, in the order of names
let code = vector(6) * 0
let applied = vector(6) * 0
let decided = vector(6) * 0
let garbled = vector(6) * 0
let changed = vector(6) * 0 - 1
let untrimmed = vector(6) * 0
let untrimmed_open = vector(6) * 0
let untrimmed_beyond = vector(6) * 0
let untrimmed_garbled = vector(6) * 0
let probe = vector(3) * 0
let searching = vector(3) * 0 + 1

* The trip points at trim code 0 are searched first, and the trim search begins once they
* are found. Until then the trim search's first round lies beyond the end of the run.
let span = untrimmed_span
let knee = untrimmed_knee
let resolution = untrimmed_resolution
let low = vector(6) * 0 - span
let high = vector(6) * 0 + span
let search_first = 0
let trim_first = 1e6
let untrimmed_search = 1

* Starting point of the segment nodes. Running, the mean of each over a clock period
* equals that of its latch inputs, and a start away from it decays with about 16 ns,
* so a short run from the guess moves each start by the error it shows.
save v(xsae_hi.inmid) v(xsao_hi.inmid) v(xsae_mid.inmid) v(xsao_mid.inmid) v(xsae_lo.inmid) v(xsao_lo.inmid)
save v(sum_hi_p) v(sum_hi_n) v(sum_mid_p) v(sum_mid_n) v(sum_lo_p) v(sum_lo_n)
tran 50p 2.25n
linearize
let latch = 0
while latch < 6
  let position = latch + 1
  set node = $nodes[$&position]
  set parent = $parents[$&position]
  set name = $names[$&position]
  let held = mean(v({$node}.inmid)[25,44])
  let inputs = mean(v(sum_{$parent}_p)[25,44] + v(sum_{$parent}_n)[25,44]) / 2
  let start = v({$node}.inmid)[0] + (inputs - held) * exp(1.7 / 16)
  alterparam ic_{$name} = $&start
  let latch = latch + 1
end
destroy all
delete all
reset

* Service 2k reads the even latches 750 ps after their clock edge at k + 0.5 ns, and
* service 2k + 1 the odd ones 750 ps after theirs at k + 1 ns.
save v(t_hi_e) v(t_hi_o) v(t_mid_e) v(t_mid_o) v(t_lo_e) v(t_lo_o)
let service = 0
let services = 2 * (2 * untrimmed_probes + 2 + reads[5] + 2 * residual_probes + 2)
let pause = 1.25e-9
let finish = pause + 0.5e-9 * services
stop when time > $&pause
tran 50p $&finish

while service < services
  let group = service - 2 * floor(service / 2)
  let round = floor(service / 2)
  let now = 1.25e-9 + 0.5e-9 * service
  let count = length(time)
  let bitstep = -1
  let index = 0
  while index < 6
    if trim_first + reads[index] = round
      let bitstep = index
    end
    let index = index + 1
  end

  let latch = group
  while latch < 6
    let position = latch + 1
    set name = $names[$&position]
    * a read that fails leaves -supply, which counts as garbled
    let level = -supply
    let level = v(t_{$name})[count - 1]
    let decided[latch] = 0
    if level > supply / 2
      let decided[latch] = 1
    end
    let clear = 1
    if level < -0.1 * supply or level > 1.1 * supply
      let clear = 0
    end
    if level > 0.25 * supply and level < 0.75 * supply
      let clear = 0
    end

    * Successive approximation from the sign bit at zero input. A 1 means the trip point is
    * still below zero, so the trial bit stays.
    if bitstep >= 0
      if clear = 0
        let garbled[latch] = 1
      end
      let bit = 5 - bitstep
      let before = applied[latch]
      if bit = 5
        let code[latch] = 32 * decided[latch] - 32
      else
        let code[latch] = code[latch] + (applied[latch] - code[latch]) * decided[latch]
      end
      let applied[latch] = code[latch]
      if bit > 0
        let applied[latch] = code[latch] + 2 ^ (bit - 1)
      end
      if abs(applied[latch] - before) > 0.5
        let changed[latch] = now
        let word = applied[latch] - 64 * floor(applied[latch] / 64)
        let index = 0
        while index < 6
          let drive = supply * (floor(word / 2 ^ index) - 2 * floor(word / 2 ^ (index + 1)))
          alter vtrim_{$name}{$&index} dc = $&drive
          let index = index + 1
        end
      end
    end

    * Trip point search, at trim code 0 and then under the final trim. A probe is held for
    * 2 ns from 250 ps before an even edge. The odd latch is judged 750 ps after the change
    * and the even one 1.25 ns after it, each after its partner has decided at the same
    * input, because 250 ps after a step neither the preamp's output nor the other latch's
    * kick has settled to a tenth of a millivolt. A latch whose code changed less than 4.2 ns
    * before the edge is not judged yet, since its last step of one code settles to 95 % by then
    * at slow, and an interval narrows only if it holds the probe.
    let step = round - search_first
    if step > 0
      let slicer = floor(latch / 2)
      let judged = 0
      if group = 1 and step - 2 * floor(step / 2) = 1
        let judged = 1
      end
      if group = 0 and step - 2 * floor(step / 2) = 0
        let judged = 1
      end
      if now - 0.75e-9 < changed[latch] + 4.2e-9
        let judged = 0
      end
      if judged = 1 and searching[slicer] = 1
        if clear = 0
          let garbled[latch] = 1
        end
        if probe[slicer] > low[latch] and probe[slicer] < high[latch]
          if decided[latch] = 1
            let high[latch] = probe[slicer]
          else
            let low[latch] = probe[slicer]
          end
        end
      end
    end
    let latch = latch + 2
  end

  * Next probe of each slicer: the middle of its wider open interval, bisected in
  * asinh(v / knee), so a wide interval is cut near zero and a narrow one in its middle.
  let step = round - search_first
  if group = 0 and step >= 0 and step - 2 * floor(step / 2) = 0
    let slicer = 0
    while slicer < 3
      let choice = -1
      let widest = 0
      let latch = 2 * slicer
      while latch < 2 * slicer + 2
        if high[latch] - low[latch] > resolution
          let top = high[latch] / knee
          let bottom = low[latch] / knee
          let width = ln(top + sqrt(top * top + 1)) - ln(bottom + sqrt(bottom * bottom + 1))
          if width > widest
            let widest = width
            let choice = latch
          end
        end
        let latch = latch + 1
      end
      if choice < 0
        let searching[slicer] = 0
      else
        let top = high[choice] / knee
        let bottom = low[choice] / knee
        let middle = (ln(top + sqrt(top * top + 1)) + ln(bottom + sqrt(bottom * bottom + 1))) / 2
        let probe[slicer] = knee * (exp(middle) - exp(-middle)) / 2
        let position = slicer + 1
        set slicer_name = $slicers[$&position]
        let half = probe[slicer] / 2
        alter vinp_{$slicer_name} dc = $&half
        let half = -half
        alter vinn_{$slicer_name} dc = $&half
      end
      let slicer = slicer + 1
    end
  end

  * End of the search at trim code 0. Its results are kept, the inputs go back to zero and
  * the trim search starts two rounds on, so both latches read the sign bit at least
  * 1.25 ns after the step.
  let waiting = searching[0] + searching[1] + searching[2]
  if untrimmed_search = 1 and group = 0 and (waiting = 0 or step >= 2 * untrimmed_probes)
    let latch = 0
    while latch < 6
      let untrimmed[latch] = (low[latch] + high[latch]) / 2
      let untrimmed_open[latch] = high[latch] - low[latch] > resolution
      let untrimmed_beyond[latch] = high[latch] >= span or low[latch] <= -span
      let untrimmed_garbled[latch] = garbled[latch]
      let latch = latch + 1
    end
    let slicer = 0
    while slicer < 3
      let position = slicer + 1
      set slicer_name = $slicers[$&position]
      alter vinp_{$slicer_name} dc = 0
      alter vinn_{$slicer_name} dc = 0
      let slicer = slicer + 1
    end
    let span = residual_span
    let knee = residual_knee
    let resolution = residual_resolution
    let low = vector(6) * 0 - span
    let high = vector(6) * 0 + span
    let probe = vector(3) * 0
    let searching = vector(3) * 0 + 1
    let trim_first = round + 2
    let search_first = trim_first + reads[5]
    let untrimmed_search = 0
    let waiting = 3
  end
  if waiting = 0
    break
  end

  let service = service + 1
  let pause = 1.25e-9 + 0.5e-9 * service
  delete all
  stop when time > $&pause
  resume
end

* Results. An interval still open is counted at its far end, and a latch whose output
* was ever neither high nor low at its full span.
*
* The logic's calibration ends its successive approximation at the code found here and then
* keeps that code or the next one up, whichever reads nearer half ones. It stops as saturated
* at -32 or +31. One trip point does not tell which of the two it keeps, so a search that
* ends at -32, +30 or +31 counts as an end code.
let worst = 0
let ends = 0
let latch = 0
while latch < 6
  let position = latch + 1
  set name = $names[$&position]
  let value = 1000 * untrimmed[latch]
  echo "offset_{$name}_mv = $&value"
  if untrimmed_beyond[latch] = 1
    let value = 1000 * untrimmed_span
    echo "latch $name: untrimmed trip point beyond the search's +-$&value mV"
  else
    if untrimmed_open[latch] = 1
      echo "latch $name: untrimmed trip point not resolved"
    end
  end
  if untrimmed_garbled[latch] = 1
    echo "latch $name: output neither high nor low at trim code 0"
  end

  let value = code[latch]
  echo "trim_$name = $&value"
  if value < -31.5 or value > 29.5
    let ends = ends + 1
  end
  let residual = (low[latch] + high[latch]) / 2
  let bound = abs(residual)
  if high[latch] - low[latch] > resolution
    let bottom = 1000 * low[latch]
    let top = 1000 * high[latch]
    echo "latch $name: trip point not resolved, between $&bottom and $&top mV"
    let bound = max(abs(low[latch]), abs(high[latch]))
  end
  if garbled[latch] = 1
    echo "latch $name: output neither high nor low when read"
    let bound = span
  end
  let value = 1000 * residual
  echo "residual_{$name}_mv = $&value"
  if bound > worst
    let worst = bound
  end
  let latch = latch + 1
end
echo "end_codes = $&ends"
let worst = 1000 * worst
echo "residual_mv = $&worst"
.endc
.end
