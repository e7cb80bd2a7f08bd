* ----------------------------------------------------------------------------
* column_sinks.sp - cascoded column sinks and VREF replica
* ----------------------------------------------------------------------------

.subckt column_sinks COL0 COL1 VREF VCLAMP IBIAS VPIX VSS

* bias branch, 2 uA from IBIAS
* Self-cascode: both gates of each stack sit on IBIAS and the lower device
* runs in triode, so one branch sets both the mirror and the cascode.
XMbc   IBIAS IBIAS NB  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode half, 2 units of 0.5 um
XMbm   NB    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=4.0 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long mirror half for matching, 2 units

* column 0 sink, 5 uA
XMc0   COL0  IBIAS N0  VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1.0 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ 5 units, 2.5x the bias branch
XMm0   N0    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4.0 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ 5 units

* column 1 sink, 5 uA
XMc1   COL1  IBIAS N1  VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1.0 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ 5 units
XMm1   N1    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4.0 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ 5 units

* VREF replica of SF2 and SEL, dark gate at VCLAMP
XMrsf  VPIX  VCLAMP RS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of the pixel SF2
XMrsel RS    VPIX  VREF VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the pixel SEL, always on
XMrc   VREF  IBIAS NR  VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1.0 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ 5 uA, same as a column
XMrm   NR    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4.0 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 5 units, as a column mirror

* wire loads
Cw_ib  IBIAS VSS 20f  $ bias line along the sink row
Cw_vr  VREF  VSS 20f  $ VREF line to two amplifiers
.ends column_sinks
