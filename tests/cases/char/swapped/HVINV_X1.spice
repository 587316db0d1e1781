* HVINV_X1 with its ports in another order than char/cells.toml expects: an extra port Z.
.subckt HVINV_X1 A Y Z VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
.ends HVINV_X1
