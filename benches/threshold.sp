Hebline threshold bench: ladder and six comparators
* ----------------------------------------------------------------------
* threshold.sp   Comparator thresholds with the ladder, bisection
* ----------------------------------------------------------------------

.option num_threads=1

* input common-mode offset from vcm, and the search half-window
.param cm_offset = 0
.param window    = 0.016

* ----------------------------------------------------------------------
* Supplies, reference and digital inputs
* ----------------------------------------------------------------------
VDD    vdd     0      {vdd}
VHALF  half    0      {vdd/2}
VWIN   win     0      {window}
VCM    cm      0      {vcm + cm_offset}
VRP    refp_s  0      {vcm + vref/2}
VRN    refn_s  0      {vcm - vref/2}
RRP    refp_s  VREFP  10
RRN    refn_s  VREFN  10

VEN    en_s    0      {vdd}
REN    en_s    EN     50
VT0    t0_s    0      0
VT1    t1_s    0      0
VT2    t2_s    0      0
VT3    t3_s    0      0
VT4    t4_s    0      {vdd}
RT0    t0_s    TRIM0  50
RT1    t1_s    TRIM1  50
RT2    t2_s    TRIM2  50
RT3    t3_s    TRIM3  50
RT4    t4_s    TRIM4  50

* One strobe a run, 1 ns after a long reset. AMP rises 3.5 ns after it.
VSTRB  strb_s  0      pulse(0 {vdd} 1n 0.5n 0.5n 49.5n 100n)
RSTRB  strb_s  STRB   50
VAMP   amp_s   0      pulse(0 {vdd} 4.5n 0.5n 0.5n 46n 100n)
RAMP   amp_s   AMP    50

* ----------------------------------------------------------------------
* Ladder and comparators
* ----------------------------------------------------------------------
* measure.threshold writes front.inc from the instances of the ladder and
* the comparators in cells/hebline_stage.sp, so the taps are wired as in
* the stage. Comparator k drives OUTk in place of THERMk and takes IPk
* and INk in place of VINP and VINN.
.include front.inc

* ----------------------------------------------------------------------
* Comparator inputs
* ----------------------------------------------------------------------
* The search sets every input source with alter.
VP1    ip1_s   0      {vcm + cm_offset}
VN1    in1_s   0      {vcm + cm_offset}
VP2    ip2_s   0      {vcm + cm_offset}
VN2    in2_s   0      {vcm + cm_offset}
VP3    ip3_s   0      {vcm + cm_offset}
VN3    in3_s   0      {vcm + cm_offset}
VP4    ip4_s   0      {vcm + cm_offset}
VN4    in4_s   0      {vcm + cm_offset}
VP5    ip5_s   0      {vcm + cm_offset}
VN5    in5_s   0      {vcm + cm_offset}
VP6    ip6_s   0      {vcm + cm_offset}
VN6    in6_s   0      {vcm + cm_offset}
RP1    ip1_s   IP1    50
RN1    in1_s   IN1    50
RP2    ip2_s   IP2    50
RN2    in2_s   IN2    50
RP3    ip3_s   IP3    50
RN3    in3_s   IN3    50
RP4    ip4_s   IP4    50
RN4    in4_s   IN4    50
RP5    ip5_s   IP5    50
RN5    in5_s   IN5    50
RP6    ip6_s   IP6    50
RN6    in6_s   IN6    50

* Start each output latch reset, so that an operating point left
* metastable cannot cross the decision-time threshold at the strobe.
.nodeset v(xc1.q)=0 v(xc1.qb)=1.8 v(xc2.q)=0 v(xc2.qb)=1.8 v(xc3.q)=0 v(xc3.qb)=1.8
.nodeset v(xc4.q)=0 v(xc4.qb)=1.8 v(xc5.q)=0 v(xc5.qb)=1.8 v(xc6.q)=0 v(xc6.qb)=1.8

* clock generator input and wiring, estimate
COUT1  OUT1    0      10f
COUT2  OUT2    0      10f
COUT3  OUT3    0      10f
COUT4  OUT4    0      10f
COUT5  OUT5    0      10f
COUT6  OUT6    0      10f

