* ----------------------------------------------------------------------
* cm_amp.sp   Replica output common-mode amplifier
* ----------------------------------------------------------------------
.subckt cm_amp rcm vcmo cmg nb pb pcas en vdd vss

* degenerated pair, 3 uA a side
* 56 kohm, because the CM line now also carries the main sources' gates and
* their hold capacitor, which set the dominant pole by themselves
xi1  f1  rcm  s1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2  f2  vcmo s2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs  s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=60
xt1  s1 nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xt2  s2 nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* folding sources, 12 uA a side
* folded because the 1.35 V inputs leave no room for a PMOS diode load
* 12 uA slews the CM line by 1 V in about 100 ns after a wake
xf1  f1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xf2  f2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cascodes and mirror, 9 uA a side
xk1  md  pcas f1 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xk2  cmg pcas f2 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1  md  md vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2  cmg md vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* power down
xpc  cmg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* compensation, tied to VDD like the source gates it holds
xcc  cmg vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* CM line wiring to both arrays (estimate)
cwg  cmg vss 30f
.ends cm_amp
