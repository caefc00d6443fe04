* ----------------------------------------------------------------------
* hebline_stage.sp   Hebline 2.5-bit front-end stage
* ----------------------------------------------------------------------

.subckt hebline_stage VDD VSS VINP VINN VREFP VREFN CLK EN DITHER
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 VRESP VRESN

* ----------------------------------------------------------------------
* Reference ladder and comparators
* ----------------------------------------------------------------------
xladder VREFP VREFN EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 l15 l25 l35 l45 l55 l65
+       vcmi rip rin tgtp tgtn VDD VSS ladder

xcmp1 VINP VINN l15 l65 strb amp EN THERM1 VDD VSS comparator
xcmp2 VINP VINN l25 l55 strb amp EN THERM2 VDD VSS comparator
xcmp3 VINP VINN l35 l45 strb amp EN THERM3 VDD VSS comparator
xcmp4 VINP VINN l45 l35 strb amp EN THERM4 VDD VSS comparator
xcmp5 VINP VINN l55 l25 strb amp EN THERM5 VDD VSS comparator
xcmp6 VINP VINN l65 l15 strb amp EN THERM6 VDD VSS comparator

* ----------------------------------------------------------------------
* Phases and switch drivers
* ----------------------------------------------------------------------
xclock CLK EN DITHER THERM1 THERM2 THERM3 THERM4 THERM5 THERM6
+      top topb trk trkb amp ampb strb
+      up1 up1b dn1 dn1b up2 up2b dn2 dn2b up3 up3b dn3 dn3b
+      up4 up4b dn4 dn4b up5 up5b dn5 dn5b up6 up6b dn6 dn6b
+      tup tupb tdn tdnb VDD VSS clockgen

* ----------------------------------------------------------------------
* Sampling array
* ----------------------------------------------------------------------
xarray VINP VINN VREFP VREFN vcmi topp topn top topb trk trkb amp ampb
+      up1 up1b dn1 dn1b up2 up2b dn2 dn2b up3 up3b dn3 dn3b
+      up4 up4b dn4 dn4b up5 up5b dn5 dn5b up6 up6b dn6 dn6b
+      tup tupb tdn tdnb VDD VSS sample_array

* ----------------------------------------------------------------------
* Residue amplifier and replica loops
* ----------------------------------------------------------------------
xamp  topp topn VRESP VRESN rip rin rop ron rcm tail casc cmg top topb VDD VSS amp_core
xgota rop ron tgtp tgtn tail nb pb pcas EN enb VDD VSS gain_ota
xcma  rcm vcmo cmg nb pb pcas EN VDD VSS cm_amp
xbias EN enb nb pb pcas casc vcmo VDD VSS bias

* ----------------------------------------------------------------------
* Wire loads, estimated
* ----------------------------------------------------------------------
* strobe and AMP run along all six comparators
cw_strb strb VSS 15f
cw_amp  amp  VSS 15f
* comparator taps, about 150 um each
cw_l15  l15  VSS 10f
cw_l25  l25  VSS 10f
cw_l35  l35  VSS 10f
cw_l45  l45  VSS 10f
cw_l55  l55  VSS 10f
cw_l65  l65  VSS 10f
* replica inputs and targets to the amplifier block
cw_rip  rip  VSS 5f
cw_rin  rin  VSS 5f
cw_tgtp tgtp VSS 5f
cw_tgtn tgtn VSS 5f
* residue to the output pins
cw_resp VRESP VSS 30f
cw_resn VRESN VSS 30f
.ends hebline_stage
