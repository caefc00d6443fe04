* ----------------------------------------------------------------------
* stage_harness.inc   Clocked benches with TRIM fixed at mid code
* ----------------------------------------------------------------------
* The including deck defines clk_src, srcp, srcn (against cmin),
* dith_src and en_src.

.include benches/stage_core.inc

* trim at mid code 16
vtrim0 trim0_src 0  0
vtrim1 trim1_src 0  0
vtrim2 trim2_src 0  0
vtrim3 trim3_src 0  0
vtrim4 trim4_src 0  {vdd}
