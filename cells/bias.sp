* ----------------------------------------------------------------------
* bias.sp   Reference current, bias lines and VCMO tap
* ----------------------------------------------------------------------
.subckt bias en enb nb pb pcas casc vcmo vdd vss

* enable inverter
xie  enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xine enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------
* Reference current, 4 uA at tt
* ----------------------------------------------------------------------

xsr  rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrr  rtop nb vss sky130_fd_pr__res_high_po w=0.35 l=281
xdn  nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn  nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS line, 4 uA into a diode
xmp  pb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp  pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp  pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS cascode line, 4 uA
* The diode runs at the cascodes' current density and the resistor drops
* 0.4 V more, so the folding nodes sit near VDD - 0.4 V at every corner.
xdc  pc1 pc1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrc  pc1 pcas vss sky130_fd_pr__res_high_po w=0.35 l=107
xmc  pcas nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------
* Supply divider, 5 uA
* ----------------------------------------------------------------------
* A plain ratio of VDD is used for both taps because VCMO must follow
* VDD - 0.45 V, and 0.75 VDD stays within 25 mV of it from 1.7 to 1.9 V.

xsd  dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd1 dtop casc vss sky130_fd_pr__res_high_po w=0.35 l=65.2
xrd2 casc vcmo vss sky130_fd_pr__res_high_po w=0.35 l=30.3
xrd3 vcmo dbot vss sky130_fd_pr__res_high_po w=0.35 l=290.0
xbd  dbot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCMO preset
* VCMO is held at VDD in power-down and comes within 30 mV of its tap some
* 0.2 to 0.4 us after a wake. Until the tail is on, the replica's outputs
* sit at VDD, and a VCMO already at its tap would have the CM amplifier pull
* the CM line back up from where its wake kick left it.
xpv  vcmo en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcv  vcmo vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire loads (estimate)
cwc  casc vss 20f
cwv  vcmo vss 10f
.ends bias
