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
vtrim4 trim_hi  0  {vdd}

* tracking to 3.3 us, then one conversion of code 0 with dither +1
vtop   top_src  0  pwl(0 {vdd} 3.3u {vdd} 3.3002u 0)
vtopb  topb_src 0  pwl(0 0 3.3u 0 3.3002u {vdd})
vtrk   trk_src  0  pwl(0 {vdd} 3.301u {vdd} 3.3012u 0)
vtrkb  trkb_src 0  pwl(0 0 3.301u 0 3.3012u {vdd})
vamp   amp_src  0  pwl(0 0 3.304u 0 3.3042u {vdd})
vampb  ampb_src 0  pwl(0 {vdd} 3.304u {vdd} 3.3042u 0)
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
xladder VREFP VREFN EN trim_lo trim_lo trim_lo trim_lo trim_hi l15 l25 l35 l45 l55 l65
+       vcmi rip rin tgtp tgtn VDD 0 ladder

xarray VINP VINN VREFP VREFN vcmi topp topn top topb trk trkb on onb
+      on onb off offb on onb off offb on onb off offb
+      off offb on onb off offb on onb off offb on onb
+      on onb off offb VDD 0 sample_array

* The drive sits between the top plates and the pair. It sweeps the pair's
* input difference once while the top switch holds the plates at VCMI, and
* once while amplifying, with the plates at their own common mode.
vdrive drive 0 pwl(0 -0.18 1u -0.18 3u 0.18 3.1u 0 3.45u 0 3.5u -0.18 5.5u 0.18)
eprp   ampp topp value = { v(drive)/2 }
eprn   ampn topn value = { -v(drive)/2 }

xamp  ampp ampn VRESP VRESN rip rin rop ron rcm tail casc cmg top topb VDD 0 amp_core
xgota rop ron tgtp tgtn tail nb pb pcas EN enb VDD 0 gain_ota
xcma  rcm vcmo cmg nb pb pcas EN VDD 0 cm_amp
xbias EN enb nb pb pcas casc vcmo VDD 0 bias
.include benches/nextstage.sp
vclkn  clkn_src 0 0
rclkn  clkn_src clkn 50
xnext  VRESP VRESN clkn VDD 0 nextstage

.option num_threads=1
.save v(topp) v(topn) v(vcmi) v(rop) v(ron) v(rip) v(rin) v(refp_src) v(refn_src)
+ v(ampp) v(ampn) v(VRESP) v(VRESN) v(top)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 5.5u

* replica chord while tracking, beta and top-plate common mode while amplifying
let replica_gain = (v(rop) - v(ron))/(v(rip) - v(rin))
let topdif = v(topp) - v(topn)
let topcm  = (v(topp) + v(topn))/2 - v(vcmi)
let vr     = v(refp_src) - v(refn_src)
meas tran chord    find replica_gain at=3.2u
meas tran top_step find topdif at=3.4u
meas tran top_cm   find topcm at=3.4u
meas tran vr_at    find vr at=3.4u
let beta = 16*top_step/vr_at
echo "beta $&beta chord $&chord shift $&top_cm" > gain_scalars.txt

* both sweeps, against the pair's own input difference
let x    = v(ampp) - v(ampn)
let vout = v(VRESP) - v(VRESN)
let top  = v(top)
wrdata gain_sweep.dat x vout top
.endc
.end
