* ----------------------------------------------------------------------
* gain_ota.sp   Replica gain loop amplifier and tail line driver
* ----------------------------------------------------------------------
.subckt gain_ota rop ron tgtp tgtn tail nb pb pcas en enb vdd vss

* ----------------------------------------------------------------------
* Differential-difference input stage, folded
* ----------------------------------------------------------------------
* Each pair sees the whole 227 mV at balance, so its degeneration still
* sets the linear range, and the stage transconductance is only about 5
* times a side current. Every current that meets a folding node therefore
* has to match to a few tenths of a percent: the folding sources and the
* mirror are held by resistors, and each pair has a single tail, whose
* error is common to both sides.

* replica output pair, 96 um2 a device for 0.34 mV
* The split resistors take the tail at their midpoint; a mismatch of the
* halves enters through the high side's drop, about 2 mV for 1%. The tail
* error moves both sides alike and reaches the input only through the
* pair's curvature, about 1 mV for 1 mV of threshold, so 64 um2 does.
xa1   f1    ron   sa1   vss  sky130_fd_pr__nfet_01v8 w=12  l=8   ad=3.48  as=3.48  pd=24.58 ps=24.58
xa2   f2    rop   sa2   vss  sky130_fd_pr__nfet_01v8 w=12  l=8   ad=3.48  as=3.48  pd=24.58 ps=24.58
xra1  sa1   ta    vss        sky130_fd_pr__res_high_po w=1 l=130
xra2  sa2   ta    vss        sky130_fd_pr__res_high_po w=1 l=130
xta   ta    nt    vss   vss  sky130_fd_pr__nfet_01v8 w=16  l=4   ad=4.64  as=4.64  pd=32.58 ps=32.58

* target pair, a copy
xb1   f1    tgtp  sb1   vss  sky130_fd_pr__nfet_01v8 w=12  l=8   ad=3.48  as=3.48  pd=24.58 ps=24.58
xb2   f2    tgtn  sb2   vss  sky130_fd_pr__nfet_01v8 w=12  l=8   ad=3.48  as=3.48  pd=24.58 ps=24.58
xrb1  sb1   tb    vss        sky130_fd_pr__res_high_po w=1 l=130
xrb2  sb2   tb    vss        sky130_fd_pr__res_high_po w=1 l=130
xtb   tb    nt    vss   vss  sky130_fd_pr__nfet_01v8 w=16  l=4   ad=4.64  as=4.64  pd=32.58 ps=32.58

* folding sources, 6.3 uA a side, 72 um2 and 0.06% resistors
* The gates sit on pcas, which lies a 0.32 V resistor drop below a PMOS
* diode in the bias block; with about 0.24 V across each source resistor
* a threshold error moves the current at 3/V instead of the 9/V of a
* plain source on pb.
xrf1  vdd   sf1   vss        sky130_fd_pr__res_high_po w=3 l=346
xrf2  vdd   sf2   vss        sky130_fd_pr__res_high_po w=3 l=346
xf1   f1    pcas  sf1   vdd  sky130_fd_pr__pfet_01v8 w=24  l=3   ad=6.96  as=6.96  pd=48.58 ps=48.58
xf2   f2    pcas  sf2   vdd  sky130_fd_pr__pfet_01v8 w=24  l=3   ad=6.96  as=6.96  pd=48.58 ps=48.58

* tail line, from a folding source at 0.4 size
* The tails take 0.8 of a folding current at every corner, which leaves
* about 1.2 uA for the cascodes. With the tails on nb that margin fell to
* some 0.2 uA at slow, so nb is left unused here. With no margin the
* first stage latches off: a dark replica puts the replica pair in triode,
* which ties both folding nodes to one tail. The copy runs at 2.5 uA so
* that the tail gates charge within some 0.2 us of a wake.
xrt   vdd   st    vss        sky130_fd_pr__res_high_po w=3 l=865
xft   nt    pcas  st    vdd  sky130_fd_pr__pfet_01v8 w=9.6 l=3   ad=2.784 as=2.784 pd=19.78 ps=19.78
xnt   nt    nt    vss   vss  sky130_fd_pr__nfet_01v8 w=8   l=4   ad=2.32  as=2.32  pd=16.58 ps=16.58

