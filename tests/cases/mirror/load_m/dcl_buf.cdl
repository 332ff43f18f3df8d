* dcl_buf, mirror check case
.subckt dcl_buf A A_N OUT OUT_N VBP VBN VLOW VDD VSS
*.PININFO A:I A_N:I OUT:O OUT_N:O VBP:B VBN:B VLOW:B VDD:B VSS:B
Mtail CS VBP VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
Mpair_a OUT A_N CS VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Mpair_b OUT_N A CS VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Mdiode_p OUT OUT VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1
Mdiode_n OUT_N OUT_N VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1
Mload_p OUT VBN VLOW VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=2
Mload_n OUT_N VBN VLOW VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
.ends
