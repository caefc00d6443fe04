midtrim replica loop and main pair at mid trim, operating point and DC transfer
* ----------------------------------------------------------------------
* midtrim.sp   Mid-trim gain and its offset terms
* ----------------------------------------------------------------------
.option num_threads=1 gminsteps=0

* The loops' operating point takes some 30 s of gmin and source stepping
* from zero, and converges at once from near its typical solution. The
* node sets below are that solution at tt, and a mismatch sample starts
* from them without source stepping.
.nodeset v(tail)=0.6793 v(vresp)=1.3424 v(vresn)=1.3424 v(xa.rtm)=0.3360
.nodeset v(xa.tm)=0.3347 v(xa.tailm)=0.6793 v(xa.cmgm)=0.7665 v(ron)=1.2304
.nodeset v(cmg)=0.7665 v(rop)=1.4535 v(xa.rdp)=0.7848 v(xa.cascm)=1.4867
.nodeset v(xa.dp)=0.7695 v(xa.dn)=0.7695 v(xa.rdn)=0.7563 v(casc)=1.4867
.nodeset v(xa.cmm)=1.3424 v(rcm)=1.3419 v(xg.f1)=1.2250 v(xg.sa1)=0.5260
.nodeset v(xg.f2)=1.2236 v(xg.sa2)=0.6465 v(xg.ta)=0.4771 v(xg.nt)=0.6306
.nodeset v(xg.sb1)=0.3900 v(xg.sb2)=0.2697 v(xg.tb)=0.2232 v(xg.sf1)=1.5627
.nodeset v(xg.sf2)=1.5627 v(pcas)=0.3283 v(xg.st)=1.5600 v(xg.md)=0.9169
.nodeset v(xg.x)=0.6740 v(xg.sm1)=0.2155 v(xg.sm2)=0.2145 v(xg.y)=0.2589
.nodeset v(pb)=0.6042 v(xg.z)=0.6740 v(xg.lim)=1.7500 v(xc.f1)=1.5881
.nodeset v(xc.s1)=0.5309 v(xc.f2)=1.5880 v(vcmo)=1.3424 v(xc.s2)=0.5312
.nodeset v(nb)=0.7929 v(xc.md)=0.7841

* supply and enable
vdd  vdd 0 {vdd}
ven  enx 0 {vdd}
ren  enx en 50

* reference ladder, trim at mid code 16
vrefp refp_src 0 {vcm + vref/2}
vrefn refn_src 0 {vcm - vref/2}
rrefp refp_src refp 10
rrefn refn_src refn 10
vtrlo trim_lo  0 0
vtrhi trim_hi  0 {vdd}
xl   refp refn en trim_lo trim_lo trim_lo trim_lo trim_hi l15 l25 l35 l45 l55 l65
+    vcmi rip rin tgtp tgtn vdd 0 ladder

* ----------------------------------------------------------------------
* Drives
* ----------------------------------------------------------------------
* Both ramps start after the operating point and run slowly against the
* loads' time constants. vmain sweeps the main pair's input difference
* about VCMI with the top switch closed, as while the array tracks. vrep
* sits in series with the replica's inputs, so that with the tail line
* held it finds the replica's own offset. The DC sweeps of the same
* drives fell back on source stepping at nearly every point.
vmain drive 0 pwl(0 0 0.5u -0.03 9.5u 0.03)
emp   inp vcmi value = { v(drive)/2 }
emn   inn vcmi value = { -v(drive)/2 }
vrep  rdrive 0 pwl(0 0 0.5u 0 9.5u -0.1)
erp   ripg rip value = { v(rdrive)/2 }
ern   ring rin value = { -v(rdrive)/2 }

* tail line hold, open until the operating point is known
vhold hold 0 0
rhold hold tail 1e12

* next-stage load
clp  vresp 0 0.5p
cln  vresn 0 0.5p

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
* The kit draws each device's mismatch as its instance is expanded, in
* netlist order. The clock generator and the array, idle with CLK high,
* stand before the amplifier as in the trim search's deck, so that a seed
* draws the same die here and there.
vclk  clk  0 {vdd}
vdith dith 0 0
vth   th   0 0
rvinp vinp vcmi 1meg
rvinn vinn vcmi 1meg
xclock clk en dith th th th th th th
+      top topb trk trkb amp ampb strb
+      up1 up1b dn1 dn1b up2 up2b dn2 dn2b up3 up3b dn3 dn3b
+      up4 up4b dn4 dn4b up5 up5b dn5 dn5b up6 up6b dn6 dn6b
+      tup tupb tdn tdnb vdd 0 clockgen
xarray vinp vinn refp refn vcmi topp topn top topb trk trkb amp ampb
+      up1 up1b dn1 dn1b up2 up2b dn2 dn2b up3 up3b dn3 dn3b
+      up4 up4b dn4 dn4b up5 up5b dn5 dn5b up6 up6b dn6 dn6b
+      tup tupb tdn tdnb vdd 0 sample_array

xa   inp inn vresp vresn ripg ring rop ron rcm tail casc cmg top topb vdd 0 amp_core
xg   rop ron tgtp tgtn tail nb pb pcas en enb vdd 0 gain_ota
xc   rcm vcmo cmg nb pb pcas en vdd 0 cm_amp
xb   en enb nb pb pcas casc vcmo vdd 0 bias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* loop equilibrium
op
let step   = v(rip) - v(rin)
let target = v(tgtp) - v(tgtn)
let output = v(rop) - v(ron)
let line   = v(tail)
set held = "$&line"
echo "step_v $&step" > midtrim_scalars.txt
echo "target_v $&target" >> midtrim_scalars.txt
echo "replica_out_v $&output" >> midtrim_scalars.txt
echo "tail_line_v $&line" >> midtrim_scalars.txt

* both ramps with the tail line held at the equilibrium
alter vhold dc = $held
alter rhold = 1
tran 50n 9.5u 0.5u
let x    = v(drive)
let vout = v(vresp) - v(vresn)
let rx   = v(rdrive)
let rout = v(rop) - v(ron)
wrdata midtrim_ramps.dat x vout rx rout
.endc
.end
