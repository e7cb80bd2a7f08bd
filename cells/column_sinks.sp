* ----------------------------------------------------------------------------
* column_sinks.sp - cascoded column sinks and VREF replica
* ----------------------------------------------------------------------------

.subckt column_sinks COL0 COL1 VREF VCLAMP IBIAS VPIX VSS

* Every sink stack is built from one unit, a 0.5 um cascode finger (L = 1 um)
* over a 0.5 um mirror finger (L = 4 um), repeated as in the layout. Equal
* fingers set the 2.5 ratio by count, which a single wide device would miss
* by about 12% through its narrow-width threshold shift.

* bias branch, 2 uA from IBIAS
* Self-cascode: both gates of each stack sit on IBIAS and the lower device
* runs in triode, so one branch sets both the mirror and the cascode.
XMbc1  IBIAS IBIAS NB  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ 2 units for 2 uA
XMbm1  NB    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ long mirror finger for matching
XMbc2  IBIAS IBIAS NB  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ unit
XMbm2  NB    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit

* column 0 sink, 5 uA
XM0c1  COL0  IBIAS N0  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ 5 units, 2.5x the bias branch
XM0m1  N0    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit
XM0c2  COL0  IBIAS N0  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ unit
XM0m2  N0    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit
XM0c3  COL0  IBIAS N0  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ unit
XM0m3  N0    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit
XM0c4  COL0  IBIAS N0  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ unit
XM0m4  N0    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit
XM0c5  COL0  IBIAS N0  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ unit
XM0m5  N0    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit

* column 1 sink, 5 uA
XM1c1  COL1  IBIAS N1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ 5 units, as column 0
XM1m1  N1    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit
XM1c2  COL1  IBIAS N1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ unit
XM1m2  N1    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit
XM1c3  COL1  IBIAS N1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ unit
XM1m3  N1    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit
XM1c4  COL1  IBIAS N1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ unit
XM1m4  N1    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit
XM1c5  COL1  IBIAS N1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ unit
XM1m5  N1    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit

* VREF replica of SF2 and SEL, dark gate at VCLAMP
XMrsf  VPIX  VCLAMP RS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.8  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ SF2 lengthened so VREF drops by the charge SF2 takes from Y as SEL rises
XMrsel RS    VPIX  VREF VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the pixel SEL, always on

* replica sink, 5 uA
XMrc1  VREF  IBIAS NR  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ 5 units, same current as a column
XMrm1  NR    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit
XMrc2  VREF  IBIAS NR  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ unit
XMrm2  NR    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit
XMrc3  VREF  IBIAS NR  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ unit
XMrm3  NR    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit
XMrc4  VREF  IBIAS NR  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ unit
XMrm4  NR    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit
XMrc5  VREF  IBIAS NR  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ unit
XMrm5  NR    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit

.ends column_sinks
