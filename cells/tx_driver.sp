* ----------------------------------------------------------------------------
* tx_driver.sp - TX row line driver, a follower of VTXH
* ----------------------------------------------------------------------------

.subckt tx_driver D TX VTXH VPIX VSS

* One per row. While D is high a follower copies VTXH onto the row line and
* draws the line's charge from VPIX, so tx_level only sets the level. While
* D is low the follower has no current and the line is held at VSS.

* ---------------------------------------------------------------- enable
XMinvp DB   D    VPIX VPIX sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ drives XMpd's gate alone
XMinvn DB   D    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58  $ releases XMpd within a few ns

* ---------------------------------------------------------------- tail
* A resistor sets the tail, 70 to 127 uA over the corners, so the
* array shares no bias line that 1024 tails would kick at each edge.
XRtail TAILS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.5            $ 4.1 kohm, slews 6.5 pF in about 0.1 us
XMen   TAIL D    TAILS VSS sky130_fd_pr__nfet_01v8     w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ under 20 mV at the tail current

* ---------------------------------------------------------------- follower
XMinr  MIR  VTXH TAIL VSS  sky130_fd_pr__nfet_01v8_lvt w=4   l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58  $ small gate, since 1024 of them kick VTXH as they turn on
XMinf  TX   TX   TAIL VSS  sky130_fd_pr__nfet_01v8_lvt w=4   l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58  $ matched to XMinr
XMmd   MIR  MIR  VPIX VPIX sky130_fd_pr__pfet_01v8_lvt w=40  l=1    ad=11.6 as=11.6 pd=80.58 ps=80.58 $ the whole tail under 0.5 V of VPIX - VTXH
XMmo   TX   MIR  VPIX VPIX sky130_fd_pr__pfet_01v8_lvt w=40  l=1    ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XMmd, sources the line's charge

* ---------------------------------------------------------------- off state
XMkill MIR  D    VPIX VPIX sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ turns XMmo off
XMpd   TX   DB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ holds the row line low

.ends tx_driver
