v {xschem version=3.4.7 file_version=1.2
* DCL 2-to-1 multiplexer with a latch
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -520 0 0 {name=tail
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -400 0 0 {name=clk_mux
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=clk_keep
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -280 0 0 {name=sel_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -280 0 0 {name=sel_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -280 0 0 {name=keep
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -280 0 0 {name=keep_n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -160 0 0 {name=pair_a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -160 0 0 {name=pair_a_n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -160 0 0 {name=pair_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 -160 0 0 {name=pair_b_n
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
C {lab_pin.sym} -20 -520 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -550 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -490 0 1 {name=l3 sig_type=std_logic lab=CS}
C {lab_pin.sym} 20 -520 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -400 0 0 {name=l5 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} -180 -430 0 1 {name=l6 sig_type=std_logic lab=CS}
C {lab_pin.sym} -180 -370 0 1 {name=l7 sig_type=std_logic lab=CM}
C {lab_pin.sym} -180 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l9 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 -430 0 1 {name=l10 sig_type=std_logic lab=CS}
C {lab_pin.sym} 320 -370 0 1 {name=l11 sig_type=std_logic lab=CK}
C {lab_pin.sym} 320 -400 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -280 0 0 {name=l13 sig_type=std_logic lab=S_N}
C {lab_pin.sym} -280 -310 0 1 {name=l14 sig_type=std_logic lab=CM}
C {lab_pin.sym} -280 -250 0 1 {name=l15 sig_type=std_logic lab=CA}
C {lab_pin.sym} -280 -280 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -280 0 0 {name=l17 sig_type=std_logic lab=S}
C {lab_pin.sym} -80 -310 0 1 {name=l18 sig_type=std_logic lab=CM}
C {lab_pin.sym} -80 -250 0 1 {name=l19 sig_type=std_logic lab=CB}
C {lab_pin.sym} -80 -280 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -280 0 0 {name=l21 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 220 -310 0 1 {name=l22 sig_type=std_logic lab=CK}
C {lab_pin.sym} 220 -250 0 1 {name=l23 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 -280 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -280 0 0 {name=l25 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 -310 0 1 {name=l26 sig_type=std_logic lab=CK}
C {lab_pin.sym} 420 -250 0 1 {name=l27 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 420 -280 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -160 0 0 {name=l29 sig_type=std_logic lab=A_N}
C {lab_pin.sym} -380 -190 0 1 {name=l30 sig_type=std_logic lab=CA}
C {lab_pin.sym} -380 -130 0 1 {name=l31 sig_type=std_logic lab=Q}
C {lab_pin.sym} -380 -160 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -270 -160 0 0 {name=l33 sig_type=std_logic lab=A}
C {lab_pin.sym} -230 -190 0 1 {name=l34 sig_type=std_logic lab=CA}
C {lab_pin.sym} -230 -130 0 1 {name=l35 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} -230 -160 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -160 0 0 {name=l37 sig_type=std_logic lab=B_N}
C {lab_pin.sym} -80 -190 0 1 {name=l38 sig_type=std_logic lab=CB}
C {lab_pin.sym} -80 -130 0 1 {name=l39 sig_type=std_logic lab=Q}
C {lab_pin.sym} -80 -160 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 30 -160 0 0 {name=l41 sig_type=std_logic lab=B}
C {lab_pin.sym} 70 -190 0 1 {name=l42 sig_type=std_logic lab=CB}
C {lab_pin.sym} 70 -130 0 1 {name=l43 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 70 -160 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 0 0 0 {name=l45 sig_type=std_logic lab=Q}
C {lab_pin.sym} -280 -30 0 1 {name=l46 sig_type=std_logic lab=Q}
C {lab_pin.sym} -280 30 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 0 0 0 {name=l49 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 120 -30 0 1 {name=l50 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 120 30 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 0 0 0 {name=l53 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -80 -30 0 1 {name=l54 sig_type=std_logic lab=Q}
C {lab_pin.sym} -80 30 0 1 {name=l55 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} -80 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l57 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 -30 0 1 {name=l58 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 320 30 0 1 {name=l59 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 320 0 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {ipin.sym} -800 -560 0 0 {name=p_a lab=A}
C {ipin.sym} -800 -520 0 0 {name=p_a_n lab=A_N}
C {ipin.sym} -800 -480 0 0 {name=p_b lab=B}
C {ipin.sym} -800 -440 0 0 {name=p_b_n lab=B_N}
C {ipin.sym} -800 -400 0 0 {name=p_s lab=S}
C {ipin.sym} -800 -360 0 0 {name=p_s_n lab=S_N}
C {ipin.sym} -800 -320 0 0 {name=p_clk lab=CLK}
C {ipin.sym} -800 -280 0 0 {name=p_clk_n lab=CLK_N}
C {opin.sym} -800 -240 0 0 {name=p_q lab=Q}
C {opin.sym} -800 -200 0 0 {name=p_q_n lab=Q_N}
C {iopin.sym} -800 -160 0 0 {name=p_vbp lab=VBP}
C {iopin.sym} -800 -120 0 0 {name=p_vbn lab=VBN}
C {iopin.sym} -800 -80 0 0 {name=p_vlow lab=VLOW}
C {iopin.sym} -800 -40 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -800 0 0 0 {name=p_vss lab=VSS}
