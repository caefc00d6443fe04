Hebline noise bench, track and amplify configurations
* ----------------------------------------------------------------------
* noise.sp   Input-referred stage noise, estimate from .noise
* ----------------------------------------------------------------------
* The phases are static here, so the clock generator and comparators are
* replaced by their settled output levels, driven through 100 ohm. Both
* are silent in .noise. The next stage is its sampling capacitance alone,
* because its own sampled noise belongs to the next stage.

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
vdd    VDD      0  {vdd}
vinp   inp_src  0  dc {vcm} ac 1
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

* phases: dc is the track configuration, the pwl is one conversion of code 0
* with dither +1, used to measure beta
vtop   top_src  0  dc {vdd} pwl(0 {vdd} 5n {vdd} 5.2n 0)
vtopb  topb_src 0  dc 0     pwl(0 0 5n 0 5.2n {vdd})
vtrk   trk_src  0  dc {vdd} pwl(0 {vdd} 6n {vdd} 6.2n 0)
vtrkb  trkb_src 0  dc 0     pwl(0 0 6n 0 6.2n {vdd})
vamp   amp_src  0  dc 0     pwl(0 0 8n 0 8.2n {vdd})
vampb  ampb_src 0  dc {vdd} pwl(0 {vdd} 8n {vdd} 8.2n 0)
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

* code 0: pairs 1 to 3 up, 4 to 6 down, dither +1, all with AMP
xarray VINP VINN VREFP VREFN vcmi topp topn top topb trk trkb on onb
+      on onb off offb on onb off offb on onb off offb
+      off offb on onb off offb on onb off offb on onb
+      on onb off offb VDD 0 sample_array

* zero-volt probes between top plates and pair, for the amplifier gain
vprp   topp ampp dc 0 ac 0
vprn   topn ampn dc 0 ac 0

xamp  ampp ampn VRESP VRESN rip rin rop ron rcm tail casc cmg top topb VDD 0 amp_core
xgota rop ron tgtp tgtn tail nb pb pcas EN enb VDD 0 gain_ota
xcma  rcm vcmo cmg nb pb pcas EN VDD 0 cm_amp
xbias EN enb nb pb pcas casc vcmo VDD 0 bias
cnextp VRESP 0 265f
cnextn VRESN 0 265f

* noiseless probe of the voltage across the sampling capacitors, weighted
* by units, whose noise is what the top-plate switch freezes
bcap sampled 0 v = (2*(v(topp)-v(xarray.bbhi)) + 2*(v(topp)-v(xarray.bblo))
+ + 2*(v(topp)-v(xarray.bbk1)) + 2*(v(topp)-v(xarray.bbk2)) + 2*(v(topp)-v(xarray.bbk3))
+ + 2*(v(topp)-v(xarray.bbk4)) + 2*(v(topp)-v(xarray.bbk5)) + 2*(v(topp)-v(xarray.bbk6))
+ + (v(topp)-v(xarray.bbd))
+ - 2*(v(topn)-v(xarray.bahi)) - 2*(v(topn)-v(xarray.balo))
+ - 2*(v(topn)-v(xarray.bak1)) - 2*(v(topn)-v(xarray.bak2)) - 2*(v(topn)-v(xarray.bak3))
+ - 2*(v(topn)-v(xarray.bak4)) - 2*(v(topn)-v(xarray.bak5)) - 2*(v(topn)-v(xarray.bak6))
+ - (v(topn)-v(xarray.bad)))/17

* Gmin stepping never converges on this circuit and costs more than the
* source stepping that then finds each operating point, so it is skipped.
.option num_threads=1 gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* beta from one conversion: top plates step by beta*Vr/16. Steps of up to
* 0.1 ns give the step of 0.02 ns steps to seven digits.
tran 0.02n 40n 0 0.1n
let vr     = v(refp_src) - v(refn_src)
let topdif = v(topp) - v(topn)
meas tran top_step find topdif at=38n
meas tran vr_at    find vr at=38n
let beta = 16*top_step/vr_at
set beta_value = $&beta
let vdd_level = v(VDD)[0]
set vdd_value = $&vdd_level
destroy all

* track configuration: noise frozen on the sampling capacitors
op
noise v(sampled) vinp dec 20 1 100g
* each noise run leaves a spectrum plot and a totals plot
setplot noise1
wrdata noise_track.dat onoise_spectrum

* amplify configuration, top plates held at VCMI through their switch
alter vtrk  dc = 0
alter vtrkb dc = $vdd_value
alter vamp  dc = $vdd_value
alter vampb dc = 0
op
let top_offset = (v(topp) + v(topn))/2 - v(vcmi)
let top_offset_mv = 1e3*top_offset
set offset_value = $&top_offset
echo "top_offset_mv = $&top_offset_mv"
echo "tail_line_v = $&v(tail)"
noise v(VRESP,VRESN) vinp dec 20 1 100g
setplot noise3
wrdata noise_amp.dat onoise_spectrum

* amplifier gain from the probes
alter vinp  ac = 0
alter vprp  ac = 0.5
alter vprn  ac = -0.5
ac dec 10 1k 10k
let gain = mag(v(VRESP) - v(VRESN))
let gain_low = gain[0]
set gain_value = $&gain_low
echo "beta $beta_value gain $gain_value top_offset $offset_value" > noise_scalars.txt
.endc
.end
