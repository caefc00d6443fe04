Hebline power-down bench, clock stopped
* ----------------------------------------------------------------------
* pd.sp   Whole stage powered down, supply and reference current
* ----------------------------------------------------------------------

.include benches/stage_harness.inc
vclk   clk_src  0  {vdd}
vdinp  srcp     cmin  0
vdinn  srcn     cmin  0
vdith  dith_src 0  0
ven    en_src   0  0

.option num_threads=1
.save v(VDD) i(vdd) i(vrefp)

.control
set num_threads=1
* from a transient, because a failed operating point would pass silently
tran 1n 2u
meas tran ivdd  avg i(vdd)   from=1u to=2u
meas tran irefp avg i(vrefp) from=1u to=2u
let current_ua = -1e6*(ivdd + irefp)
echo "current_ua = $&current_ua"
.endc
.end
