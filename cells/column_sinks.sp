* ----------------------------------------------------------------------------
* column_sinks.sp - column sink, bias and VREF replica
* ----------------------------------------------------------------------------

.subckt column_sinks COL VREF VCLAMP IBIAS VPIX VSS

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

* column sink, 5 uA
XMsc1  COL   IBIAS NC  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ 5 units, 2.5x the bias branch
XMsm1  NC    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit
XMsc2  COL   IBIAS NC  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ unit
XMsm2  NC    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit
XMsc3  COL   IBIAS NC  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ unit
XMsm3  NC    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit
XMsc4  COL   IBIAS NC  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ unit
XMsm4  NC    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit
XMsc5  COL   IBIAS NC  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ unit
XMsm5  NC    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4.0 ad=0.073 as=0.145 pd=0.79 ps=1.58  $ unit

* VREF replica of SF2 and SEL, dark gate at VCLAMP
XMrsf  VPIX  VCLAMP RS  VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.95 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ longer than SF2, which centres the dark pedestal
XMrsel RS    VPIX  VREF VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the pixel SEL, always on

* replica sink, 5 uA
XMrc1  VREF  IBIAS NR  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.073 pd=1.58 ps=0.79  $ 5 units, same current as the column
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
