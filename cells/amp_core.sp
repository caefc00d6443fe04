* ----------------------------------------------------------------------
* amp_core.sp   Residue amplifier pair and half-scale replica
* ----------------------------------------------------------------------
.subckt amp_core inp inn vresp vresn rip rin rop ron rcm tail casc cmg top topb vdd vss

* ----------------------------------------------------------------------
* Main amplifier
* ----------------------------------------------------------------------

* input pair, 4 units a side
* lvt keeps the tail drain off the rail at fast. W/L 32 a side keeps the
* overdrive below 0.3 V at fast, where more would need a current the tail
* cannot carry, and L = 0.35 um holds the top-plate load near 70 fF.
xma1   dn     inp    tm     vss  sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xma2   dn     inp    tm     vss  sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xma3   dn     inp    tm     vss  sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xma4   dn     inp    tm     vss  sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmb1   dp     inn    tm     vss  sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmb2   dp     inn    tm     vss  sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmb3   dp     inn    tm     vss  sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmb4   dp     inn    tm     vss  sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18

* cascodes, wide for a low drain on the pair at every corner
xca1   vresn  cascm  dn     vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xca2   vresn  cascm  dn     vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xca3   vresn  cascm  dn     vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xca4   vresn  cascm  dn     vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcb1   vresp  cascm  dp     vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcb2   vresp  cascm  dp     vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcb3   vresp  cascm  dp     vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcb4   vresp  cascm  dp     vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* main tail, 16 units on the held gate
* W = 10 um keeps the tail out of triode at the fast-corner current
xt1    tm     tailm  vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt2    tm     tailm  vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt3    tm     tailm  vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt4    tm     tailm  vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt5    tm     tailm  vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt6    tm     tailm  vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt7    tm     tailm  vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt8    tm     tailm  vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt9    tm     tailm  vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt10   tm     tailm  vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt11   tm     tailm  vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt12   tm     tailm  vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt13   tm     tailm  vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt14   tm     tailm  vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt15   tm     tailm  vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt16   tm     tailm  vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pi-load, about 4.8 kohm to VDD and 2 x 10.9 kohm across
* At slow the loads to VDD alone would drop more than the 0.45 V that the
* CM loop leaves across them, so the CM sources always conduct.
xrl1   vdd    vresp  vss  sky130_fd_pr__res_high_po w=1 l=13.7
xrl2   vdd    vresn  vss  sky130_fd_pr__res_high_po w=1 l=13.7
xrx1   vresp  cmm    vss  sky130_fd_pr__res_high_po w=1 l=32.4
xrx2   cmm    vresn  vss  sky130_fd_pr__res_high_po w=1 l=32.4

* load capacitor, about 150 fF across the outputs
* It sets the noise bandwidth and, with the loads, the output time constant.
xcl    vresp  vresn  sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* common-mode sources on the held gate
* wide, for 0.2 V of headroom at full swing and the fast-corner current
xpa1   vresp  cmgm   vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpa2   vresp  cmgm   vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpa3   vresp  cmgm   vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpa4   vresp  cmgm   vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpa5   vresp  cmgm   vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpa6   vresp  cmgm   vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpa7   vresp  cmgm   vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpa8   vresp  cmgm   vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb1   vresn  cmgm   vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb2   vresn  cmgm   vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb3   vresn  cmgm   vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb4   vresn  cmgm   vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb5   vresn  cmgm   vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb6   vresn  cmgm   vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb7   vresn  cmgm   vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb8   vresn  cmgm   vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ----------------------------------------------------------------------
* Held bias lines
* ----------------------------------------------------------------------
* The top plates fall some 0.3 V in common mode between TRK falling and
* AMP rising, which takes the main tail into triode and kicks every gate
* on the pair's nodes. The main tail, cascode and CM-source gates are
* therefore sampled while the array tracks and held while it amplifies.
* Their kicks then reach none of the replica's lines, and charge
* conservation returns them as soon as the plates come back.

xntailm tail   top    tailm  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptailm tail   topb   tailm  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctailm tailm  vss    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xncascm casc   top    cascm  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcascm casc   topb   cascm  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccascm cascm  vss    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xncmgm cmg    top    cmgm   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcmgm cmg    topb   cmgm   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccmgm  cmgm   vss    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ----------------------------------------------------------------------
* Replica, a full copy of the main amplifier
* ----------------------------------------------------------------------
* The replica's offset against its 50 mV step moves the gain one for one,
* so its pair has the main pair's four units a side (about 3.9 mV at one
* sigma, 8% of gain). It runs at the main pair's current density, so it
* takes the main pair's current and loads.

xra1   rdn    rip    rtm    vss  sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xra2   rdn    rip    rtm    vss  sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xra3   rdn    rip    rtm    vss  sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xra4   rdn    rip    rtm    vss  sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xrb1   rdp    rin    rtm    vss  sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xrb2   rdp    rin    rtm    vss  sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xrb3   rdp    rin    rtm    vss  sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xrb4   rdp    rin    rtm    vss  sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18

xka1   ron    casc   rdn    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xka2   ron    casc   rdn    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xka3   ron    casc   rdn    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xka4   ron    casc   rdn    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkb1   rop    casc   rdp    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkb2   rop    casc   rdp    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkb3   rop    casc   rdp    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkb4   rop    casc   rdp    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail line diode and replica tail
xd     tail   tail   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1    rtm    tail   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2    rtm    tail   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs3    rtm    tail   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs4    rtm    tail   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs5    rtm    tail   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs6    rtm    tail   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs7    rtm    tail   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs8    rtm    tail   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs9    rtm    tail   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs10   rtm    tail   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs11   rtm    tail   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs12   rtm    tail   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs13   rtm    tail   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs14   rtm    tail   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs15   rtm    tail   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs16   rtm    tail   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loads as the main pair's
xrl3   vdd    rop    vss  sky130_fd_pr__res_high_po w=1 l=13.7
xrl4   vdd    ron    vss  sky130_fd_pr__res_high_po w=1 l=13.7
xrx3   rop    rcm    vss  sky130_fd_pr__res_high_po w=1 l=32.4
xrx4   rcm    ron    vss  sky130_fd_pr__res_high_po w=1 l=32.4

xqa1   rop    cmg    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqa2   rop    cmg    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqa3   rop    cmg    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqa4   rop    cmg    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqa5   rop    cmg    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqa6   rop    cmg    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqa7   rop    cmg    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqa8   rop    cmg    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqb1   ron    cmg    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqb2   ron    cmg    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqb3   ron    cmg    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqb4   ron    cmg    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqb5   ron    cmg    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqb6   ron    cmg    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqb7   ron    cmg    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqb8   ron    cmg    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends amp_core
