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

.ends pixel_tile
