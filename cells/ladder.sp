* ----------------------------------------------------------------------
* ladder.sp   Reference ladder, replica divider and trim taps
* ----------------------------------------------------------------------

.subckt ladder VREFP VREFN EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 L15 L25 L35 L45 L55 L65 VCMI RIP RIN TGTP TGTN VDD VSS

* ----------------------------------------------------------------------
* Power-down switch
* ----------------------------------------------------------------------
* One switch at the bottom cuts both strings; with EN low every tap
* floats up to VREFP. It is 9 ohm at tt (0.03 % of the ladder), so the
* taps move by less than 0.2 mV. A matched PMOS at the top would need
* some 1000 um to be as small.
XMSN   RBOT  EN    VREFN VSS  sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=40 ad=1.45 as=1.45 pd=10.58 ps=10.58

* trim inverters
XMTN0 TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTP0 TRIMB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTN1 TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTP1 TRIMB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTN2 TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTP2 TRIMB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTN3 TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTP3 TRIMB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTN4 TRIMB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTP4 TRIMB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ----------------------------------------------------------------------
* Main string, 80 units of Vr/80
* ----------------------------------------------------------------------
* 354 ohm a unit (w=2.85 l=1.9), 28.3 kohm in all, about 17 uA.
XRS1   RBOT  s1    VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS2   s1    s2    VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS3   s2    s3    VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS4   s3    s4    VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS5   s4    s5    VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS6   s5    s6    VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS7   s6    s7    VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS8   s7    s8    VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS9   s8    s9    VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS10  s9    s10   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS11  s10   s11   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS12  s11   s12   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS13  s12   s13   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS14  s13   s14   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS15  s14   L15   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS16  L15   s16   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS17  s16   s17   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS18  s17   s18   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS19  s18   s19   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS20  s19   s20   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS21  s20   s21   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS22  s21   s22   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS23  s22   s23   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS24  s23   s24   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS25  s24   L25   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS26  L25   s26   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS27  s26   s27   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS28  s27   s28   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS29  s28   s29   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS30  s29   s30   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS31  s30   s31   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS32  s31   s32   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS33  s32   s33   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS34  s33   s34   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS35  s34   L35   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS36  L35   s36   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS37  s36   s37   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS38  s37   s38   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS39  s38   s39   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS40  s39   s40   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS41  s40   s41   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS42  s41   s42   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS43  s42   s43   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS44  s43   s44   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS45  s44   L45   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS46  L45   s46   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS47  s46   s47   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS48  s47   s48   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS49  s48   s49   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS50  s49   s50   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS51  s50   s51   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS52  s51   s52   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS53  s52   s53   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS54  s53   s54   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS55  s54   L55   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS56  L55   s56   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS57  s56   s57   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS58  s57   s58   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS59  s58   s59   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS60  s59   s60   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS61  s60   s61   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS62  s61   s62   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS63  s62   s63   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS64  s63   s64   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS65  s64   L65   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS66  L65   s66   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS67  s66   s67   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS68  s67   s68   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS69  s68   s69   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS70  s69   s70   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS71  s70   s71   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS72  s71   VCMI  VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS73  VCMI  s73   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS74  s73   s74   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS75  s74   s75   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS76  s75   s76   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS77  s76   s77   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS78  s77   s78   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS79  s78   s79   VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS80  s79   VREFP VSS sky130_fd_pr__res_high_po w=2.85 l=1.9

