* ----------------------------------------------------------------------
* nextstage.sp   Next-stage sampling network, bench load
* ----------------------------------------------------------------------
* A copy of the following stage's front: 250 fF a side, bottom-plate
* sampling during this stage's amplification, top plates reset to its own
* VCMI, and bottom plates taken to vcm in its own amplification phase.

.subckt nextstage VRESP VRESN CLK VDD VSS
.param wn=1 wp=2 ln=0.15

* phases
xi1 CLK  clkb  VDD VSS nextstage_inv
xi2 clkb clk1  VDD VSS nextstage_inv
xi3 clk1 trkb2 VDD VSS nextstage_inv
xi4 trkb2 trk2 VDD VSS nextstage_inv
xn1 clkb trkb2 amp  VDD VSS nextstage_nor
xi5 amp  ampb  VDD VSS nextstage_inv

* own references
vcmi_next vcmi_src VSS 1.1
rcmi_next vcmi_src vcmi 2k
vdac_next vdac_src VSS {vcm}
rdac_next vdac_src vdac 100

* sampling caps
xcp topp botp sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcn topn botn sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
* amplifier input and wiring, estimated
ctp topp VSS 30f
ctn topn VSS 30f
cbp botp VSS 15f
cbn botn VSS 15f

* top-plate reset, opens first at the CLK rising edge
xtp topp vcmi clkb clk1 VDD VSS nextstage_tg
xtn topn vcmi clkb clk1 VDD VSS nextstage_tg
* bottom-plate sampling
xbp botp VRESP trkb2 trk2 VDD VSS nextstage_tg
xbn botn VRESN trkb2 trk2 VDD VSS nextstage_tg
* own amplification: bottom plates to its DAC level
xap botp vdac amp ampb VDD VSS nextstage_tg
xan botn vdac amp ampb VDD VSS nextstage_tg
.ends nextstage

.subckt nextstage_inv a y VDD VSS
xmp y a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends nextstage_inv

.subckt nextstage_nor a b y VDD VSS
xmp1 mid a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 y b mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn2 y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends nextstage_nor

.subckt nextstage_tg a b on onb VDD VSS
xmn a on b VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp a onb b VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends nextstage_tg
