* column_sh
.subckt column_sh IN OUT VCMSH SHT SHB VDDA VSS
R1 IN OUT 1k
.ends column_sh
