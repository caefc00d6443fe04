Hebline array mismatch bench, dither and DAC steps of the sampling array
* ----------------------------------------------------------------------
* array_mismatch.sp   Sampling array alone, dither and DAC step sizes
* ----------------------------------------------------------------------

.include cells/sample_array.sp

* ----------------------------------------------------------------------
* Supplies, reference and common mode
* ----------------------------------------------------------------------
vdd    VDD      0  {vdd}
vhigh  high     0  {vdd}
vrefp  refp_src 0  {vcm+vref/2}
vrefn  refn_src 0  {vcm-vref/2}
rrefp  refp_src VREFP  10
rrefn  refn_src VREFN  10

* VCMI stands in for the ladder's mid tap and its decoupling
vcmi   cmi_src  0  {vcm}
rcmi   cmi_src  VCMI   500
ccmi   VCMI     0      2p

* ----------------------------------------------------------------------
* Conversions, 100 ns each
* ----------------------------------------------------------------------
* conversion  0     1     2     3     4  5  6  7  8  9  10
* input       0    +0.2  -0.2   0     0  0  0  0  0  0  0
* code D      0     0     0     0    -3 -2 -1  0  1  2  3
* dither t   +1    +1    +1    -1    +1 in the rest
* Each value changes 20 ns into tracking, while every DAC switch is off.
.param vstep=0.2
vinp   srcp  0  PWL(0 {vcm} 120n {vcm} 121n {vcm+vstep/2} 220n {vcm+vstep/2} 221n {vcm-vstep/2}
+                 320n {vcm-vstep/2} 321n {vcm})
vinn   srcn  0  PWL(0 {vcm} 120n {vcm} 121n {vcm-vstep/2} 220n {vcm-vstep/2} 221n {vcm+vstep/2}
+                 320n {vcm+vstep/2} 321n {vcm})
rinp   srcp  VINP  50
rinn   srcn  VINN  50

vcode  code  0  PWL(0 0 420n 0 421n -3 520n -3 521n -2 620n -2 621n -1 720n -1 721n 0
+                 820n 0 821n 1 920n 1 921n 2 1020n 2 1021n 3)
vsign  sign  0  PWL(0 1 320n 1 321n -1 420n -1 421n 1)
rcode  code  0  1meg
rsign  sign  0  1meg

* ----------------------------------------------------------------------
* Phases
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
rtopb  topb_s TOPB 50
rtop   top_s  TOP  50
rtrk   trk_s  TRK  50
rtrkb  trkb_s TRKB 50
ramp   amp_s  AMP  50
bampb  ampb_s 0    V = v(high) - v(amp_s)
rampb  ampb_s AMPB 50

* DAC and dither drivers: group k goes up when D >= k - 3, else down
bup1  up1_s 0  V = v(amp_s) * u(v(code) + 2.5)
bup2  up2_s 0  V = v(amp_s) * u(v(code) + 1.5)
bup3  up3_s 0  V = v(amp_s) * u(v(code) + 0.5)
bup4  up4_s 0  V = v(amp_s) * u(v(code) - 0.5)
bup5  up5_s 0  V = v(amp_s) * u(v(code) - 1.5)
bup6  up6_s 0  V = v(amp_s) * u(v(code) - 2.5)
bdn1  dn1_s 0  V = v(amp_s) * u(-2.5 - v(code))
bdn2  dn2_s 0  V = v(amp_s) * u(-1.5 - v(code))
bdn3  dn3_s 0  V = v(amp_s) * u(-0.5 - v(code))
bdn4  dn4_s 0  V = v(amp_s) * u(0.5 - v(code))
bdn5  dn5_s 0  V = v(amp_s) * u(1.5 - v(code))
bdn6  dn6_s 0  V = v(amp_s) * u(2.5 - v(code))
btup  tup_s 0  V = v(amp_s) * u(v(sign))
btdn  tdn_s 0  V = v(amp_s) * u(-v(sign))

bup1b up1b_s 0  V = v(high) - v(up1_s)
bup2b up2b_s 0  V = v(high) - v(up2_s)
bup3b up3b_s 0  V = v(high) - v(up3_s)
bup4b up4b_s 0  V = v(high) - v(up4_s)
bup5b up5b_s 0  V = v(high) - v(up5_s)
bup6b up6b_s 0  V = v(high) - v(up6_s)
bdn1b dn1b_s 0  V = v(high) - v(dn1_s)
bdn2b dn2b_s 0  V = v(high) - v(dn2_s)
bdn3b dn3b_s 0  V = v(high) - v(dn3_s)
bdn4b dn4b_s 0  V = v(high) - v(dn4_s)
bdn5b dn5b_s 0  V = v(high) - v(dn5_s)
bdn6b dn6b_s 0  V = v(high) - v(dn6_s)
btupb tupb_s 0  V = v(high) - v(tup_s)
btdnb tdnb_s 0  V = v(high) - v(tdn_s)

rup1  up1_s  UP1  50
rup2  up2_s  UP2  50
rup3  up3_s  UP3  50
rup4  up4_s  UP4  50
rup5  up5_s  UP5  50
rup6  up6_s  UP6  50
rdn1  dn1_s  DN1  50
rdn2  dn2_s  DN2  50
rdn3  dn3_s  DN3  50
rdn4  dn4_s  DN4  50
rdn5  dn5_s  DN5  50
rdn6  dn6_s  DN6  50
rtup  tup_s  TUP  50
rtdn  tdn_s  TDN  50
rup1b up1b_s UP1B 50
rup2b up2b_s UP2B 50
rup3b up3b_s UP3B 50
rup4b up4b_s UP4B 50
rup5b up5b_s UP5B 50
rup6b up6b_s UP6B 50
rdn1b dn1b_s DN1B 50
rdn2b dn2b_s DN2B 50
rdn3b dn3b_s DN3B 50
rdn4b dn4b_s DN4B 50
rdn5b dn5b_s DN5B 50
rdn6b dn6b_s DN6B 50
rtupb tupb_s TUPB 50
rtdnb tdnb_s TDNB 50

* ----------------------------------------------------------------------
* Array and the amplifier's input load (estimated)
* ----------------------------------------------------------------------
xarray VINP VINN VREFP VREFN VCMI TOPP TOPN TOP TOPB TRK TRKB AMP AMPB
+      UP1 UP1B DN1 DN1B UP2 UP2B DN2 DN2B UP3 UP3B DN3 DN3B
+      UP4 UP4B DN4 DN4B UP5 UP5B DN5 DN5B UP6 UP6B DN6 DN6B
+      TUP TUPB TDN TDNB VDD 0 sample_array
cinp   TOPP 0 25f
cinn   TOPN 0 25f

* Trapezoidal steps ring at the switch edges and need 0.2 ns for the held
* plates. Gear steps of up to 1 ns take half the iterations and move no
* step error of the 50 samples by more than 0.002%.
.option num_threads=1 method=gear
.save v(clk) v(TOPP) v(TOPN) v(VINP) v(VINN) v(VREFP) v(VREFN)

.control
set num_threads=1
tran 0.1n 1101n 0 1n
let vtop = v(TOPP) - v(TOPN)
let vin  = v(VINP) - v(VINN)
let vr   = v(VREFP) - v(VREFN)
set wr_singlescale
set wr_vecnames
wrdata array_mismatch.dat clk vtop vin vr
.endc
.end
