* ----------------------------------------------------------------------------
* column_sh.sp - bottom-plate sample-and-hold
* ----------------------------------------------------------------------------

.subckt column_sh IN OUT VCMSH SHT SHB VDDA VSS

* ---------------------------------------------------------------- hold capacitor
* top plate on OUT, bottom plate (met3, larger parasitic) on the switched node
Xcsh    OUT BOT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2          $ 1 pF

* ---------------------------------------------------------------- top switch
* Low-threshold transmission gate, because at slow_cold neither nfet_01v8 nor
* pfet_01v8 conducts between 0.8 and 1.2 V.
* The n+ drain on OUT sets the hold droop through its junction leakage, so the
* NMOS is kept at minimum width.
Xtn     IN SHT  OUT VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                                $ minimum drain on OUT
Xtp     IN SHTB OUT VDDA sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ below 22 kohm at slow_cold

* complement of SHT
Xin     SHTB SHT VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                                $ minimum
Xip     SHTB SHT VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26                                $ balanced edges

* ---------------------------------------------------------------- bottom-plate switch
Xbn     BOT SHB VCMSH VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ 1.2 V overdrive at VCMSH

* ---------------------------------------------------------------- wire loads
Cwin    IN   VSS 10f                                               $ estimated wire
Cwout   OUT  VSS 15f                                               $ estimated wire
Cwbot   BOT  VSS 5f                                                $ estimated wire
Cwsht   SHT  VSS 5f                                                $ estimated wire
Cwshtb  SHTB VSS 2f                                                $ estimated wire
Cwshb   SHB  VSS 5f                                                $ estimated wire

.ends column_sh
