* ----------------------------------------------------------------------
* stage_logic.inc   hebline_digital in Icarus, driving DITHER and TRIM
* ----------------------------------------------------------------------
* The including deck defines the stage through stage_core.inc. The logic
* is compiled by make into build/hebline_digital.vvp. Ports go to d_cosim
* in module order, buses from the most significant bit.

* bridges and logic
.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.5n t_fall=0.5n
.model logic_or  d_or rise_delay=10p fall_delay=10p
.model hebline_digital d_cosim simulation="ivlng" delay=0.1n
+ sim_args=["$ROOT/build/hebline_digital.vvp"]

* Reset pulse. RST_N starts high so that Icarus sees a falling edge, which
* an input held low from time zero does not give.
vrstn  rstn_src 0  pwl(0 {vdd} 2n {vdd} 2.5n 0 12n 0 12.5n {vdd})

* TRIM4 hold. d_cosim outputs are zero in the operating point, before
* Icarus runs, so TRIM4 is held high until after reset. The replica
* loop then starts at mid code 16, the code that make builds into the
* logic for this bench.
vhold  hold_src 0  pwl(0 {vdd} 30n {vdd} 30.5n 0)

* inputs: CLK, RST_N, EN, THERM[6:1], BACKEND[7:0] at mid code 128
ain    [CLK rstn_src EN THERM6 THERM5 THERM4 THERM3 THERM2 THERM1
+       VDD 0 0 0 0 0 0 0 hold_src]
+      [d_clk d_rst_n d_en d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1
+       d_backend7 d_backend6 d_backend5 d_backend4 d_backend3 d_backend2 d_backend1 d_backend0 d_hold]
+      logic_in

* logic, DOUT unconnected
alogic [d_clk d_rst_n d_en d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1
+       d_backend7 d_backend6 d_backend5 d_backend4 d_backend3 d_backend2 d_backend1 d_backend0]
+      [d_dither d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+       d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+      hebline_digital

* Outputs at 0 and VDD, through the bench's 50 ohm. A dac_bridge output is
* a fixed voltage that source stepping does not scale, and the operating
* point then fails over to a transient one. Its 0 to 1 level is therefore
* scaled by VDD.
atrim4 [d_trim4 d_hold] d_trim4_held logic_or
aout   [d_dither d_trim4_held d_trim3 d_trim2 d_trim1 d_trim0]
+      [dither_level trim4_level trim3_level trim2_level trim1_level trim0_level] logic_out
bdith  dith_src  0  v=v(VDD)*v(dither_level)
btrim4 trim4_src 0  v=v(VDD)*v(trim4_level)
btrim3 trim3_src 0  v=v(VDD)*v(trim3_level)
btrim2 trim2_src 0  v=v(VDD)*v(trim2_level)
btrim1 trim1_src 0  v=v(VDD)*v(trim1_level)
btrim0 trim0_src 0  v=v(VDD)*v(trim0_level)
