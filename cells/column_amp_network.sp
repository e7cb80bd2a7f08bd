* ----------------------------------------------------------------------------
* column_amp_network.sp - gain-of-four capacitor network and switches
* ----------------------------------------------------------------------------

.subckt column_amp_network COL VREF AZ INCOL INREF OUT INN VDDA VSS

* ---------------------------------------------------------------- AZ complement
XMPINV  AZB  AZ   VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced edges
XMNINV  AZB  AZ   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* ---------------------------------------------------------------- input switches
XMNCOL  LEFT INCOL COL  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ small for charge injection, passes 0.35 to 0.75 V
XMNREF  LEFT INREF VREF VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as XMNCOL

* ---------------------------------------------------------------- capacitors
* Top plates on the summing node, bottom plates on the driven side. Cs and
* Cf are 16 and 4 units of 62.5 fF, small enough for the array and its ring
* of dummies to fit the 28 um slice.
XCS1    INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96 $ Cs, 62.5 fF unit
XCS2    INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96
XCS3    INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96
XCS4    INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96
XCS5    INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96
XCS6    INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96
XCS7    INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96
XCS8    INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96
XCS9    INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96
XCS10   INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96
XCS11   INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96
XCS12   INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96
XCS13   INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96
XCS14   INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96
XCS15   INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96
XCS16   INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96
XCF1    INN  OUT  sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96 $ Cf, one unit against four
XCF2    INN  OUT  sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96
XCF3    INN  OUT  sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96
XCF4    INN  OUT  sky130_fd_pr__cap_mim_m3_1 w=3.28 l=8.96

* ---------------------------------------------------------------- reset switch
* Low-threshold PMOS, because at slow_cold neither nfet_01v8 nor pfet_01v8
* conducts at 1.2 V.
XMPRST  OUT  AZB  INN  VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ keeps the reset-phase margin above 90 deg

.ends column_amp_network
