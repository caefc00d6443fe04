* ----------------------------------------------------------------------
* cm_amp.sp   Replica output common-mode amplifier
* ----------------------------------------------------------------------
.subckt cm_amp rcm vcmo cmg nb pb pcas en vdd vss

* degenerated pair, 4.5 uA a side
* 56 kohm of degeneration holds the pair's gm, and the loop's crossover,
* low; the tails' 9 uA in all pull the CM line down from VDD after a wake
xi1  f1  rcm  s1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2  f2  vcmo s2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs  s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=60
xt1  s1 nb vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
xt2  s2 nb vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58

* folding sources, 12 uA a side
* folded because the 1.35 V inputs leave no room for a PMOS diode load
* 12 uA leaves 3 uA in a cascode when the pair steers all 9 uA to its side
xf1  f1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xf2  f2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cascodes and mirror, 7.5 uA a side
xk1  md  pcas f1 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xk2  cmg pcas f2 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1  md  md vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2  cmg md vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* power down
xpc  cmg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* compensation and wake kick
* 0.65 pF, near the load of the main sources' gates and hold capacitor,
* which join the line only while the array tracks, so the loop crosses at
* 5.5 MHz tracking and 11.1 MHz amplifying at tt, below the replica's poles.
* Its far plate falls with EN's rising edge, which takes the line from VDD
* to near its operating point at once. Slewed down by the pair alone, the
* line arrived after the tail, and the replica's outputs collapsed.
xkp  kick en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn  kick en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc  cmg kick sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* CM line wiring to both arrays (estimate)
cwg  cmg vss 30f
.ends cm_amp
