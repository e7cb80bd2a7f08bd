* ----------------------------------------------------------------------------
* column_amp.sp - switched-capacitor column amplifier, gain of four
* ----------------------------------------------------------------------------

* The switches and capacitors form their own subcircuit so that the loop-gain
* testbench can open the loop at the OTA output with the real network on it.

.subckt column_amp_network COL VREF AZ AMP OUT INN VDDA VSS

* ---------------------------------------------------------------- AZ complement
XMPINV  AZB  AZ   VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced edges
XMNINV  AZB  AZ   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* ---------------------------------------------------------------- input switches
XMNCOL  LEFT AZ   COL  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ small for charge injection, passes 0.35 to 0.75 V
XMNREF  LEFT AMP  VREF VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same as XMNCOL

* ---------------------------------------------------------------- capacitors
* top plates on the summing node, bottom plates on the driven side
XCS1    INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF unit
XCS2    INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS3    INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4    INN  LEFT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF     INN  OUT  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ one unit against four

* ---------------------------------------------------------------- reset switch
* Low-threshold PMOS, because at slow_cold neither nfet_01v8 nor pfet_01v8
* conducts at 1.2 V.
XMPRST  OUT  AZB  INN  VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ keeps the reset-phase margin above 90 deg

* ---------------------------------------------------------------- wire loads
* estimated from the planned routing, bottom plates included
CWLEFT  LEFT VSS  20f
CWINN   INN  VSS  10f
CWOUT   OUT  VSS  10f
CWAZB   AZB  VSS  2f

.ends column_amp_network

.subckt column_amp COL VREF VCM AZ AMP OUT IBIAS VDDA VSS
XNET    COL  VREF AZ   AMP OUT INN   VDDA VSS column_amp_network
XOTA    VCM  INN  OUT  IBIAS VDDA VSS ota
.ends column_amp
