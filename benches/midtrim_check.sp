midtrim_check mid-trim bench on the stage bench's own mismatch draw
* ----------------------------------------------------------------------
* midtrim_check.sp   Mid-trim bench on the stage bench's die
* ----------------------------------------------------------------------
* The kit draws each device's mismatch as its instance is expanded, in
* netlist order, so a sample seed names the same die in two decks only
* where the devices come in the same order. The stage below holds the
* instances of hebline_stage in its order and is the first instance of
* the deck, as in the stage bench, with the pair's inputs, the replica's
* inputs and the tail line brought out for the mid-trim drives.
.option num_threads=1 gminsteps=0

.nodeset v(xstage.tail)=0.68 v(xstage.cmg)=0.77 v(xstage.rop)=1.45 v(xstage.ron)=1.23
.nodeset v(xstage.xgota.y)=0.29 v(vresp)=1.34 v(vresn)=1.34 v(xstage.rcm)=1.34

.subckt midtrim_stage VDD VSS VREFP VREFN CLK EN DITHER TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ AMPP AMPN RIPG RING VCMI RIP RIN TAIL VRESP VRESN

xladder VREFP VREFN EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 l15 l25 l35 l45 l55 l65
+       VCMI RIP RIN tgtp tgtn VDD VSS ladder

xcmp1 VINP VINN l15 l65 strb amp EN THERM1 VDD VSS comparator
xcmp2 VINP VINN l25 l55 strb amp EN THERM2 VDD VSS comparator
xcmp3 VINP VINN l35 l45 strb amp EN THERM3 VDD VSS comparator
xcmp4 VINP VINN l45 l35 strb amp EN THERM4 VDD VSS comparator
xcmp5 VINP VINN l55 l25 strb amp EN THERM5 VDD VSS comparator
xcmp6 VINP VINN l65 l15 strb amp EN THERM6 VDD VSS comparator

xclock CLK EN DITHER THERM1 THERM2 THERM3 THERM4 THERM5 THERM6
+      top topb trk trkb amp ampb strb
+      up1 up1b dn1 dn1b up2 up2b dn2 dn2b up3 up3b dn3 dn3b
+      up4 up4b dn4 dn4b up5 up5b dn5 dn5b up6 up6b dn6 dn6b
+      tup tupb tdn tdnb VDD VSS clockgen

xarray VINP VINN VREFP VREFN VCMI topp topn top topb trk trkb amp ampb
+      up1 up1b dn1 dn1b up2 up2b dn2 dn2b up3 up3b dn3 dn3b
+      up4 up4b dn4 dn4b up5 up5b dn5 dn5b up6 up6b dn6 dn6b
+      tup tupb tdn tdnb VDD VSS sample_array

xamp  AMPP AMPN VRESP VRESN RIPG RING rop ron rcm TAIL casc cmg top topb VDD VSS amp_core
xgota rop ron tgtp tgtn TAIL nb pb pcas EN enb VDD VSS gain_ota
xcma  rcm vcmo cmg nb pb pcas EN VDD VSS cm_amp
xbias EN enb nb pb pcas casc vcmo VDD VSS bias

* the inputs rest on the common mode while the array tracks
rinp  VINP VCMI 1meg
rinn  VINN VCMI 1meg
.ends midtrim_stage

vdd    VDD      0  {vdd}
vrefp  refp_src 0  {vcm+vref/2}
vrefn  refn_src 0  {vcm-vref/2}
rrefp  refp_src VREFP  10
rrefn  refn_src VREFN  10
vclk   CLK      0  {vdd}
ven    EN       0  {vdd}
vdith  DITHER   0  0
vtrlo  trim_lo  0  0
vtrhi  trim_hi  0  {vdd}

xstage VDD 0 VREFP VREFN CLK EN DITHER trim_lo trim_lo trim_lo trim_lo trim_hi
+      ampp ampn ripg ring vcmi rip rin tail vresp vresn midtrim_stage
.include benches/nextstage.sp
xnext  vresp vresn clkn VDD 0 nextstage
vclkn  clkn 0 0

* ----------------------------------------------------------------------
* Drives, as the mid-trim bench
* ----------------------------------------------------------------------
vmain drive 0 pwl(0 0 0.5u -0.03 9.5u 0.03)
emp   ampp vcmi value = { v(drive)/2 }
emn   ampn vcmi value = { -v(drive)/2 }
vrep  rdrive 0 pwl(0 0 0.5u 0 9.5u -0.1)
erp   ripg rip value = { v(rdrive)/2 }
ern   ring rin value = { -v(rdrive)/2 }
vhold hold 0 0
rhold hold tail 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let step   = v(rip) - v(rin)
let target = v(xstage.tgtp) - v(xstage.tgtn)
let output = v(xstage.rop) - v(xstage.ron)
let line   = v(tail)
set held = "$&line"
echo "step_v $&step" > midtrim_scalars.txt
echo "target_v $&target" >> midtrim_scalars.txt
echo "replica_out_v $&output" >> midtrim_scalars.txt
echo "tail_line_v $&line" >> midtrim_scalars.txt

alter vhold dc = $held
alter rhold = 1
tran 50n 9.5u 0.5u
let x    = v(drive)
let vout = v(vresp) - v(vresn)
let rx   = v(rdrive)
let rout = v(xstage.rop) - v(xstage.ron)
wrdata midtrim_ramps.dat x vout rx rout
.endc
.end
