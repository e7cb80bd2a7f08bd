* ----------------------------------------------------------------------------
* pixel.sp - global-shutter pixel with in-pixel CDS
* ----------------------------------------------------------------------------

.subckt pixel PD RST TX DRAIN SAMPLE CALB VCLAMP SEL COL VPIX VSS

* front end
* The TX source is the pinned photodiode itself, which has no n+ region,
* so its junction is zero here and the photodiode model carries the well.
XMtx   FD   TX   PD   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0    pd=1.42 ps=0     $ long L for low off leakage into FD
XMrst  VPIX RST  FD   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ lvt keeps the soft-reset FD level near 1.0 V at slow_cold
XMsf1  DRAIN FD  S1   VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58  $ L=0.5 keeps overlap under 8% of FD and lowers flicker
XMsam  S1   SAMPLE X  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ lvt passes X's 1.2 V reset level at fast_hot, minimum size for injection
XCfd   VSS  FD   sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0   $ smallest MIM, dilutes FD's C(V) so a reset step moves the signal less

* storage and series capacitors
XC1    VSS  X  sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77  $ 70 fF, top plate on VSS shields X
XC2    Y    X  sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77  $ 70 fF, bottom plate on X keeps Cp on Y small

* far-plate clamp
* The n-well sits on VCLAMP so no junction forward biases in any ramp order.
XMcl   Y    CALB VCLAMP VCLAMP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.24 V overdrive at slow_cold is enough for a 75 fF node

* second follower and select
XMsf2  VPIX Y    S2   VSS sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 uA column current, L=0.5 for flicker, gate adds under 2 fF to Cp
XMsel  S2   SEL  COL  VSS sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ Vds under 5 mV at 5 uA, slow_cold

.ends pixel
