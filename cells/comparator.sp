* ----------------------------------------------------------------------
* comparator.sp   StrongARM comparator with two input pairs, SR latch
* ----------------------------------------------------------------------

.subckt comparator INP INN REFP REFN STRB AMP EN OUT VDD VSS

* ----------------------------------------------------------------------
* Strobe buffer
* ----------------------------------------------------------------------
* The core runs from CK, two inverters behind STRB. The reset gate takes
* STRB itself, so at the falling edge it is released before the core
* precharges its outputs, which would otherwise glitch the latch.
XMB1N  CKB   STRB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB1P  CKB   STRB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMB2N  CK    CKB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2P  CK    CKB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------
* Tail bias
* ----------------------------------------------------------------------
* A long PMOS sets about 2.8 uA into the diode, which each tail source
* mirrors to about 65 uA at tt. EN low opens the PMOS and grounds VB, so
* the bias and the keep-alive sources draw nothing in power-down. The
* current charges VB and its capacitor within about 0.25 us of EN at
* slow, because at 0.7 uA the comparators decided wrongly for 1 us.
XME1N  ENB   EN    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XME1P  ENB   EN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBP   VB    ENB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBD   VB    VB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMBO   VB    ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* holds VB against the step of the tail sources at the strobe
XCB    VB    VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ----------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------
* Pair A weighs INP against REFP, pair B weighs INN against REFN. At the
* threshold each pair holds the input common-mode offset across its own
* gates, and the two pairs cancel only while their transfers are equal,
* so each pair has its own tail source below its clock switch rather
* than a switch whose current follows the pair's common mode.
* XP collects INP and REFN, so XP and OA fall first when
* (INP - REFP) > (INN - REFN).

* Low-threshold pairs, each in an isolated p-well tied to its sources.
* The low pair of an outer comparator has its gates near 0.74 V at the
* bottom of the common-mode range, which leaves some 0.1 V for the tail
* source at slow, and the tie gives both pairs the same body bias.
* 5.5 mV*um / sqrt(9 um2) = 1.8 mV a device
XM1    XP    INP   SA    SA   sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
XM2    XN    REFP  SA    SA   sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
XM3    XN    INN   SB    SB   sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
XM4    XP    REFN  SB    SB   sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

* tail sources and their clock switches
XMIA   SA    VB    TA    VSS  sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMIB   SB    VB    TB    VSS  sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTA   TA    CK    VSS   VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB   TB    CK    VSS   VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Keep-alive sources hold each pair source near its operating point
* during reset. Without them the sources float up by a threshold, and
* the tail spends the first nanosecond pulling them down by an amount
* that depends on the common mode.
XMKA   SA    VB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKB   SB    VB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cross-coupled pair
XM5    OA    OB    XP    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6    OB    OA    XN    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7    OA    OB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8    OB    OA    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
XMR1   OA    CK    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2   OB    CK    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3   XP    CK    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4   XN    CK    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------
* Set and reset
* ----------------------------------------------------------------------
* SET = not OA and not AMP, so a decision after AMP rises is dropped.
XMS1N  SET   OA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2N  SET   AMP   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1P  SET   OA    SM    VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMS2P  SM    AMP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* Load OB with an equal unused gate: an unequal load on OA and OB is an offset.
XMD1N  SETD  OB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2N  SETD  AMP   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD1P  SETD  OB    DM    VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMD2P  DM    AMP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* RESET = STRB and OA and OB, from the strobe edge until the core decides
XMR1N  RSB   STRB  RN1   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMR2N  RN1   OA    RN2   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMR3N  RN2   OB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMR1P  RSB   STRB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR2P  RSB   OA    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR3P  RSB   OB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR4N  RST   RSB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR4P  RST   RSB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ----------------------------------------------------------------------
* NOR latch and output
* ----------------------------------------------------------------------
XML1N  Q     RST   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML2N  Q     QB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML1P  Q     RST   QM    VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XML2P  QM    QB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XML3N  QB    SET   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML4N  QB    Q     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML3P  QB    SET   QBM   VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XML4P  QBM   Q     VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

XMON   OUT   QB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMOP   OUT   QB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends comparator
