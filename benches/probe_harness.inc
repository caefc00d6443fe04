* ----------------------------------------------------------------------
* probe_harness.inc   Stage with its decisions set by the bench
* ----------------------------------------------------------------------
* The blocks of hebline_stage wired as there, less the six comparators:
* THERM1..6 come from bench sources, so every conversion has the code
* that the bench chooses. The including deck defines clk_src, srcp and
* srcn (against cmin), dith_src, the therm sources th1_src..th6_src and
* the trim sources trim0_src..trim4_src.

.include benches/nextstage.sp

* ----------------------------------------------------------------------
* Supplies, reference and inputs
* ----------------------------------------------------------------------
vdd    VDD      0  {vdd}
vcmin  cmin     0  {vcm}
vrefp  refp_src 0  {vcm+vref/2}
vrefn  refn_src 0  {vcm-vref/2}
ven    en_src   0  {vdd}
rrefp  refp_src VREFP  10
rrefn  refn_src VREFN  10
rinp   srcp     VINP   50
rinn   srcn     VINN   50
rclk   clk_src  CLK    50
ren    en_src   EN     50
rdith  dith_src DITHER 50
rth1   th1_src  THERM1 50
rth2   th2_src  THERM2 50
rth3   th3_src  THERM3 50
rth4   th4_src  THERM4 50
rth5   th5_src  THERM5 50
rth6   th6_src  THERM6 50
rtrim0 trim0_src TRIM0 50
rtrim1 trim1_src TRIM1 50
rtrim2 trim2_src TRIM2 50
rtrim3 trim3_src TRIM3 50
rtrim4 trim4_src TRIM4 50

* ----------------------------------------------------------------------
* Stage blocks, comparators left out
* ----------------------------------------------------------------------
xladder VREFP VREFN EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 l15 l25 l35 l45 l55 l65
+       vcmi rip rin tgtp tgtn VDD 0 ladder

xclock CLK EN DITHER THERM1 THERM2 THERM3 THERM4 THERM5 THERM6
+      top topb trk trkb amp ampb strb
+      up1 up1b dn1 dn1b up2 up2b dn2 dn2b up3 up3b dn3 dn3b
+      up4 up4b dn4 dn4b up5 up5b dn5 dn5b up6 up6b dn6 dn6b
+      tup tupb tdn tdnb VDD 0 clockgen

xarray VINP VINN VREFP VREFN vcmi topp topn top topb trk trkb amp ampb
+      up1 up1b dn1 dn1b up2 up2b dn2 dn2b up3 up3b dn3 dn3b
+      up4 up4b dn4 dn4b up5 up5b dn5 dn5b up6 up6b dn6 dn6b
+      tup tupb tdn tdnb VDD 0 sample_array

xamp  topp topn VRESP VRESN rip rin rop ron rcm tail casc cmg top topb VDD 0 amp_core
xgota rop ron tgtp tgtn tail nb pb pcas EN enb VDD 0 gain_ota
xcma  rcm vcmo cmg nb pb pcas EN VDD 0 cm_amp
xbias EN enb nb pb pcas casc vcmo VDD 0 bias

* ----------------------------------------------------------------------
* Loads, as in the stage
* ----------------------------------------------------------------------
xnext  VRESP VRESN CLK VDD 0 nextstage
cw_strb strb  0 15f
cw_amp  amp   0 15f
cw_l15  l15   0 10f
cw_l25  l25   0 10f
cw_l35  l35   0 10f
cw_l45  l45   0 10f
cw_l55  l55   0 10f
cw_l65  l65   0 10f
cw_rip  rip   0 5f
cw_rin  rin   0 5f
cw_tgtp tgtp  0 5f
cw_tgtn tgtn  0 5f
cw_resp VRESP 0 30f
cw_resn VRESN 0 30f
