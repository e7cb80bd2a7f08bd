* ----------------------------------------------------------------------------
* pixel_tile.sp - 2x2 pixel tile at 14 um pitch
* ----------------------------------------------------------------------------

.include pixel.sp

.subckt pixel_tile PD00 PD01 PD10 PD11 RST TX DRAIN SAMPLE CALB VCLAMP SEL0 SEL1 COL0 COL1 VPIX VSS

* row r on SELr, column c on COLc
X00 PD00 RST TX DRAIN SAMPLE CALB VCLAMP SEL0 COL0 VPIX VSS pixel
X01 PD01 RST TX DRAIN SAMPLE CALB VCLAMP SEL0 COL1 VPIX VSS pixel
X10 PD10 RST TX DRAIN SAMPLE CALB VCLAMP SEL1 COL0 VPIX VSS pixel
X11 PD11 RST TX DRAIN SAMPLE CALB VCLAMP SEL1 COL1 VPIX VSS pixel

* wire loads, two pitches of line each
Cw_col0 COL0 VSS 6f   $ 28 um of met1 column line
Cw_col1 COL1 VSS 6f
Cw_sel0 SEL0 VSS 4f   $ 28 um of row line
Cw_sel1 SEL1 VSS 4f
Cw_glob RST  VSS 4f
Cw_tx   TX   VSS 4f
Cw_dr   DRAIN VSS 4f
Cw_sam  SAMPLE VSS 4f
Cw_calb CALB VSS 4f
.ends pixel_tile
