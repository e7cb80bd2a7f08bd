* ----------------------------------------------------------------------------
* line_drivers.sp - kit standard-cell drivers for the control lines
* ----------------------------------------------------------------------------

* The bridges swing to {vpix} or {vdd}, which must equal the rail of the cell
* they feed, so that no cell input rests between its rails.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- bridges

.model pixel_bridge  dac_bridge (out_low=0 out_high={vpix} out_undef={vpix/2}
+                                t_rise=1n t_fall=1n)
.model column_bridge dac_bridge (out_low=0 out_high={vdd}  out_undef={vdd/2}
+                                t_rise=1n t_fall=1n)

* ---------------------------------------------------------------- pixel lines
* Each pixel line crosses an array row or the whole array, so the tile sees
* it through 1 kohm and 2 pF of line, a 2 ns edge. A bare cell output would
* switch TX in a tenth of that, faster than any array's line.

.subckt pixel_driver D LINE VDRVP VSS
abridge [D] [in] pixel_bridge
xcell in VSS VSS VDRVP VDRVP out sky130_fd_sc_hd__buf_4
Rline out LINE 1k
Cline LINE VSS 2p
.ends pixel_driver

* DRAIN idles high, so its line is driven from drain_low through an inverter.
.subckt pixel_driver_inverting D LINE VDRVP VSS
abridge [D] [in] pixel_bridge
xcell in VSS VSS VDRVP VDRVP out sky130_fd_sc_hd__inv_4
Rline out LINE 1k
Cline LINE VSS 2p
.ends pixel_driver_inverting

* ---------------------------------------------------------------- TX row
* One TX row of 1024 pixels, 14.3 mm of metal1 0.3 um wide, as eight
* sections. The 6.5 pF covers the tile's TX capacitance (tx_load) and the
* route from the driver to the array edge.
.subckt tx_row_line NEAR FAR VSS
.param crow=6.5p
R1 NEAR L1  sky130_fd_pr__res_generic_m1 w=0.3 l=1792
C1 L1   VSS {crow/8}
R2 L1   L2  sky130_fd_pr__res_generic_m1 w=0.3 l=1792
C2 L2   VSS {crow/8}
R3 L2   L3  sky130_fd_pr__res_generic_m1 w=0.3 l=1792
C3 L3   VSS {crow/8}
R4 L3   L4  sky130_fd_pr__res_generic_m1 w=0.3 l=1792
C4 L4   VSS {crow/8}
R5 L4   L5  sky130_fd_pr__res_generic_m1 w=0.3 l=1792
C5 L5   VSS {crow/8}
R6 L5   L6  sky130_fd_pr__res_generic_m1 w=0.3 l=1792
C6 L6   VSS {crow/8}
R7 L6   L7  sky130_fd_pr__res_generic_m1 w=0.3 l=1792
C7 L7   VSS {crow/8}
R8 L7   FAR sky130_fd_pr__res_generic_m1 w=0.3 l=1792
C8 FAR  VSS {crow/8}
.ends tx_row_line

* ---------------------------------------------------------------- TX lines
* tx_level sets VTXH for the 1024 rows of a 1024 x 1024 array, each row with
* its own tx_driver. The bench's row is simulated with its pixel at the far
* end, and the other 1023 rows are identical copies that pulse with it, so
* the current that their followers' gates draw from VTXH is the simulated
* row's scaled by F. D is a 0 to VPIX control. VPIX feeds tx_level and the
* simulated driver alone, so a deck that counts its VPIX source as column
* power gives tx_line a source of its own.
.subckt tx_line D TX VTXH IBIAS VPIX VSS
.param rows=1024
Xlevel VTXH IBIAS VPIX VSS tx_level
Vrow   VTXH VTXROW 0
Frows  VTXH VSS Vrow {rows - 1}
Xdrv   D NEAR VTXROW VPIX VSS tx_driver
Xline  NEAR TX VSS tx_row_line
.ends tx_line

.subckt bridged_tx_line D LINE VTXH IBIAS VPIX VSS
abridge [D] [in] pixel_bridge
xline in LINE VTXH IBIAS VPIX VSS tx_line
.ends bridged_tx_line

* ---------------------------------------------------------------- column lines

.subckt column_driver D LINE VDRVA VSS
abridge [D] [in] column_bridge
xcell in VSS VSS VDRVA VDRVA LINE sky130_fd_sc_hd__buf_4
.ends column_driver
