* ----------------------------------------------------------------------------
* sequencer_cosim.sp - row sequencer in d_cosim with line drivers
* ----------------------------------------------------------------------------

* The d_cosim image is built by tools/build_cosim.sh. The clock rises at
* 10 ns and every 20 ns after, rst_n is released at 100 ns and start stays
* high, so frames follow one another until the run ends. The bench must power
* VDRVP at {vpix} and VDRVA at {vdd}, the levels of the bridges, and give
* tx_level its own VPIX source on VPIXTX with a bias current into IBTX. DONE is an
* ideal monitor of the end-of-read pulse and drives nothing.

.include line_drivers.sp

.model sequencer_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/frame_harness.vvp"]

.model clock_50m   d_osc (cntl_array=[-1 1] freq_array=[50e6 50e6]
+                         duty_cycle=0.5 init_phase=0
+                         rise_delay=1e-12 fall_delay=1e-12)
.model reset_level adc_bridge (in_low=0.4 in_high=0.6)
.model logic_high  d_pullup
.model reset_hold  d_or (rise_delay=1e-12 fall_delay=1e-12)
.model reset_sense d_inverter (rise_delay=1e-12 fall_delay=1e-12)
.model done_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                              t_rise=1n t_fall=1n)

.subckt sequencer_lines RST TX DRAIN SAMPLE CALB SEL0 SEL1 AZ INCOL INREF SHT SHB SHH DONE
+                       VDRVP VDRVA VTXH IBTX VPIXTX VSS

* clock, reset and start
aclock      VSS clk clock_50m
vreset      reset_level_in VSS pwl(0 0 100n 0 101n 1)
areset      [reset_level_in] [rst_n] reset_level
astart      start logic_high

* sequencer and row decoder, in the harness's port order
asequencer  [clk rst_n start]
+           [d_rst d_tx d_drain_low d_sample d_calb d_sel0 d_sel1
+            d_az d_incol d_inref d_sht d_shb d_shh d_done] sequencer_logic

* d_cosim starts every output low and the flops reset on the first clock, so
* CALB and SHH are held at their high idle level while rst_n is low. This
* also gives the operating point the idle levels.
areset_on   rst_n reset_on reset_sense
acalb_hold  [d_calb reset_on] d_calb_idle reset_hold
ashh_hold   [d_shh  reset_on] d_shh_idle  reset_hold

* pixel lines at VPIX
xrst        d_rst       RST    VDRVP VSS pixel_driver
xtx         d_tx        TX     VTXH IBTX VPIXTX VSS bridged_tx_line
xdrain      d_drain_low DRAIN  VDRVP VSS pixel_driver_inverting
xsample     d_sample    SAMPLE VDRVP VSS pixel_driver
xcalb       d_calb_idle CALB   VDRVP VSS pixel_driver
xsel0       d_sel0      SEL0   VDRVP VSS pixel_driver
xsel1       d_sel1      SEL1   VDRVP VSS pixel_driver

* column lines at VDDA
xaz         d_az        AZ     VDRVA VSS column_driver
xincol      d_incol     INCOL  VDRVA VSS column_driver
xinref      d_inref     INREF  VDRVA VSS column_driver
xsht        d_sht       SHT    VDRVA VSS column_driver
xshb        d_shb       SHB    VDRVA VSS column_driver
xshh        d_shh_idle  SHH    VDRVA VSS column_driver

adone       [d_done] [DONE] done_bridge
.ends sequencer_lines
