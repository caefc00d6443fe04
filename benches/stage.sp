Hebline stage bench, staircase transfer at 10 MS/s
* ----------------------------------------------------------------------
* stage.sp   Whole stage, staircase transfer and power
* ----------------------------------------------------------------------

.include benches/stage_core.inc
.include benches/stage_logic.inc
.include benches/stage_stimulus.inc
ven    en_src   0  {vdd}

* Gmin stepping never converges on this circuit and costs more than the
* source stepping that then finds the operating point, so it is skipped.
.option num_threads=1 gminsteps=0
.save v(VDD) v(refp_src) v(refn_src) v(clk_src) v(srcp) v(srcn) v(dith_src) v(VRESP) v(VRESN) v(VREFP) v(VREFN)
+ v(THERM1) v(THERM2) v(THERM3) v(THERM4) v(THERM5) v(THERM6)
+ v(trim0_src) v(trim1_src) v(trim2_src) v(trim3_src) v(trim4_src)
+ i(vdd) i(vrefp) i(vrefn)
+ v(xstage.tail) v(xstage.cmg) v(xstage.rop) v(xstage.ron)

.control
set num_threads=1
* ngspice lowers trtol to 1 for the whole circuit when XSPICE devices are
* present. The bridges hold no analog state, so the default of the other
* benches is kept.
set xtrtol=7
tran 2n 1210n

* operating point of the loops, end of the record
let replica_cm = (v(xstage.rop) + v(xstage.ron))/2
meas tran tail_line_v  find v(xstage.tail) at=1190n
meas tran replica_cm_v find replica_cm at=1190n
meas tran cm_line_v    find v(xstage.cmg) at=1190n

* supply and reference power over conversions 3 to 12
let power = -(v(VDD)*i(vdd) + v(refp_src)*i(vrefp) + v(refn_src)*i(vrefn))
meas tran power_avg avg power from=200n to=1200n
let power_mw = 1e3*power_avg
echo "power_mw = $&power_mw"

let clk    = v(clk_src)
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
let trim0  = v(trim0_src)
let trim1  = v(trim1_src)
let trim2  = v(trim2_src)
let trim3  = v(trim3_src)
let trim4  = v(trim4_src)
set wr_singlescale
set wr_vecnames
wrdata stage.dat vref clk vin dither vres therm1 therm2 therm3 therm4 therm5 therm6 trim0 trim1 trim2 trim3 trim4
rusage all
.endc
.end
