Preamp gain at 1 GHz, peaking up to 4 GHz, loop gain and hysteresis over the input common-mode range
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
vdiff diff 0 dc 0 ac 1
einp srcp cm diff 0 0.5
einn srcn cm diff 0 -0.5
rsp srcp inp 400
rsn srcn inn 400

* preamp with its threshold DAC at code 0
xpre inp inn outp outn ipre vdd 0 preamp
xthr outp outn 0 0 0 0 0 0 0 0 idac vdd 0 thr_dac

* both latches of the slicer, clock low in precharge and trim code 0
xlate outp outn 0 late_p late_n 0 0 0 0 0 0 vdd 0 sa_latch
xlato outp outn 0 lato_p lato_n 0 0 0 0 0 0 vdd 0 sa_latch
* wire-load estimate, the drawn slicer's sum lines: 24.6 fF on each, 4.2 fF of it between the two
coutp outp 0 20.4f
coutn outn 0 20.4f
coutpn outp outn 4.2f

* test current for the loop gain, pushed into outp and drawn out of outn
itestp 0 outp dc 0 ac 0
itestn outn 0 dc 0 ac 0

.control
setplot const
let points = 33
let gain = vector(points)
let peaking = vector(points)
let loop = vector(points)
setplot
let step = 0
while step < points
  let vcm_now = 0.2 + 0.025 * step
  alter vcm dc = vcm_now
  let mv = vcm_now * 1000
  set mv = "$&mv"
  * One sweep a step, whose operating point also gives the tails. Its 30 MHz step is
  * the largest that puts 1 GHz (point 33) and 4 GHz on a grid from 10 MHz.
  let top = -1
  ac lin 134 10meg 4g
  let top = length(frequency) - 1
  if top < 1
    echo "ERROR: the AC sweep did not run"
    quit 1
  end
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

  * Loop gain of the cross-coupled pair mn9, mn10, as its return ratio at 10 MHz. A unit
  * test current is pushed into outp and drawn out of outn, and the pair's own small-signal
  * current follows from its terminal voltages (sources on ptailp and ptailn). Of the unit
  * current the pair then supplies -i, the rest of the load takes 1 - i, and A = -i / (1 - i)
  * is the pair's conductance over the rest. A = 1 is the hysteresis point; a latched pair
  * shows as A > 1. The pair must carry equal currents for its gm to mean anything, so an
  * offset that unbalances it is first taken out at the input.
  alter vdiff acmag = 0
  alter itestp acmag = 1
  alter itestn acmag = 1
  setplot const
  let tries = vector(2)
  while tries[0] < 2
    ac lin 1 10meg 10meg
    let gm9 = -1
    let gm10 = -1
    let gm9 = @n.xpre.xmn9.nsg13_lv_nmos[gm]
    let gm10 = @n.xpre.xmn10.nsg13_lv_nmos[gm]
    if gm9 <= 0 or gm10 <= 0
      echo "ERROR: no cross-coupled pair xmn9, xmn10 in the preamp"
      quit 1
    end
    let id9 = abs(@n.xpre.xmn9.nsg13_lv_nmos[ids])
    let id10 = abs(@n.xpre.xmn10.nsg13_lv_nmos[ids])
    if abs(id9 - id10) <= 0.1 * (id9 + id10) / 2
      break
    end
    if tries[0] > 0
      echo "ERROR: the cross-coupled pair is latched with the outputs balanced ($&id9 A against $&id10 A)"
      quit 1
    end
    dc vdiff -0.03 0.03 1e-4
    let d = v(outp) - v(outn)
    let n = length(d)
    if d[0] * d[n - 1] >= 0
      echo "ERROR: the output difference does not cross zero at $mv mV"
      quit 1
    end
    let sign_change = (d[0, n - 2] * d[1, n - 1]) le 0
    let first = vecmin(sign_change * vector(n - 1) + (1 - sign_change) * 1e9)
    let balance = v(diff)[first] - d[first] * 1e-4 / (d[first + 1] - d[first])
    alter vdiff dc = $&balance
    let const.tries[0] = 1
  end
  let a = -1e9
  let gds9 = @n.xpre.xmn9.nsg13_lv_nmos[gds]
  let gds10 = @n.xpre.xmn10.nsg13_lv_nmos[gds]
  let gmb9 = @n.xpre.xmn9.nsg13_lv_nmos[gmb]
  let gmb10 = @n.xpre.xmn10.nsg13_lv_nmos[gmb]
  let i9 = gm9 * (v(outn) - v(xpre.ptailp)) + gds9 * (v(outp) - v(xpre.ptailp)) - gmb9 * v(xpre.ptailp)
  let i10 = gm10 * (v(outp) - v(xpre.ptailn)) + gds10 * (v(outn) - v(xpre.ptailn)) - gmb10 * v(xpre.ptailn)
  let i = real((i9 - i10) / 2)
  let a = -i / (1 - i)
  if a < -1e8
    echo "ERROR: no loop gain at $mv mV"
    quit 1
  end
  let const.loop[step] = a
  echo "loop_gain_at_$mv = $&a"
  alter itestp acmag = 0
  alter itestn acmag = 0
  alter vdiff acmag = 1
  alter vdiff dc = 0
  destroy all
  let step = step + 1
