Hebline settle bench, largest residue steps of both signs
* ----------------------------------------------------------------------
* settle.sp   Whole stage, residue settling to 0.1% of full scale
* ----------------------------------------------------------------------

.include benches/stage_harness.inc

* every cell, so the deck also runs where only the drawn core is listed
.include cells/sample_array.sp
.include cells/ladder.sp
.include cells/comparator.sp
.include cells/amp_core.sp
.include cells/gain_ota.sp
.include cells/cm_amp.sp
.include cells/bias.sp
.include cells/clockgen.sp

.include benches/settle_stimulus.inc
ven    en_src   0  {vdd}

* Gmin stepping never converges on this circuit and costs more than the
* source stepping that then finds the operating point, so it is skipped.
.option num_threads=1 gminsteps=0
.save v(clk_src) v(xstage.amp) v(VRESP) v(VRESN)

.control
set num_threads=1
tran 0.5n 501n
let clk  = v(clk_src)
let amp  = v(xstage.amp)
let vres = v(VRESP) - v(VRESN)
set wr_singlescale
set wr_vecnames
wrdata settle.dat clk amp vres
.endc
.end
