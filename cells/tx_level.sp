* ----------------------------------------------------------------------------
* tx_level.sp - TX high level, tracking VPIX
* ----------------------------------------------------------------------------

.subckt tx_level VTXH IBIAS VPIX VSS

* VTXH follows a tap near 17/24 of VPIX, within 27 mV of VPIX - 0.525 V
* from 1.71 to 1.89 V. A fixed drop made from the bench current would follow
* the poly sheet resistance, 325 +-45 ohm/sq over the kit's corners, and move
* by about 73 mV, while a ratio of equal units holds at every corner.

* ---------------------------------------------------------------- reference
XRt1   VPIX RT1  VSS sky130_fd_pr__res_high_po w=0.69 l=50  $ 24 equal units of 24.1 kohm, 3.1 uA at 1.80 V
XRt2   RT1  RT2  VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRt3   RT2  RT3  VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRt4   RT3  RT4  VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRt5   RT4  RT5  VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRt6   RT5  RT6  VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRt7   RT6  REF  VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRb1   REF  RB1  VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRb2   RB1  RB2  VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRb3   RB2  RB3  VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRb4   RB3  RB4  VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRb5   RB4  RB5  VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRb6   RB5  RB6  VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRb7   RB6  RB7  VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRb8   RB7  RB8  VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRb9   RB8  RB9  VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRb10  RB9  RB10 VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRb11  RB10 RB11 VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRb12  RB11 RB12 VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRb13  RB12 RB13 VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRb14  RB13 RB14 VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRb15  RB14 RB15 VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRb16  RB15 RB16 VSS sky130_fd_pr__res_high_po w=0.69 l=50
XRb17  RB16 RB17 VSS sky130_fd_pr__res_high_po w=0.69 l=50
* The short unit raises the tap by 0.11% (2 mV) to cancel the amplifier's
* systematic offset, since its output devices sit at other drain voltages
* than the diodes they copy.
XRb18  RB17 VSS  VSS sky130_fd_pr__res_high_po w=0.69 l=3.4  $ 2.1 kohm, 0.088 of a unit

* ---------------------------------------------------------------- bias
XMbias  IBIAS IBIAS VSS  VSS  sky130_fd_pr__nfet_01v8     w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ unit, 4 uA, W/L = 0.5 runs it well above threshold for matching
XMtail1 TAIL  IBIAS VSS  VSS  sky130_fd_pr__nfet_01v8     w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ two units, 8 uA
XMtail2 TAIL  IBIAS VSS  VSS  sky130_fd_pr__nfet_01v8     w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---------------------------------------------------------------- error amplifier
XMinfb  DFB   VTXH  TAIL VSS  sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ weak inversion for gm, 40 um2 for matching
XMinref DREF  REF   TAIL VSS  sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ matched to XMinfb
XMldfb  DFB   DFB   VPIX VPIX sky130_fd_pr__pfet_01v8_lvt w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ unit, 4 uA, W/L = 2 runs it well above threshold for matching
XMldref DREF  DREF  VPIX VPIX sky130_fd_pr__pfet_01v8_lvt w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ unit
XMcopy  DSINK DFB   VPIX VPIX sky130_fd_pr__pfet_01v8_lvt w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ unit, carries the feedback side to the sinks
XMsink  DSINK DSINK VSS  VSS  sky130_fd_pr__nfet_01v8     w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ unit

* ---------------------------------------------------------------- output
* Ten units each way stand at 40 uA, and the source side gives up to 80 uA
* while a TX edge steers the pair.
XMsrc1  VTXH  DREF  VPIX VPIX sky130_fd_pr__pfet_01v8_lvt w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ ten units, 40 uA
XMsrc2  VTXH  DREF  VPIX VPIX sky130_fd_pr__pfet_01v8_lvt w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMsrc3  VTXH  DREF  VPIX VPIX sky130_fd_pr__pfet_01v8_lvt w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMsrc4  VTXH  DREF  VPIX VPIX sky130_fd_pr__pfet_01v8_lvt w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMsrc5  VTXH  DREF  VPIX VPIX sky130_fd_pr__pfet_01v8_lvt w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMsrc6  VTXH  DREF  VPIX VPIX sky130_fd_pr__pfet_01v8_lvt w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMsrc7  VTXH  DREF  VPIX VPIX sky130_fd_pr__pfet_01v8_lvt w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMsrc8  VTXH  DREF  VPIX VPIX sky130_fd_pr__pfet_01v8_lvt w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMsrc9  VTXH  DREF  VPIX VPIX sky130_fd_pr__pfet_01v8_lvt w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMsrc10 VTXH  DREF  VPIX VPIX sky130_fd_pr__pfet_01v8_lvt w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMsnk1  VTXH  DSINK VSS  VSS  sky130_fd_pr__nfet_01v8     w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ ten units, 40 uA
XMsnk2  VTXH  DSINK VSS  VSS  sky130_fd_pr__nfet_01v8     w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMsnk3  VTXH  DSINK VSS  VSS  sky130_fd_pr__nfet_01v8     w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMsnk4  VTXH  DSINK VSS  VSS  sky130_fd_pr__nfet_01v8     w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMsnk5  VTXH  DSINK VSS  VSS  sky130_fd_pr__nfet_01v8     w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMsnk6  VTXH  DSINK VSS  VSS  sky130_fd_pr__nfet_01v8     w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMsnk7  VTXH  DSINK VSS  VSS  sky130_fd_pr__nfet_01v8     w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMsnk8  VTXH  DSINK VSS  VSS  sky130_fd_pr__nfet_01v8     w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMsnk9  VTXH  DSINK VSS  VSS  sky130_fd_pr__nfet_01v8     w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMsnk10 VTXH  DSINK VSS  VSS  sky130_fd_pr__nfet_01v8     w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---------------------------------------------------------------- decoupling
* 28 stacked pairs of 30 um plates give 101 pF, which holds VTXH while the
* 1024 row drivers' input gates take their channel charge at a TX edge.
* Each pair shares its met4 plate on VTXH, with met3 and met5 on VSS.
XCa1   VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, the generator's largest plate
XCb1   VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30  $ stacked over XCa1
XCa2   VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb2   VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa3   VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb3   VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa4   VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb4   VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa5   VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb5   VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa6   VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb6   VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa7   VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb7   VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa8   VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb8   VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa9   VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb9   VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa10  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb10  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa11  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb11  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa12  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb12  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa13  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb13  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa14  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb14  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa15  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb15  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa16  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb16  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa17  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb17  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa18  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb18  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa19  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb19  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa20  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb20  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa21  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb21  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa22  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb22  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa23  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb23  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa24  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb24  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa25  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb25  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa26  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb26  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa27  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb27  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCa28  VTXH VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb28  VSS  VTXH sky130_fd_pr__cap_mim_m3_2 w=30 l=30

.ends tx_level
