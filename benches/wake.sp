Hebline wake bench, gain recovery after enable
* ----------------------------------------------------------------------
* wake.sp   Whole stage from power-down, alternating inputs
* ----------------------------------------------------------------------

.include benches/stage_harness.inc
.include benches/wake_stimulus.inc

.option num_threads=1
.save v(clk_src) v(en_src) v(srcp) v(srcn) v(dith_src) v(VRESP) v(VRESN) v(VREFP) v(VREFN)
+ v(THERM1) v(THERM2) v(THERM3) v(THERM4) v(THERM5) v(THERM6)

.control
set num_threads=1
tran 2n 1610n
let clk    = v(clk_src)
let en     = v(en_src)
let vin    = v(srcp) - v(srcn)
let dither = v(dith_src)
let vres   = v(VRESP) - v(VRESN)
let vref   = v(VREFP) - v(VREFN)
let therm1 = v(THERM1)
let therm2 = v(THERM2)
let therm3 = v(THERM3)
let therm4 = v(THERM4)
let therm5 = v(THERM5)
let therm6 = v(THERM6)
set wr_singlescale
set wr_vecnames
wrdata wake.dat vref clk en vin dither vres therm1 therm2 therm3 therm4 therm5 therm6
.endc
.end
