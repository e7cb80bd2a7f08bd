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

* TX's high rail is VTXH from tx_level, one per array, so the line's charge
* at each rising edge comes from tx_level's capacitor and output stage. D is
* a 0 to VPIX control, above the cell's rail, which its gates take. VPIX
* feeds tx_level alone, so a deck that counts its VPIX source as column power
* gives tx_line a source of its own.
.subckt tx_line D TX VTXH IBIAS VPIX VSS
Xlevel VTXH IBIAS VPIX VSS tx_level
xcell  D VSS VSS VTXH VTXH out sky130_fd_sc_hd__buf_4
Rline  out TX 1k
Cline  TX VSS 2p
.ends tx_line

.subckt tx_driver D LINE VTXH IBIAS VPIX VSS
abridge [D] [in] pixel_bridge
xline in LINE VTXH IBIAS VPIX VSS tx_line
.ends tx_driver

* ---------------------------------------------------------------- column lines

.subckt column_driver D LINE VDRVA VSS
abridge [D] [in] column_bridge
xcell in VSS VSS VDRVA VDRVA LINE sky130_fd_sc_hd__buf_4
.ends column_driver