* Each comparator tap drives two strobed gates, whose kickback (some 20 fC
* at every strobe) would pull an undecoupled tap down by 0.3 V before the
* decision. 3.2 pF on each tap keeps the dip near 5 mV, and the dips on
* REFP and REFN of a comparator nearly cancel; what is left grows with
* the tap spread (L65 gates carry more charge than L15 gates).
XCT15A L15   VSS   sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCT15B L15   VSS   sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCT25A L25   VSS   sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCT25B L25   VSS   sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCT35A L35   VSS   sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCT35B L35   VSS   sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCT45A L45   VSS   sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCT45B L45   VSS   sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCT55A L55   VSS   sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCT55B L55   VSS   sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCT65A L65   VSS   sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCT65B L65   VSS   sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* VCMI feeds the top-plate reset of the sampling array every cycle, so it
* is held by 2.2 pF of MIM (the tap itself is 2.5 kohm, 5.5 ns).
XCV1   VCMI  VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCV2   VCMI  VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCV3   VCMI  VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCV4   VCMI  VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ----------------------------------------------------------------------
* Replica input string, 80 units of Vr/80
* ----------------------------------------------------------------------
* RIP and RIN sit on their own string because the main string carries the
* top-plate switch kick on VCMI (about 50 mV at each sampling edge), which
* reached the replica inputs and moved the gain loop for some 100 ns.
* 2.2 kohm a unit (w=1 l=5.6), about 2.8 uA. RIN and RIP sit 8 units apart
* (50 mV) around the VCMI tap. A larger step compresses the replica more
* than the main pair at slow, which spreads the stage gain over corners.
XRR1   RBOT  r1    VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR2   r1    r2    VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR3   r2    r3    VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR4   r3    r4    VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR5   r4    r5    VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR6   r5    r6    VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR7   r6    r7    VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR8   r7    r8    VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR9   r8    r9    VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR10  r9    r10   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR11  r10   r11   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR12  r11   r12   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR13  r12   r13   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR14  r13   r14   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR15  r14   r15   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR16  r15   r16   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR17  r16   r17   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR18  r17   r18   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR19  r18   r19   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR20  r19   r20   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR21  r20   r21   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR22  r21   r22   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR23  r22   r23   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR24  r23   r24   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR25  r24   r25   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR26  r25   r26   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR27  r26   r27   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR28  r27   r28   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR29  r28   r29   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR30  r29   r30   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR31  r30   r31   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR32  r31   r32   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR33  r32   r33   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR34  r33   r34   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR35  r34   r35   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR36  r35   r36   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR37  r36   r37   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR38  r37   r38   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR39  r38   r39   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR40  r39   r40   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR41  r40   r41   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR42  r41   r42   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR43  r42   r43   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR44  r43   r44   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR45  r44   r45   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR46  r45   r46   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR47  r46   r47   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR48  r47   r48   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR49  r48   r49   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR50  r49   r50   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR51  r50   r51   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR52  r51   r52   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR53  r52   r53   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR54  r53   r54   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR55  r54   r55   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR56  r55   r56   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR57  r56   r57   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR58  r57   r58   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR59  r58   r59   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR60  r59   r60   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR61  r60   r61   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR62  r61   r62   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR63  r62   r63   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR64  r63   r64   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR65  r64   r65   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR66  r65   r66   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR67  r66   r67   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR68  r67   RIN   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR69  RIN   r69   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR70  r69   r70   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR71  r70   r71   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR72  r71   r72   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR73  r72   r73   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR74  r73   r74   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR75  r74   r75   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR76  r75   RIP   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR77  RIP   r77   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR78  r77   r78   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR79  r78   r79   VSS sky130_fd_pr__res_high_po w=1 l=5.6
XRR80  r79   VREFP VSS sky130_fd_pr__res_high_po w=1 l=5.6

