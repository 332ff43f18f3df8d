* dcl_bias, mirror check case
.subckt dcl_bias VBP VBN VLOW VDD VSS
*.PININFO VBP:B VBN:B VLOW:B VDD:B VSS:B
Mref VBP VBP VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
Mhalf VBN VBP VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=4
Mreplica VBN VBN VLOW VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=4
.ends
