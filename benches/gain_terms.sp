Hebline gain terms, beta, replica chord and main amplifier transfer
* ----------------------------------------------------------------------
* gain_terms.sp   Stage gain broken into its terms
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
vdd    VDD      0  {vdd}
vinp   inp_src  0  {vcm}
vinn   inn_src  0  {vcm}
rinp   inp_src  VINP  50
rinn   inn_src  VINN  50
vrefp  refp_src 0  {vcm+vref/2}
vrefn  refn_src 0  {vcm-vref/2}
rrefp  refp_src VREFP 10
rrefn  refn_src VREFN 10
ven    en_src   0  {vdd}
ren    en_src   EN    50
vtrim0 trim_lo  0  0
vtrim3 trim_hi  0  {vdd}

* one conversion of code 0 with dither +1, edges as the clock generator's
vtop   top_src  0  dc {vdd} pwl(0 {vdd} 5n {vdd} 5.2n 0)
vtopb  topb_src 0  dc 0     pwl(0 0 5n 0 5.2n {vdd})
vtrk   trk_src  0  dc {vdd} pwl(0 {vdd} 6n {vdd} 6.2n 0)
vtrkb  trkb_src 0  dc 0     pwl(0 0 6n 0 6.2n {vdd})
vamp   amp_src  0  dc 0     pwl(0 0 9n 0 9.2n {vdd})
vampb  ampb_src 0  dc {vdd} pwl(0 {vdd} 9n {vdd} 9.2n 0)
rtop   top_src  top   100
rtopb  topb_src topb  100
rtrk   trk_src  trk   100
rtrkb  trkb_src trkb  100
ramp   amp_src  on    100
rampb  ampb_src onb   100
roff   0        off   100
roffb  VDD      offb  100

* ----------------------------------------------------------------------
* Ladder, array and amplifier
* ----------------------------------------------------------------------
xladder VREFP VREFN EN trim_lo trim_lo trim_lo trim_hi l15 l25 l35 l45 l55 l65
+       vcmi rip rin tgtp tgtn VDD 0 ladder

xarray VINP VINN VREFP VREFN vcmi topp topn top topb trk trkb on onb
+      on onb off offb on onb off offb on onb off offb
+      off offb on onb off offb on onb off offb on onb
+      on onb off offb VDD 0 sample_array

* The drive sources sit between the top plates and the pair. They are 0 V
* in the transient. In the DC sweeps the top switch holds the plates at
* VCMI and the sources set the pair's input common mode and difference.
vshift shift 0 dc 0
vdrive drive 0 dc 0
eprp   ampp topp value = { v(shift) + v(drive)/2 }
eprn   ampn topn value = { v(shift) - v(drive)/2 }

xamp  ampp ampn VRESP VRESN rip rin rop ron rcm tail casc cmg top topb VDD 0 amp_core
xgota rop ron tgtp tgtn tail nb pb pcas EN enb VDD 0 gain_ota
xcma  rcm vcmo cmg nb pb pcas EN VDD 0 cm_amp
xbias EN enb nb pb pcas casc vcmo VDD 0 bias
.include benches/nextstage.sp
vclkn  clkn_src 0 0
rclkn  clkn_src clkn 50
xnext  VRESP VRESN clkn VDD 0 nextstage

.option num_threads=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* track configuration, top plates held at VCMI
op
let replica_chord = (v(rop) - v(ron))/(v(rip) - v(rin))
echo "replica_chord = $&replica_chord"
echo "tail_line_v = $&v(tail)"
echo "main_tail_drain_v = $&v(xamp.tm)"
echo "casc_v = $&v(casc)"
echo "cmg_v = $&v(cmg)"
set chord_value = $&replica_chord

* transfer at the quiescent point
dc vdrive -0.14 0.14 0.002
let vout = v(VRESP) - v(VRESN)
wrdata gain_quiescent.dat vout
destroy all

* beta and the top-plate common mode while amplifying
tran 0.02n 45n
let vr     = v(refp_src) - v(refn_src)
let topdif = v(topp) - v(topn)
let topcm  = (v(topp) + v(topn))/2 - v(vcmi)
meas tran top_step find topdif at=43n
meas tran vr_at    find vr at=43n
meas tran top_cm   find topcm at=43n
let beta = 16*top_step/vr_at
set beta_value = $&beta
set shift_value = $&top_cm
destroy all

* An operating point after the transient fails to converge here, so the
* circuit is reset before the second sweep.
reset
alter vshift dc = $shift_value
dc vdrive -0.14 0.14 0.002
let vout = v(VRESP) - v(VRESN)
wrdata gain_amplify.dat vout
destroy all
echo "beta $beta_value chord $chord_value shift $shift_value" > gain_scalars.txt
.endc
.end