* filter the replica inputs against kickback from the replica gates
XCRIP  RIP   VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCRIN  RIN   VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ----------------------------------------------------------------------
* Replica target divider
* ----------------------------------------------------------------------
* Units of 1015 ohm at tt (w=1.41 l=3.2), 110 units, about 4.5 uA. With
* ratio r = 0.4545 the divider holds 50/r = 110 units: one from VREFP to
* TGTP, 50 from TGTP to tap d16 (TRIM 16), 15 from d16 to d31 and 44
* from d31 to RBOT. A new r changes only that bottom leg. At mid trim the
* replica chord target is 10*r = 4.545, which centres the stage gain
* between the slow and fast corners with the NMOS top-plate switches.
XRD1   VREFP TGTP  VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
* TGTP to d0, 34 units: code 0 at 0.68 of code 16
XRD2   TGTP  u1    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD3   u1    u2    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD4   u2    u3    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD5   u3    u4    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD6   u4    u5    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD7   u5    u6    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD8   u6    u7    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD9   u7    u8    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD10  u8    u9    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD11  u9    u10   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD12  u10   u11   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD13  u11   u12   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD14  u12   u13   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD15  u13   u14   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD16  u14   u15   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD17  u15   u16   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD18  u16   u17   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD19  u17   u18   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD20  u18   u19   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD21  u19   u20   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD22  u20   u21   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD23  u21   u22   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD24  u22   u23   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD25  u23   u24   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD26  u24   u25   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD27  u25   u26   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD28  u26   u27   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD29  u27   u28   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD30  u28   u29   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD31  u29   u30   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD32  u30   u31   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD33  u31   u32   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD34  u32   u33   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD35  u33   d0    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
* d0 to d16 geometric, each tap 2.44 % above the one below. Single units
* stepped 2.9 % near code 0, and the trim window needs every step below
* 3 % with the segment's mismatch on top. A segment of u units is drawn
* at l = 4.407 u - 1.207 um, because its head and fixed extension read
* as 1.207 um of body at every length. The 16 lengths add up to 16 units
* (51.2 um), which keeps code 16, and its share of heads, where the equal
* units had it.
XRD36  d0    d1    VSS sky130_fd_pr__res_high_po w=1.41 l=2.45
XRD37  d1    d2    VSS sky130_fd_pr__res_high_po w=1.41 l=2.54
XRD38  d2    d3    VSS sky130_fd_pr__res_high_po w=1.41 l=2.63
XRD39  d3    d4    VSS sky130_fd_pr__res_high_po w=1.41 l=2.72
XRD40  d4    d5    VSS sky130_fd_pr__res_high_po w=1.41 l=2.82
XRD41  d5    d6    VSS sky130_fd_pr__res_high_po w=1.41 l=2.92
XRD42  d6    d7    VSS sky130_fd_pr__res_high_po w=1.41 l=3.02
XRD43  d7    d8    VSS sky130_fd_pr__res_high_po w=1.41 l=3.12
XRD44  d8    d9    VSS sky130_fd_pr__res_high_po w=1.41 l=3.23
XRD45  d9    d10   VSS sky130_fd_pr__res_high_po w=1.41 l=3.33
XRD46  d10   d11   VSS sky130_fd_pr__res_high_po w=1.41 l=3.44
XRD47  d11   d12   VSS sky130_fd_pr__res_high_po w=1.41 l=3.56
XRD48  d12   d13   VSS sky130_fd_pr__res_high_po w=1.41 l=3.67
XRD49  d13   d14   VSS sky130_fd_pr__res_high_po w=1.41 l=3.79
XRD50  d14   d15   VSS sky130_fd_pr__res_high_po w=1.41 l=3.92
XRD51  d15   d16   VSS sky130_fd_pr__res_high_po w=1.41 l=4.04
* d16 to d31 single units, 2.0 % down to 1.56 % a step, code 31 at 1.30
XRD52  d16   d17   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD53  d17   d18   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD54  d18   d19   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD55  d19   d20   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD56  d20   d21   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD57  d21   d22   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD58  d22   d23   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD59  d23   d24   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD60  d24   d25   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD61  d25   d26   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD62  d26   d27   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD63  d27   d28   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD64  d28   d29   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD65  d29   d30   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD66  d30   d31   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
* bottom leg
XRD67  d31   v1    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD68  v1    v2    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD69  v2    v3    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD70  v3    v4    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD71  v4    v5    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD72  v5    v6    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD73  v6    v7    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD74  v7    v8    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD75  v8    v9    VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD76  v9    v10   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD77  v10   v11   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD78  v11   v12   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD79  v12   v13   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD80  v13   v14   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD81  v14   v15   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD82  v15   v16   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD83  v16   v17   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD84  v17   v18   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD85  v18   v19   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD86  v19   v20   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD87  v20   v21   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD88  v21   v22   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD89  v22   v23   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD90  v23   v24   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD91  v24   v25   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD92  v25   v26   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD93  v26   v27   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD94  v27   v28   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD95  v28   v29   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD96  v29   v30   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD97  v30   v31   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD98  v31   v32   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD99  v32   v33   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD100 v33   v34   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD101 v34   v35   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD102 v35   v36   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD103 v36   v37   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD104 v37   v38   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD105 v38   v39   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD106 v39   v40   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD107 v40   v41   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD108 v41   v42   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD109 v42   v43   VSS sky130_fd_pr__res_high_po w=1.41 l=3.2
XRD110 v43   RBOT  VSS sky130_fd_pr__res_high_po w=1.41 l=3.2


