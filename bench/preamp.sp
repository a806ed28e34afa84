Preamp gain at 1 GHz and peaking up to 4 GHz over the input common-mode range
.include ip/bias.sp
.include ip/preamp.sp
.include ip/thr_dac.sp
.include ip/sa_latch.sp

vdd vdd 0 {vdd}

* reference pin and bias, spare outputs parked on the rails
iref vdd iref 20u
xbias iref ipre vdd vdd idac 0 0 vdd 0 bias

* input common mode and 1 V differential through 400 ohm a leg, about the CTLE's output impedance
vcm cm 0 dc {vcm}
vinp srcp cm dc 0 ac 0.5
vinn srcn cm dc 0 ac -0.5
rsp srcp inp 400
rsn srcn inn 400

* preamp with its threshold DAC at code 0
xpre inp inn outp outn ipre vdd 0 preamp
xthr outp outn 0 0 0 0 0 0 0 0 idac vdd 0 thr_dac

* both latches of the slicer, clock low in precharge and trim code 0
xlate outp outn 0 late_p late_n 0 0 0 0 0 0 vdd 0 sa_latch
xlato outp outn 0 lato_p lato_n 0 0 0 0 0 0 vdd 0 sa_latch
coutp outp 0 3f   $ wire-load estimate, preamp to DAC and both latches
coutn outn 0 3f   $ wire-load estimate, preamp to DAC and both latches

.control
setplot const
let points = 33
let gain = vector(points)
let peaking = vector(points)
setplot
let step = 0
while step < points
  let vcm_now = 0.2 + 0.025 * step
  alter vcm dc = vcm_now
  let mv = vcm_now * 1000
  set mv = "$&mv"
  * One sweep a step, whose operating point also gives the tails. Its 30 MHz step is
  * the largest that puts 1 GHz (point 33) and 4 GHz on a grid from 10 MHz.
  ac lin 134 10meg 4g
  let top = length(frequency) - 1
  if abs(frequency[0] - 1e7) > 1 or abs(frequency[top] - 4e9) > 1 or abs(frequency[33] - 1e9) > 1
    echo "ERROR: the sweep does not run from 10 MHz to 4 GHz through 1 GHz"
    quit 1
  end
  let ip_ua = abs(@n.xpre.xmp1.nsg13_lv_pmos[ids]) * 1e6
  let in_ua = abs(@n.xpre.xmn1.nsg13_lv_nmos[ids]) * 1e6
  echo "tail_p_ua_at_$mv = $&ip_ua"
  echo "tail_n_ua_at_$mv = $&in_ua"
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let g = h[33]
  let signed = mag(g)
  if real(g) < 0
    let signed = -mag(g)
  end
  let const.gain[step] = signed
  echo "gain_at_$mv = $&signed"

  * peaking from 10 MHz to 4 GHz
  let response = mag(h)
  if response[0] <= 0
    echo "ERROR: no output at 10 MHz"
    quit 1
  end
  let peak = db(vecmax(response) / response[0])
  let const.peaking[step] = peak
  echo "peaking_db_at_$mv = $&peak"
  destroy all
  let step = step + 1
end

* A gain below 0.001 or of the wrong sign counts as 0.001, so a notch or a flip
* shows as a spread of tens of dB.
let floor = 0.001
let high = vecmax(const.gain)
let low = vecmin(const.gain)
if low < floor
  let low = floor
end
let gain_spread_db = 20 * log10(high / low)
echo "gain_spread_db = $&gain_spread_db"

let peaking_db = vecmax(const.peaking)
echo "peaking_db = $&peaking_db"
.endc
.end
