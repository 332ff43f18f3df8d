v {xschem version=3.4.7 file_version=1.2
* DCL D-latch
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=tail
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -280 0 0 {name=clk_d
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -280 0 0 {name=clk_keep
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -160 0 0 {name=pair_d
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -160 0 0 {name=pair_d_n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -160 0 0 {name=keep
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -160 0 0 {name=keep_n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=diode_p
l=3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=diode_n
l=3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=load_p
l=0.6u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=load_n
l=0.6u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -400 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -430 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=CS}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -280 0 0 {name=l5 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} -180 -310 0 1 {name=l6 sig_type=std_logic lab=CS}
C {lab_pin.sym} -180 -250 0 1 {name=l7 sig_type=std_logic lab=CD}
C {lab_pin.sym} -180 -280 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -280 0 0 {name=l9 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 -310 0 1 {name=l10 sig_type=std_logic lab=CS}
C {lab_pin.sym} 220 -250 0 1 {name=l11 sig_type=std_logic lab=CK}
C {lab_pin.sym} 220 -280 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -160 0 0 {name=l13 sig_type=std_logic lab=D_N}
C {lab_pin.sym} -280 -190 0 1 {name=l14 sig_type=std_logic lab=CD}
C {lab_pin.sym} -280 -130 0 1 {name=l15 sig_type=std_logic lab=Q}
C {lab_pin.sym} -280 -160 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -160 0 0 {name=l17 sig_type=std_logic lab=D}
C {lab_pin.sym} -80 -190 0 1 {name=l18 sig_type=std_logic lab=CD}
C {lab_pin.sym} -80 -130 0 1 {name=l19 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} -80 -160 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -160 0 0 {name=l21 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 120 -190 0 1 {name=l22 sig_type=std_logic lab=CK}
C {lab_pin.sym} 120 -130 0 1 {name=l23 sig_type=std_logic lab=Q}
C {lab_pin.sym} 120 -160 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -160 0 0 {name=l25 sig_type=std_logic lab=Q}
C {lab_pin.sym} 320 -190 0 1 {name=l26 sig_type=std_logic lab=CK}
C {lab_pin.sym} 320 -130 0 1 {name=l27 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 320 -160 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 0 0 0 {name=l29 sig_type=std_logic lab=Q}
C {lab_pin.sym} -280 -30 0 1 {name=l30 sig_type=std_logic lab=Q}
C {lab_pin.sym} -280 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 0 0 0 {name=l33 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 120 -30 0 1 {name=l34 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 120 30 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 0 0 0 {name=l37 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -80 -30 0 1 {name=l38 sig_type=std_logic lab=Q}
C {lab_pin.sym} -80 30 0 1 {name=l39 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} -80 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l41 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 -30 0 1 {name=l42 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 320 30 0 1 {name=l43 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 320 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {ipin.sym} -700 -440 0 0 {name=p_d lab=D}
C {ipin.sym} -700 -400 0 0 {name=p_d_n lab=D_N}
C {ipin.sym} -700 -280 0 0 {name=p_clk lab=CLK}
C {ipin.sym} -700 -240 0 0 {name=p_clk_n lab=CLK_N}
C {opin.sym} -700 -200 0 0 {name=p_q lab=Q}
C {opin.sym} -700 -160 0 0 {name=p_q_n lab=Q_N}
C {iopin.sym} -700 -120 0 0 {name=p_vbp lab=VBP}
C {iopin.sym} -700 -80 0 0 {name=p_vbn lab=VBN}
C {iopin.sym} -700 -40 0 0 {name=p_vlow lab=VLOW}
C {iopin.sym} -700 0 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -700 40 0 0 {name=p_vss lab=VSS}