* ----------------------------------------------------------------------
* Trim mux, binary tree of transmission gates
* ----------------------------------------------------------------------
* The taps sit near 0.93 V, where standard-threshold gates at slow and
* -40 C are almost off, and TGTN then took microseconds to follow a wake.
* Low-threshold switches keep the five-level tree near 40 kohm at slow.
* level 0, TRIM0
XN00     d0    TRIMB0 m0_0  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP00     d0    TRIM0  m0_0  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN01     d1    TRIM0  m0_0  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP01     d1    TRIMB0 m0_0  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN02     d2    TRIMB0 m0_1  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP02     d2    TRIM0  m0_1  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN03     d3    TRIM0  m0_1  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP03     d3    TRIMB0 m0_1  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN04     d4    TRIMB0 m0_2  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP04     d4    TRIM0  m0_2  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN05     d5    TRIM0  m0_2  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP05     d5    TRIMB0 m0_2  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN06     d6    TRIMB0 m0_3  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP06     d6    TRIM0  m0_3  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN07     d7    TRIM0  m0_3  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP07     d7    TRIMB0 m0_3  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN08     d8    TRIMB0 m0_4  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP08     d8    TRIM0  m0_4  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN09     d9    TRIM0  m0_4  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP09     d9    TRIMB0 m0_4  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN010    d10   TRIMB0 m0_5  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP010    d10   TRIM0  m0_5  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN011    d11   TRIM0  m0_5  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP011    d11   TRIMB0 m0_5  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN012    d12   TRIMB0 m0_6  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP012    d12   TRIM0  m0_6  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN013    d13   TRIM0  m0_6  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP013    d13   TRIMB0 m0_6  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN014    d14   TRIMB0 m0_7  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP014    d14   TRIM0  m0_7  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN015    d15   TRIM0  m0_7  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP015    d15   TRIMB0 m0_7  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN016    d16   TRIMB0 m0_8  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP016    d16   TRIM0  m0_8  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN017    d17   TRIM0  m0_8  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP017    d17   TRIMB0 m0_8  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN018    d18   TRIMB0 m0_9  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP018    d18   TRIM0  m0_9  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN019    d19   TRIM0  m0_9  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP019    d19   TRIMB0 m0_9  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN020    d20   TRIMB0 m0_10 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP020    d20   TRIM0  m0_10 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN021    d21   TRIM0  m0_10 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP021    d21   TRIMB0 m0_10 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN022    d22   TRIMB0 m0_11 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP022    d22   TRIM0  m0_11 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN023    d23   TRIM0  m0_11 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP023    d23   TRIMB0 m0_11 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN024    d24   TRIMB0 m0_12 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP024    d24   TRIM0  m0_12 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN025    d25   TRIM0  m0_12 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP025    d25   TRIMB0 m0_12 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN026    d26   TRIMB0 m0_13 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP026    d26   TRIM0  m0_13 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN027    d27   TRIM0  m0_13 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP027    d27   TRIMB0 m0_13 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN028    d28   TRIMB0 m0_14 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP028    d28   TRIM0  m0_14 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN029    d29   TRIM0  m0_14 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP029    d29   TRIMB0 m0_14 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN030    d30   TRIMB0 m0_15 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP030    d30   TRIM0  m0_15 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN031    d31   TRIM0  m0_15 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP031    d31   TRIMB0 m0_15 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level 1, TRIM1
XN10     m0_0  TRIMB1 m1_0  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP10     m0_0  TRIM1  m1_0  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN11     m0_1  TRIM1  m1_0  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP11     m0_1  TRIMB1 m1_0  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN12     m0_2  TRIMB1 m1_1  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP12     m0_2  TRIM1  m1_1  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN13     m0_3  TRIM1  m1_1  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP13     m0_3  TRIMB1 m1_1  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN14     m0_4  TRIMB1 m1_2  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP14     m0_4  TRIM1  m1_2  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN15     m0_5  TRIM1  m1_2  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP15     m0_5  TRIMB1 m1_2  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN16     m0_6  TRIMB1 m1_3  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP16     m0_6  TRIM1  m1_3  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN17     m0_7  TRIM1  m1_3  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP17     m0_7  TRIMB1 m1_3  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN18     m0_8  TRIMB1 m1_4  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP18     m0_8  TRIM1  m1_4  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN19     m0_9  TRIM1  m1_4  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP19     m0_9  TRIMB1 m1_4  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN110    m0_10 TRIMB1 m1_5  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP110    m0_10 TRIM1  m1_5  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN111    m0_11 TRIM1  m1_5  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP111    m0_11 TRIMB1 m1_5  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN112    m0_12 TRIMB1 m1_6  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP112    m0_12 TRIM1  m1_6  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN113    m0_13 TRIM1  m1_6  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP113    m0_13 TRIMB1 m1_6  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN114    m0_14 TRIMB1 m1_7  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP114    m0_14 TRIM1  m1_7  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN115    m0_15 TRIM1  m1_7  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP115    m0_15 TRIMB1 m1_7  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level 2, TRIM2
XN20     m1_0  TRIMB2 m2_0  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP20     m1_0  TRIM2  m2_0  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN21     m1_1  TRIM2  m2_0  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP21     m1_1  TRIMB2 m2_0  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN22     m1_2  TRIMB2 m2_1  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP22     m1_2  TRIM2  m2_1  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN23     m1_3  TRIM2  m2_1  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP23     m1_3  TRIMB2 m2_1  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN24     m1_4  TRIMB2 m2_2  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP24     m1_4  TRIM2  m2_2  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN25     m1_5  TRIM2  m2_2  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP25     m1_5  TRIMB2 m2_2  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN26     m1_6  TRIMB2 m2_3  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP26     m1_6  TRIM2  m2_3  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN27     m1_7  TRIM2  m2_3  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP27     m1_7  TRIMB2 m2_3  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level 3, TRIM3
XN30     m2_0  TRIMB3 m3_0  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP30     m2_0  TRIM3  m3_0  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN31     m2_1  TRIM3  m3_0  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP31     m2_1  TRIMB3 m3_0  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN32     m2_2  TRIMB3 m3_1  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP32     m2_2  TRIM3  m3_1  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN33     m2_3  TRIM3  m3_1  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP33     m2_3  TRIMB3 m3_1  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level 4, TRIM4
XN40     m3_0  TRIMB4 TGTN  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP40     m3_0  TRIM4  TGTN  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN41     m3_1  TRIM4  TGTN  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP41     m3_1  TRIMB4 TGTN  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ladder