end

* A gain below 0.001 or of the wrong sign counts as 0.001, so a notch or a flip
* shows as a spread of tens of dB and as a smallest gain of -60 dB.
let floor = 0.001
let high = vecmax(const.gain)
let low = vecmin(const.gain)
if low < floor
  let low = floor
end
let gain_spread_db = 20 * log10(high / low)
echo "gain_spread_db = $&gain_spread_db"
let gain_min_db = 20 * log10(low)
echo "gain_min_db = $&gain_min_db"

let peaking_db = vecmax(const.peaking)
echo "peaking_db = $&peaking_db"

let loop_gain = vecmax(const.loop)
echo "loop_gain = $&loop_gain"
* At A >= 1 the balanced point is unstable and there are three DC solutions near it; Newton
* may follow the unstable one through a sweep and show no hysteresis at all, so a latched
* pair fails here rather than in the sweep.
if loop_gain >= 1
  echo "ERROR: the cross-coupled pair is latched: its return ratio reaches $&loop_gain, at or above 1"
  quit 1
end

* Hysteresis, DAC at code 0: the input where the output difference first changes sign,
* sweeping up and then down in 50 uV steps
setplot const
let hysteresis = vector(3)
let index = 0
setplot
foreach vcm_now 0.2 0.6 1.0
  alter vcm dc = $vcm_now
  let mv = $vcm_now * 1000
  set mv = "$&mv"
  setplot const
  let crossing = vector(2)
  let pass = 0
  foreach direction up down
    if pass eq 0
      dc vdiff -0.03 0.03 5e-5
    else
      dc vdiff 0.03 -0.03 -5e-5
    end
    let x = v(diff)
    let d = v(outp) - v(outn)
    let n = length(d)
    if d[0] * d[n - 1] >= 0
      echo "ERROR: the output difference does not cross zero sweeping $direction at $mv mV"
      quit 1
    end
    let sign_change = (d[0, n - 2] * d[1, n - 1]) le 0
    let first = vecmin(sign_change * vector(n - 1) + (1 - sign_change) * 1e9)
    let after = first + 1
    let x0 = x[first]
    let x1 = x[after]
    let d0 = d[first]
    let d1 = d[after]
    let cross = 1e9
    let cross = x0 - d0 * (x1 - x0) / (d1 - d0)
    if abs(cross) > 1
      echo "ERROR: no crossing found sweeping $direction at $mv mV"
      quit 1
    end
    let const.crossing[pass] = cross
    destroy all
    let pass = pass + 1
  end
  let width = abs(crossing[0] - crossing[1]) * 1000
  let const.hysteresis[index] = width
  echo "hysteresis_mv_at_$mv = $&width"
  let index = index + 1
end
let hysteresis_mv = vecmax(const.hysteresis)
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
