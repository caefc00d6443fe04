loops replica gain loop and CM loop phase margin and operating point
* ----------------------------------------------------------------------
* loops.sp   Loop gains by series injection, operating point
* ----------------------------------------------------------------------
.option num_threads=1

* supply and enable
vdd  vdd 0 {vdd}
ven  enx 0 {vdd}
ren  enx en 50

* reference ladder, trim at mid code 16
vrefp refp_src 0 {vcm + vref/2}
vrefn refn_src 0 {vcm - vref/2}
rrefp refp_src refp 10
rrefn refn_src refn 10
vtrlo trim_lo  0 0
vtrhi trim_hi  0 {vdd}
xl   refp refn en trim_lo trim_lo trim_lo trim_lo trim_hi l15 l25 l35 l45 l55 l65
+    vcmi rip rin tgtp tgtn vdd 0 ladder

* sampling array top plates
rinp vcmi inp 1k
rinn vcmi inn 1k
cinp inp 0 0.85p
cinn inn 0 0.85p

* next-stage load
clp  vresp 0 0.5p
cln  vresn 0 0.5p

* ----------------------------------------------------------------------
* Device under test, both loops opened for AC only
* ----------------------------------------------------------------------

* the core's supply runs through its own 0 V source for its current
vcore vdd vddcore 0
* TOP high and TOPB low for the track phase; the amplify phase is set below
vtop  top  0 {vdd}
vtopb topb 0 0
xa   inp inn vresp vresn rip rin rop ron rcm tail casc cmg top topb vddcore 0 amp_core
xg   ropb ronb tgtp tgtn tail nb pb pcas en enb vdd 0 gain_ota
xc   rcmb vcmo cmg nb pb pcas en vdd 0 cm_amp
xb   en enb nb pb pcas casc vcmo vdd 0 bias

* gain loop break at the OTA inputs, a series voltage injection into gates,
* so the voltage ratio across it is the loop gain
vijp ropb rop dc 0 ac 0.5
vijn ronb ron dc 0 ac -0.5

* CM loop break at the cm_amp input
vijc rcmb rcm dc 0 ac 0

.control
set num_threads=1
op
let vdd_v            = v(vdd)
set supply_v         = "$&vdd_v"
let tail_line_v      = v(tail)
let main_drain_v     = v(xa.tm)
let replica_drain_v  = v(xa.rtm)
let replica_cm_v     = (v(rop) + v(ron))/2
let main_cm_v        = (v(vresp) + v(vresn))/2
let core_ua          = i(vcore)*1e6
let replica_gain     = (v(rop) - v(ron))/(v(rip) - v(rin))
let supply_ua        = -i(vdd)*1e6
echo "tail_line_v = $&tail_line_v"
echo "main_tail_drain_v = $&main_drain_v"
echo "replica_tail_drain_v = $&replica_drain_v"
echo "replica_cm_v = $&replica_cm_v"
echo "main_cm_v = $&main_cm_v"
echo "replica_gain = $&replica_gain"
echo "core_ua = $&core_ua"
echo "supply_ua = $&supply_ua"
echo "cmg_v = $&v(cmg)"
echo "casc_v = $&v(casc)"
echo "vcmo_v = $&v(vcmo)"
echo "ota_y_v = $&v(xg.y)"

* gain loop, track phase (TOP high)
ac dec 40 100k 3g
let tgain = -(v(rop) - v(ron))/(v(ropb) - v(ronb))
let tdb = db(tgain)
let tph = 180/pi*cph(tgain)
meas ac gain_ugf_hz when tdb=0
meas ac gain_ph find tph at=gain_ugf_hz
let gain_pm = 180 + gain_ph
let gain_pm = gain_pm - 360*floor((gain_pm + 180)/360)
meas ac gain_lf_db find tdb at=100k
echo "gain_pm_deg = $&gain_pm"

* CM loop, track phase
alter vijp ac = 0
alter vijn ac = 0
alter vijc ac = 1
ac dec 40 100k 3g
let tcm = -v(rcm)/v(rcmb)
let cdb = db(tcm)
let cph_ = 180/pi*cph(tcm)
meas ac cm_ugf_hz when cdb=0
meas ac cm_ph find cph_ at=cm_ugf_hz
let cm_pm = 180 + cm_ph
let cm_pm = cm_pm - 360*floor((cm_pm + 180)/360)
meas ac cm_lf_db find cdb at=100k
echo "cm_pm_deg = $&cm_pm"

* Amplify phase (TOP low, TOPB high): the main amplifier's tail, cascode
* and CM source gates sit on their hold capacitors, off the loops' lines.
alter vtop dc = 0
alter vtopb dc = $supply_v
op
echo "amp_topb_v = $&v(topb)"
echo "amp_cmg_v = $&v(cmg)"
echo "amp_held_cm_gate_v = $&v(xa.cmgm)"
echo "amp_tail_line_v = $&v(tail)"

* CM loop, amplify phase
ac dec 40 100k 3g
let acm = -v(rcm)/v(rcmb)
let acdb = db(acm)
let acph = 180/pi*cph(acm)
meas ac amp_cm_ugf_hz when acdb=0
meas ac amp_cm_ph find acph at=amp_cm_ugf_hz
let amp_cm_pm = 180 + amp_cm_ph
let amp_cm_pm = amp_cm_pm - 360*floor((amp_cm_pm + 180)/360)
meas ac amp_cm_lf_db find acdb at=100k
echo "amp_cm_pm_deg = $&amp_cm_pm"

* gain loop, amplify phase
alter vijp ac = 0.5
alter vijn ac = -0.5
alter vijc ac = 0
ac dec 40 100k 3g
let again = -(v(rop) - v(ron))/(v(ropb) - v(ronb))
let agdb = db(again)
let agph = 180/pi*cph(again)
meas ac amp_gain_ugf_hz when agdb=0
meas ac amp_gain_ph find agph at=amp_gain_ugf_hz
let amp_gain_pm = 180 + amp_gain_ph
let amp_gain_pm = amp_gain_pm - 360*floor((amp_gain_pm + 180)/360)
meas ac amp_gain_lf_db find agdb at=100k
echo "amp_gain_pm_deg = $&amp_gain_pm"
.endc
.end
