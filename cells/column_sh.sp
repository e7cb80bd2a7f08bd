* ----------------------------------------------------------------------------
* column_sh.sp - inverting bottom-plate sample-and-hold
* ----------------------------------------------------------------------------

* OUT is the bottom plate. It samples while it sits on VCMSH, so SHB opens
* first, and SHT's charge lands on TOP, which SHH then ties to VRH for the hold.

.subckt column_sh IN OUT VCMSH VRH SHT SHB SHH VDDA VSS

* ---------------------------------------------------------------- hold capacitor
* top plate on the input side, bottom plate (met3, larger parasitic) on OUT
Xcsh    TOP  OUT  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2           $ 1 pF

* ---------------------------------------------------------------- input switch
* Low-threshold transmission gate, because at slow_cold neither nfet_01v8 nor
* pfet_01v8 conducts between 0.8 and 1.2 V.
Xtn     IN   SHT  TOP  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                                 $ minimum, its charge is erased by SHH
Xtp     IN   SHTB TOP  VDDA sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ below 22 kohm at slow_cold

* complement of SHT
Xtin    SHTB SHT  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                                 $ minimum
Xtip    SHTB SHT  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26                                 $ balanced edges

* ---------------------------------------------------------------- bottom-plate switch
Xbn     OUT  SHB  VCMSH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                                 $ minimum drain on the held node, 1.2 V overdrive at VCMSH

* ---------------------------------------------------------------- hold switch
* A PMOS alone passes VRH, since its gate swings to 0 V against a 1.3 V source.
Xhp     TOP  SHHB VRH  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                                 $ minimum, settles TOP within one tick

* complement of SHH
Xhin    SHHB SHH  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                                 $ minimum
Xhip    SHHB SHH  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26                                 $ balanced edges

.ends column_sh