* ----------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------
* The runs halve the +/-16 mV window for all six comparators at once
* until it is 0.5 mV or less (six runs). The last run tests the window
* end that a comparator has not left, and elsewhere sits 1 to 1.5 mV past
* the threshold for the decision time. Each run reads the decisions 3.5 ns
* after its one strobe, as AMP rises. Every input and decision goes to
* threshold_search.txt, from which measure.threshold takes the thresholds.
.control
set num_threads=1
let thr = vector(6)
let thr[0] = -0.3125
let thr[1] = -0.1875
let thr[2] = -0.0625
let thr[3] = 0.0625
let thr[4] = 0.1875
let thr[5] = 0.3125
let dec = vector(6)*0
let tds = vector(6)*0
let s = 0
let vc = 0
let vh = 0
let w = 0

echo "comparator input_mv decision" > threshold_search.txt

op
let vc = v(cm)
let vh = v(half)
let w = v(win)
destroy all

let lo = vector(6)*0 - w
let hi = vector(6)*0 + w
let x = vector(6)*0
let steps = ceil(ln(2*w/0.0005)/ln(2) - 1e-9)

let run = 0
while run <= steps
  let x = (lo + hi)/2
  if run eq steps
    let top = hi ge w
    let bottom = lo le -w
    let x = top*w + bottom*(0 - w) + (1 - top)*(1 - bottom)*(hi + 0.001)
  end
  let vp = vc + (thr + x)/2
  let vn = vc - (thr + x)/2
  let s = vp[0]
  alter vp1 dc = $&s
  let s = vn[0]
  alter vn1 dc = $&s
  let s = vp[1]
  alter vp2 dc = $&s
  let s = vn[1]
  alter vn2 dc = $&s
  let s = vp[2]
  alter vp3 dc = $&s
  let s = vn[2]
  alter vn3 dc = $&s
  let s = vp[3]
  alter vp4 dc = $&s
  let s = vn[3]
  alter vn4 dc = $&s
  let s = vp[4]
  alter vp5 dc = $&s
  let s = vn[4]
  alter vn5 dc = $&s
  let s = vp[5]
  alter vp6 dc = $&s
  let s = vn[5]
  alter vn6 dc = $&s
  tran 0.1n 4.5n 0 0.25n

  let k = length(time) - 1
  let dec[0] = v(out1)[k] gt vh
  let dec[1] = v(out2)[k] gt vh
  let dec[2] = v(out3)[k] gt vh
  let dec[3] = v(out4)[k] gt vh
  let dec[4] = v(out5)[k] gt vh
  let dec[5] = v(out6)[k] gt vh
  let c = 0
  while c < 6
    let xc = 1000*x[c]
    let dc = dec[c]
    let cn = c + 1
    echo "$&cn $&xc $&dc" >> threshold_search.txt
    let c = c + 1
  end
  if run lt steps
    let hi = dec*x + (1 - dec)*hi
    let lo = dec*lo + (1 - dec)*x
  end

  * decision time of each comparator that decided high in the last run
  if run eq steps
    if dec[0]
      meas tran td1 trig v(strb) val=$&vh rise=1 targ v(out1) val=$&vh td=1n rise=1
      let tds[0] = td1
    end
    if dec[1]
      meas tran td2 trig v(strb) val=$&vh rise=1 targ v(out2) val=$&vh td=1n rise=1
      let tds[1] = td2
    end
    if dec[2]
      meas tran td3 trig v(strb) val=$&vh rise=1 targ v(out3) val=$&vh td=1n rise=1
      let tds[2] = td3
    end
    if dec[3]
      meas tran td4 trig v(strb) val=$&vh rise=1 targ v(out4) val=$&vh td=1n rise=1
      let tds[3] = td4
    end
    if dec[4]
      meas tran td5 trig v(strb) val=$&vh rise=1 targ v(out5) val=$&vh td=1n rise=1
      let tds[4] = td5
    end
    if dec[5]
      meas tran td6 trig v(strb) val=$&vh rise=1 targ v(out6) val=$&vh td=1n rise=1
      let tds[5] = td6
    end
  end
  destroy all
  let run = run + 1
end

if vecmax(tds) gt 0
  let decision_ns = 1e9*vecmax(tds)
  print decision_ns
end
.endc

.end
