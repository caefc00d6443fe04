* ----------------------------------------------------------------------
* amp_core.sp   Residue amplifier pair and half-scale replica
* ----------------------------------------------------------------------
.subckt amp_core inp inn vresp vresn rip rin rop ron rcm tail casc cmg vdd vss

* ----------------------------------------------------------------------
* Main amplifier
* ----------------------------------------------------------------------

* input pair
* lvt keeps the tail drain off the rail at fast, and W*L keeps Cgs near 25 fF
xm1  dn  inp tm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm2  dp  inn tm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6

* cascodes
xc1  vresn casc dn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 ad=5.8 as=5.8 pd=40.6 ps=40.6
xc2  vresp casc dp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 ad=5.8 as=5.8 pd=40.6 ps=40.6

* tail line diode and main tail (16 diode widths)
* the main tail runs close to triode at fast, so the line needs about 16 uA there
xd   tail tail vss vss sky130_fd_pr__nfet_01v8 w=3  l=0.5 ad=0.87  as=0.87  pd=6.6  ps=6.6
xt   tm   tailm vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.6 ps=96.6

* main tail gate filter, 20 kohm and 0.5 pF (10 ns)
* The top plates drop some 0.3 V in common mode between TRK falling and
* AMP rising, and the main tail's drain kicked the shared tail line
* through its Cgd. The replica then left its gain for about 100 ns.
xrtf tail tailm vss sky130_fd_pr__res_high_po w=0.5 l=30
xctf tailm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* pi-load, 6 kohm differential
* 12 kohm to VDD would drop 0.75 V at the slow-corner pair current against the
* 0.43 V that the CM loop leaves across it, so the CM sources always conduct
xrl1 vdd vresp vss sky130_fd_pr__res_high_po w=1 l=36.0
xrl2 vdd vresn vss sky130_fd_pr__res_high_po w=1 l=36.0
xrx1 vresp cmm vss sky130_fd_pr__res_high_po w=0.5 l=17.66
xrx2 cmm vresn vss sky130_fd_pr__res_high_po w=0.5 l=17.66

* common-mode current sources
* wide, because at fast they carry 85 uA with only 0.2 V of headroom at full swing
xp1  vresp cmg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xp2  vresn cmg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6

* ----------------------------------------------------------------------
* Replica, half width, half current, double load
* ----------------------------------------------------------------------

xr1  rdn rip rtm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xr2  rdp rin rtm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xrc1 ron casc rdn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.6 ps=20.6
xrc2 rop casc rdp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.6 ps=20.6
xrt  rtm tail vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6

* load, each leg two main units in series
xrl3 vdd  rlp1 vss sky130_fd_pr__res_high_po w=1 l=36.0
xrl4 rlp1 rop  vss sky130_fd_pr__res_high_po w=1 l=36.0
xrl5 vdd  rln1 vss sky130_fd_pr__res_high_po w=1 l=36.0
xrl6 rln1 ron  vss sky130_fd_pr__res_high_po w=1 l=36.0
xrx3 rop  rxp1 vss sky130_fd_pr__res_high_po w=0.5 l=17.66
xrx4 rxp1 rcm  vss sky130_fd_pr__res_high_po w=0.5 l=17.66
xrx5 rcm  rxn1 vss sky130_fd_pr__res_high_po w=0.5 l=17.66
xrx6 rxn1 ron  vss sky130_fd_pr__res_high_po w=0.5 l=17.66

xp3  rop cmg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xp4  ron cmg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends amp_core
