* gate_a, a cut-down extracted slice for the rated load tests
.subckt gate_a A A_N OUT OUT_N VBP VBN VLOW VDD VSS
X0 VDD VBP cs VDD sg13_lv_pmos w=1u l=1u
Cw0 VBN net_0_1_16_m3 2.015e-15
Cw1 VBN net_0_2_m3 2.03477e-15
Cw2 VBP net_0_5_78_m3 2.02348e-15
Cw3 VBP net_0_6_62_m3 2.01385e-15
Rfloat0 net_0_1_16_m3 0 1e15
Rfloat1 net_0_2_m3 0 1e15
Rfloat2 net_0_5_78_m3 0 1e15
Rfloat3 net_0_6_62_m3 0 1e15
.ends
