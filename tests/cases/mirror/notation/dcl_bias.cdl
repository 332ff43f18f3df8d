* dcl_bias, mirror check case
.subckt dcl_bias VBP VBN VLOW VDD VSS
*.PININFO VBP:B VBN:B VLOW:B VDD:B VSS:B
mref VBP VBP VDD VDD SG13_LV_PMOS w=1e-6 l=1000n
+ ng=1 m=1
Mhalf VBN VBP VDD VDD sg13_lv_pmos w=0.5U l=1u ng=1 m=1
Mreplica VBN VBN VLOW VSS sg13_lv_nmos w=500n l=1u ng=1 m=1
.ends
