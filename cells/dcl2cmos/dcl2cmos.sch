v {xschem version=3.4.7 file_version=1.2
* DCL to CMOS converter
}
G {}
K {}
V {}
S {}
E {}
N -720 -440 -700 -440 {lab=VDD}
N -800 -320 -780 -320 {lab=VDD}
N -660 -320 -680 -320 {lab=VDD}
N -800 -160 -820 -160 {lab=VSS}
N -660 -160 -640 -160 {lab=VSS}
N -540 -160 -520 -160 {lab=VSS}
N -400 -320 -380 -320 {lab=VDD}
N -400 -160 -380 -160 {lab=VSS}
N -280 -160 -260 -160 {lab=VSS}
N -140 -320 -120 -320 {lab=VDD}
N -140 -160 -120 -160 {lab=VSS}
N 100 -440 120 -440 {lab=VDD}
N 60 -320 80 -320 {lab=VDD}
N 260 -320 280 -320 {lab=VDD}
N 60 -160 80 -160 {lab=VSS}
N 160 -160 180 -160 {lab=VSS}
N 260 -160 280 -160 {lab=VSS}
N 360 -160 380 -160 {lab=VSS}
N -900 -500 120 -500 {lab=VDD}
N -900 100 380 100 {lab=VSS}
N -720 -500 -720 -470 {lab=VDD}
N -400 -500 -400 -350 {lab=VDD}
N -140 -500 -140 -350 {lab=VDD}
N 100 -500 100 -470 {lab=VDD}
N -800 -130 -800 100 {lab=VSS}
N -660 -130 -660 100 {lab=VSS}
N -540 -130 -540 100 {lab=VSS}
N -400 -130 -400 100 {lab=VSS}
N -280 -130 -280 100 {lab=VSS}
N -140 -130 -140 100 {lab=VSS}
N 60 -130 60 100 {lab=VSS}
N 160 -130 160 100 {lab=VSS}
N 260 -130 260 100 {lab=VSS}
N 360 -130 360 100 {lab=VSS}
N -760 -440 -780 -440 {lab=VBP}
N -840 -320 -860 -320 {lab=IN}
N -620 -320 -600 -320 {lab=IN_N}
N -580 -160 -600 -160 {lab=PD}
N -440 -320 -460 -320 {lab=VBP}
N -440 -160 -460 -160 {lab=X}
N -320 -160 -340 -160 {lab=PD}
N 60 -440 40 -440 {lab=PD}
N 20 -320 0 -320 {lab=Y}
N 220 -320 200 -320 {lab=Z}
N 20 -160 0 -160 {lab=Y}
N 120 -160 100 -160 {lab=PD}
N 220 -160 200 -160 {lab=Z}
N 320 -160 300 -160 {lab=PD}
N -800 -380 -660 -380 {lab=CS}
N -720 -410 -720 -380 {lab=CS}
N -800 -380 -800 -350 {lab=CS}
N -660 -380 -660 -350 {lab=CS}
N -800 -290 -800 -230 {lab=D}
N -800 -230 -800 -190 {lab=D}
N -800 -230 -730 -230 {lab=D}
N -730 -230 -730 -160 {lab=D}
N -760 -160 -730 -160 {lab=D}
N -730 -160 -700 -160 {lab=D}
N -660 -290 -660 -230 {lab=X}
N -660 -230 -660 -190 {lab=X}
N -660 -230 -540 -230 {lab=X}
N -540 -230 -540 -190 {lab=X}
N -400 -290 -400 -230 {lab=Y}
N -400 -230 -400 -190 {lab=Y}
N -400 -230 -280 -230 {lab=Y}
N -280 -230 -280 -190 {lab=Y}
N -280 -230 -200 -230 {lab=Y}
N -200 -320 -200 -230 {lab=Y}
N -200 -230 -200 -160 {lab=Y}
N -200 -320 -180 -320 {lab=Y}
N -200 -160 -180 -160 {lab=Y}
N -140 -290 -140 -230 {lab=Z}
N -140 -230 -140 -190 {lab=Z}
N -140 -230 -90 -230 {lab=Z}
N 60 -380 260 -380 {lab=UP}
N 100 -410 100 -380 {lab=UP}
N 60 -380 60 -350 {lab=UP}
N 260 -380 260 -350 {lab=UP}
N 60 -290 60 -240 {lab=OUT}
N 60 -240 60 -190 {lab=OUT}
N 60 -240 160 -240 {lab=OUT}
N 160 -240 160 -190 {lab=OUT}
N 260 -290 260 -240 {lab=OUT_N}
N 260 -240 260 -190 {lab=OUT_N}
N 260 -240 360 -240 {lab=OUT_N}
N 360 -240 360 -190 {lab=OUT_N}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -440 0 0 {name=tail
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -320 0 0 {name=pair_a
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -320 0 1 {name=pair_b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 -160 0 1 {name=mirror_d
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -680 -160 0 0 {name=mirror_x
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -160 0 0 {name=clamp_x
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -320 0 0 {name=source_y
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -160 0 0 {name=switch_y
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -160 0 0 {name=clamp_y
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -320 0 0 {name=inv_p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -160 0 0 {name=inv_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -440 0 0 {name=up_pd
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -320 0 0 {name=up_out
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -320 0 0 {name=up_out_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -160 0 0 {name=down_out
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -160 0 0 {name=down_out_pd
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -160 0 0 {name=down_out_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -160 0 0 {name=down_out_n_pd
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -700 -440 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 -320 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 -320 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 -160 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -640 -160 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -520 -160 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -320 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 -160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -260 -160 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -320 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -160 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -440 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -320 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -320 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -160 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -160 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -160 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -160 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -900 -500 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 -440 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -860 -320 0 0 {name=l22 sig_type=std_logic lab=IN}
C {lab_pin.sym} -600 -320 0 1 {name=l23 sig_type=std_logic lab=IN_N}
C {lab_pin.sym} -600 -160 0 0 {name=l24 sig_type=std_logic lab=PD}
C {lab_pin.sym} -460 -320 0 0 {name=l25 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -460 -160 0 0 {name=l26 sig_type=std_logic lab=X}
C {lab_pin.sym} -340 -160 0 0 {name=l27 sig_type=std_logic lab=PD}
C {lab_pin.sym} 40 -440 0 0 {name=l28 sig_type=std_logic lab=PD}
C {lab_pin.sym} 0 -320 0 0 {name=l29 sig_type=std_logic lab=Y}
C {lab_pin.sym} 200 -320 0 0 {name=l30 sig_type=std_logic lab=Z}
C {lab_pin.sym} 0 -160 0 0 {name=l31 sig_type=std_logic lab=Y}
C {lab_pin.sym} 100 -160 0 0 {name=l32 sig_type=std_logic lab=PD}
C {lab_pin.sym} 200 -160 0 0 {name=l33 sig_type=std_logic lab=Z}
C {lab_pin.sym} 300 -160 0 0 {name=l34 sig_type=std_logic lab=PD}
C {lab_wire.sym} -760 -380 0 0 {name=l35 sig_type=std_logic lab=CS}
C {lab_wire.sym} -770 -230 0 0 {name=l36 sig_type=std_logic lab=D}
C {lab_wire.sym} -590 -230 0 0 {name=l37 sig_type=std_logic lab=X}
C {lab_wire.sym} -330 -230 0 0 {name=l38 sig_type=std_logic lab=Y}
C {lab_pin.sym} -90 -230 0 1 {name=l39 sig_type=std_logic lab=Z}
C {lab_wire.sym} 180 -380 0 0 {name=l40 sig_type=std_logic lab=UP}
C {lab_wire.sym} 110 -240 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {lab_wire.sym} 310 -240 0 0 {name=l42 sig_type=std_logic lab=OUT_N}
C {ipin.sym} -1100 -500 0 0 {name=p_in lab=IN}
C {ipin.sym} -1100 -460 0 0 {name=p_in_n lab=IN_N}
C {ipin.sym} -1100 -420 0 0 {name=p_pd lab=PD}
C {opin.sym} -1120 -380 0 0 {name=p_out lab=OUT}
C {opin.sym} -1120 -340 0 0 {name=p_out_n lab=OUT_N}
C {iopin.sym} -1120 -300 0 0 {name=p_vbp lab=VBP}
C {iopin.sym} -1120 -260 0 0 {name=p_vbn lab=VBN}
C {iopin.sym} -1120 -220 0 0 {name=p_vlow lab=VLOW}
C {iopin.sym} -1120 -180 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -1120 -140 0 0 {name=p_vss lab=VSS}
