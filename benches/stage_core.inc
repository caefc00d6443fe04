* ----------------------------------------------------------------------
* stage_core.inc   Supplies, stage and loads of the clocked benches
* ----------------------------------------------------------------------
* The including deck defines clk_src, srcp, srcn (against cmin),
* dith_src, en_src and trim0_src to trim4_src.

.include cells/hebline_stage.sp
.include benches/nextstage.sp

* supplies and reference
vdd    VDD      0  {vdd}
vcmin  cmin     0  {vcm}
vrefp  refp_src 0  {vcm+vref/2}
vrefn  refn_src 0  {vcm-vref/2}
rrefp  refp_src VREFP  10
rrefn  refn_src VREFN  10

* signal, clock and logic inputs
rinp   srcp      VINP   50
rinn   srcn      VINN   50
rclk   clk_src   CLK    50
ren    en_src    EN     50
rdith  dith_src  DITHER 50
rtrim0 trim0_src TRIM0  50
rtrim1 trim1_src TRIM1  50
rtrim2 trim2_src TRIM2  50
rtrim3 trim3_src TRIM3  50
rtrim4 trim4_src TRIM4  50

* stage, next stage and logic inputs (estimated)
xstage VDD 0 VINP VINN VREFP VREFN CLK EN DITHER TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+      THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 VRESP VRESN hebline_stage
xnext  VRESP VRESN CLK VDD 0 nextstage
cth1 THERM1 0 5f
cth2 THERM2 0 5f
cth3 THERM3 0 5f
cth4 THERM4 0 5f
cth5 THERM5 0 5f
cth6 THERM6 0 5f
