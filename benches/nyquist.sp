Hebline near-Nyquist bench, decisions against the sampled top plates
* ----------------------------------------------------------------------
* nyquist.sp   Whole stage, -1 dBFS sine at 31/64 of the clock
* ----------------------------------------------------------------------

.include benches/stage_harness.inc
.include benches/nyquist_stimulus.inc
ven    en_src   0  {vdd}

* 4.84375 MHz, 0.4456 V peak differential. The phase puts the first
* fitted conversion (the third) at a zero of the sine, so the sixteen
* held samples sweep the magnitude from zero to 0.996 of the peak.
vdinp  srcp  cmin  sin(0  0.2228 4.84375meg 0 0 284.0625)
vdinn  srcn  cmin  sin(0 -0.2228 4.84375meg 0 0 284.0625)

* Gmin stepping never converges on this circuit and costs more than the
* source stepping that then finds the operating point, so it is skipped.
.option num_threads=1 gminsteps=0
.save v(VDD) v(clk_src) v(srcp) v(srcn) v(dith_src) v(VRESP) v(VRESN) v(VREFP) v(VREFN)
+ v(THERM1) v(THERM2) v(THERM3) v(THERM4) v(THERM5) v(THERM6) v(xstage.topp) v(xstage.topn)

.control
set num_threads=1
tran 1n 1810n
let clk    = v(clk_src)
let vin    = v(srcp) - v(srcn)
let dither = v(dith_src)
let vres   = v(VRESP) - v(VRESN)
let vref   = v(VREFP) - v(VREFN)
let vtop   = v(xstage.topp) - v(xstage.topn)
let therm1 = v(THERM1)
let therm2 = v(THERM2)
let therm3 = v(THERM3)
let therm4 = v(THERM4)
let therm5 = v(THERM5)
let therm6 = v(THERM6)
set wr_singlescale
set wr_vecnames
wrdata nyquist.dat vref clk vin dither vres vtop therm1 therm2 therm3 therm4 therm5 therm6
.endc
.end
