Hebline tracking bench, near-Nyquist tone held by the sampling array
* ----------------------------------------------------------------------
* tracking.sp   Sampling array alone, HD3 of the held tone
* ----------------------------------------------------------------------

.include cells/sample_array.sp

* Bin 15 of 32 conversions at 10 MS/s is the coherent tone nearest
* 4.9 MHz. Its third harmonic folds to bin 13, clear of the fundamental.
* Two warm-up conversions come first, so the record holds 34.
.param fs=10e6 bin=15 conversions=32
.param fin={bin*fs/conversions}
.param swing={vref*pow(10, -1/20)}

* ----------------------------------------------------------------------
* Supplies, reference and common mode
* ----------------------------------------------------------------------
vdd    VDD      0  {vdd}
vrefp  refp_src 0  {vcm+vref/2}
vrefn  refn_src 0  {vcm-vref/2}
rrefp  refp_src VREFP  10
rrefn  refn_src VREFN  10

* VCMI stands in for the ladder's mid tap and its decoupling
vcmi   cmi_src  0  {vcm}
rcmi   cmi_src  VCMI   500
ccmi   VCMI     0      2p

* ----------------------------------------------------------------------
* Tone, -1 dBFS differential, 50 ohm a side
* ----------------------------------------------------------------------
vinp   srcp 0  SIN({vcm} {swing/2} {fin} 0 0 0)
vinn   srcn 0  SIN({vcm} {swing/2} {fin} 0 0 180)
rinp   srcp VINP  50
rinn   srcn VINN  50

* ----------------------------------------------------------------------
* Phases, 100 ns a conversion
* ----------------------------------------------------------------------
* CLK falls at 50 ns; TOPB rises 0.5 ns later, TRK falls 0.7 ns after
* that and AMP rises 3 ns after TRK. TOP and TRK return 2 ns after AMP
* falls. clk is only the timing reference of the record.
.param tr=0.3n
vclk   clk    0  PULSE({vdd} 0 50n {tr} {tr} 50n 100n)
rclk   clk    0  1meg
vtopb  topb_s 0  PULSE(0 {vdd} 50.5n {tr} {tr} 52.2n 100n)
vtop   top_s  0  PULSE({vdd} 0 50.5n {tr} {tr} 52.2n 100n)
vtrk   trk_s  0  PULSE({vdd} 0 51.2n {tr} {tr} 51.5n 100n)
vtrkb  trkb_s 0  PULSE(0 {vdd} 51.2n {tr} {tr} 51.5n 100n)
vamp   amp_s  0  PULSE(0 {vdd} 54.2n {tr} {tr} 46n 100n)
vampb  ampb_s 0  PULSE({vdd} 0 54.2n {tr} {tr} 46n 100n)
rtopb  topb_s TOPB 50
rtop   top_s  TOP  50
rtrk   trk_s  TRK  50
rtrkb  trkb_s TRKB 50
ramp   amp_s  AMP  50
rampb  ampb_s AMPB 50

* Code D = 0 and t = +1 in every conversion: groups 1 to 3 go up, 4 to 6
* go down, and the dither unit goes up.
rup1  amp_s  UP1  50
rup2  amp_s  UP2  50
rup3  amp_s  UP3  50
rup1b ampb_s UP1B 50
rup2b ampb_s UP2B 50
rup3b ampb_s UP3B 50
rdn4  amp_s  DN4  50
rdn5  amp_s  DN5  50
rdn6  amp_s  DN6  50
rdn4b ampb_s DN4B 50
rdn5b ampb_s DN5B 50
rdn6b ampb_s DN6B 50
rtup  amp_s  TUP  50
rtupb ampb_s TUPB 50

vlow  low  0  0
vhigh high 0  {vdd}
rdn1  low  DN1  50
rdn2  low  DN2  50
rdn3  low  DN3  50
rdn1b high DN1B 50
rdn2b high DN2B 50
rdn3b high DN3B 50
rup4  low  UP4  50
rup5  low  UP5  50
rup6  low  UP6  50
rup4b high UP4B 50
rup5b high UP5B 50
rup6b high UP6B 50
rtdn  low  TDN  50
rtdnb high TDNB 50

* ----------------------------------------------------------------------
* Array and the amplifier's input load (estimated)
* ----------------------------------------------------------------------
xarray VINP VINN VREFP VREFN VCMI TOPP TOPN TOP TOPB TRK TRKB AMP AMPB
+      UP1 UP1B DN1 DN1B UP2 UP2B DN2 DN2B UP3 UP3B DN3 DN3B
+      UP4 UP4B DN4 DN4B UP5 UP5B DN5 DN5B UP6 UP6B DN6 DN6B
+      TUP TUPB TDN TDNB VDD 0 sample_array
cinp   TOPP 0 25f
cinn   TOPN 0 25f

* Gear steps of up to 1 ns take half the iterations of trapezoidal steps
* of 0.2 ns and move HD3 at slow by 0.001 dB (0.003 dB from 0.05 ns steps).
.option num_threads=1 method=gear
.save v(clk) v(TOPP) v(TOPN)

.control
set num_threads=1
tran 0.1n 3.41u 0 1n
let vtop = v(TOPP) - v(TOPN)
set wr_singlescale
set wr_vecnames
wrdata tracking.dat clk vtop
.endc
.end