* wake kick
* enb falls by the whole supply at a wake, and this capacitor takes pcas
* most of the way down with it. The folding source gates load pcas with
* some 1 pF, which the bias block's 3 uA would otherwise take 0.3 us to
* pull down at slow.
xck   pcas  enb              sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* cascodes, 2/1 for 0.15 V of saturation voltage
* The gates are on enb, at VSS while enabled, which puts the folding nodes
* a PMOS gate voltage up, near 1.2 V, and leaves the folding sources 0.6 V.
* In power-down enb turns them off, so the preset folding nodes draw
* nothing.
xk1   md    enb   f1    vdd  sky130_fd_pr__pfet_01v8 w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xk2   x     enb   f2    vdd  sky130_fd_pr__pfet_01v8 w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58

* mirror, 1.3 uA
* About 0.2 V on each source resistor sets the match at DC. The MIM
* capacitors bypass the resistors above about 2 MHz, so the mirror pole is
* that of the small devices alone. Until the tails are on after a wake the
* whole folding current runs into the mirror; the diodes then hold the
* source nodes near 0.5 V, and the capacitors recover from there.
xm1   md    md    sm1   vss  sky130_fd_pr__nfet_01v8 w=2   l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xm2   x     md    sm2   vss  sky130_fd_pr__nfet_01v8 w=2   l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xrm1  sm1   vss   vss        sky130_fd_pr__res_high_po w=0.5 l=257
xrm2  sm2   vss   vss        sky130_fd_pr__res_high_po w=0.5 l=257
xcm1  sm1   vss              sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcm2  sm2   vss              sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xdm1  sm1   sm1   vss   vss  sky130_fd_pr__nfet_01v8 w=1   l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xdm2  sm2   sm2   vss   vss  sky130_fd_pr__nfet_01v8 w=1   l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58

* windup clamp
* x is held within about 0.45 V above the mirror node, because a rail-to-rail
* swing of x takes about a microsecond to integrate back through the Miller cap
* after the replica gain has been pulled to zero
xcl   x     x     md    vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------
* Output stage, 4 uA
* ----------------------------------------------------------------------

* W/L = 8 keeps it in saturation where y sits near 0.16 V, at 1.7 V with low
* resistance
xs2   y     x     vss   vss  sky130_fd_pr__nfet_01v8 w=8   l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58
xl2   y     pb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58

* nulling resistor, about 50 kohm
* The 160 fF Miller cap holds the crossover near 6 MHz at slow, where the
* tail line's own pole lies not far above it.
xrz   x     z     vss        sky130_fd_pr__res_high_po w=0.35 l=50
xcc   z     y                sky130_fd_pr__cap_mim_m3_1 w=9   l=9
cwx   x     vss   5f
* Miller cap bottom plate (estimate)
cwy   y     vss   20f

* ----------------------------------------------------------------------
* Tail line driver
* ----------------------------------------------------------------------
* The limiter caps the line current near 64 uA at tt, about 2.5 times the
* fast-corner need, and still some 40 uA with the bias line low at 1.7 V
* and 85 C on the fast process. A line forced high would otherwise push pair and cascode
* into triode, where the replica gain drops and the loop would hold the line
* there. The cap also bounds the replica's overshoot after a wake.

xlim  lim   pb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=16  l=0.5 ad=4.64  as=4.64  pd=32.6  ps=32.6
* narrow, so y has little dead range to cross while the line sits on its
* limiter after a wake, and wide enough to keep y some 0.15 V off the rail
* at 1.7 V with the fast process and low resistance
xctl  tail  y     lim   vdd  sky130_fd_pr__pfet_01v8 w=4   l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58

* power down
* y is held low, so the line is driven from its limiter as soon as the
* bias lines come up, rather than after y has slewed down from VDD
xpy   y     enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpt   tail  enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The folding nodes are held at VDD so that the first stage works at once
* after a wake. Left low, they charged through the large input devices in
* some 300 ns at slow while the output stage sat at its clamp.
xpf1  f1    en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpf2  f2    en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends gain_ota
