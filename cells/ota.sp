* ----------------------------------------------------------------------------
* ota.sp - folded-cascode OTA, NMOS input
* ----------------------------------------------------------------------------

.subckt ota INP INN OUT IBIAS VDDA VSS

* Mirror legs are repeated unit devices (NMOS 1/2, PMOS 8/2), because the
* kit's width bins put a 2 um to 16 um PMOS mirror a third off its ratio.

* ---------------------------------------------------------------- reference
XMNREF1   IBIAS IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8     w=1 l=2       ad=0.29  as=0.29  pd=2.58  ps=2.58 $ four units, 1.25 uA each
XMNREF2   IBIAS IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8     w=1 l=2       ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNREF3   IBIAS IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8     w=1 l=2       ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNREF4   IBIAS IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8     w=1 l=2       ad=0.29  as=0.29  pd=2.58  ps=2.58

* source gate VBP
XMNBP     VBP   IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8     w=1 l=2       ad=0.29  as=0.29  pd=2.58  ps=2.58 $ one unit, 1.25 uA
XMPBP     VBP   VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58 $ one unit

* PMOS cascode gate VCP
XMNCP     VCP   IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8     w=1 l=2       ad=0.29  as=0.29  pd=2.58  ps=2.58 $ one unit
XMPCP     VCP   VCP   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5  ad=0.122 as=0.122 pd=1.42  ps=1.42 $ low W/L leaves about 0.2 V across the sources

* NMOS cascode gate VCN
XMPCN     VCN   VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58 $ one unit
XMNCN     VCN   VCN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42 $ low W/L leaves about 0.2 V across the mirror

* ---------------------------------------------------------------- input pair
XMNTAIL1  TAIL  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8     w=1 l=2       ad=0.29  as=0.29  pd=2.58  ps=2.58 $ seven units, about 8.5 uA, sets the slew
XMNTAIL2  TAIL  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8     w=1 l=2       ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNTAIL3  TAIL  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8     w=1 l=2       ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNTAIL4  TAIL  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8     w=1 l=2       ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNTAIL5  TAIL  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8     w=1 l=2       ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNTAIL6  TAIL  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8     w=1 l=2       ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNTAIL7  TAIL  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8     w=1 l=2       ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNINP    FOLDA INP   TAIL  VSS  sky130_fd_pr__nfet_01v8     w=10 l=1      ad=2.9   as=2.9   pd=20.58 ps=20.58 $ weak inversion, about 85 uS at 4.4 uA
XMNINN    FOLDB INN   TAIL  VSS  sky130_fd_pr__nfet_01v8     w=10 l=1      ad=2.9   as=2.9   pd=20.58 ps=20.58 $ matched to XMNINP

* ---------------------------------------------------------------- folded cascode
XMPSA1    FOLDA VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58 $ eight units, 10 uA
XMPSA2    FOLDA VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58
XMPSA3    FOLDA VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58
XMPSA4    FOLDA VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58
XMPSA5    FOLDA VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58
XMPSA6    FOLDA VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58
XMPSA7    FOLDA VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58
XMPSA8    FOLDA VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58
XMPSB1    FOLDB VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58 $ eight units, 10 uA
XMPSB2    FOLDB VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58
XMPSB3    FOLDB VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58
XMPSB4    FOLDB VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58
XMPSB5    FOLDB VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58
XMPSB6    FOLDB VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58
XMPSB7    FOLDB VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58
XMPSB8    FOLDB VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58
XMPCA     MIRA  VCP   FOLDA VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=2      ad=6.96  as=6.96  pd=48.58 ps=48.58 $ low threshold keeps VCP near 0.7 V at slow_cold
XMPCB     OUT   VCP   FOLDB VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=2      ad=6.96  as=6.96  pd=48.58 ps=48.58 $ matched to XMPCA
XMNCA     MIRA  VCN   SINKA VSS  sky130_fd_pr__nfet_01v8     w=8 l=1       ad=2.32  as=2.32  pd=16.58 ps=16.58 $ low saturation voltage for the 0.25 V floor
XMNCB     OUT   VCN   SINKB VSS  sky130_fd_pr__nfet_01v8     w=8 l=1       ad=2.32  as=2.32  pd=16.58 ps=16.58
XMNMA     SINKA MIRA  VSS   VSS  sky130_fd_pr__nfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 0.2 V across it at 5.6 uA
XMNMB     SINKB MIRA  VSS   VSS  sky130_fd_pr__nfet_01v8     w=8 l=2       ad=2.32  as=2.32  pd=16.58 ps=16.58 $ matched to XMNMA

.ends ota
