* a converter with a tail and no DCL loads
.subckt probe_conv IN IN_N OUT VBP VDD VSS
Mtail CS VBP VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
Mpair_a D IN CS VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Mpair_b OUT IN_N CS VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
