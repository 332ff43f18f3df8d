v {xschem version=3.4.7 file_version=1.2
* DCL buffer
}
G {}
K {}
V {}
S {}
E {}
N 0 -380 0 -350 {lab=VDD}
N 0 -320 10 -320 {lab=VDD}
N 10 -380 10 -320 {lab=VDD}
N 0 -380 10 -380 {lab=VDD}
N 0 -290 0 -250 {lab=CS}
N 0 -250 200 -250 {lab=CS}
N -200 -250 -200 -200 {lab=CS}
N -200 -170 -190 -170 {lab=VDD}
N -190 -220 -190 -170 {lab=VDD}
N -200 -140 -200 -100 {lab=OUT}
N 200 -250 200 -200 {lab=CS}
N 190 -170 200 -170 {lab=VDD}
N 190 -220 190 -170 {lab=VDD}
N 200 -140 200 -100 {lab=OUT_N}
N -200 -100 -200 -30 {lab=OUT}
N -270 0 -240 0 {lab=OUT}
N -270 -100 -270 0 {lab=OUT}
N -200 30 -200 80 {lab=VSS}
N -200 0 -190 0 {lab=VSS}
N -190 0 -190 80 {lab=VSS}
N 200 -100 200 -30 {lab=OUT_N}
N 240 0 270 0 {lab=OUT_N}
N 270 -100 270 0 {lab=OUT_N}
N 200 30 200 80 {lab=VSS}
N 190 0 200 0 {lab=VSS}
N 190 0 190 80 {lab=VSS}
N -400 -100 -400 -30 {lab=OUT}
N -270 -100 -200 -100 {lab=OUT}
N -400 30 -400 60 {lab=VLOW}
N -400 0 -390 0 {lab=VSS}
N -390 0 -390 80 {lab=VSS}
N 400 -100 400 -30 {lab=OUT_N}
N 270 -100 400 -100 {lab=OUT_N}
N 400 30 400 60 {lab=VLOW}
N 390 0 400 0 {lab=VSS}
N 390 0 390 80 {lab=VSS}
N 200 80 390 80 {lab=VSS}
N -60 -380 0 -380 {lab=VDD}
N -200 -250 0 -250 {lab=CS}
N -400 -100 -270 -100 {lab=OUT}
N -390 80 -200 80 {lab=VSS}
N -200 80 -190 80 {lab=VSS}
N 200 -100 270 -100 {lab=OUT_N}
N 190 80 200 80 {lab=VSS}
N -190 80 190 80 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -320 0 0 {name=tail
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -170 0 0 {name=pair_a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -170 0 1 {name=pair_b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 0 0 0 {name=diode_p
l=3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 1 {name=diode_n
l=3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 0 0 0 {name=load_p
l=0.6u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 1 {name=load_n
l=0.6u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -40 -320 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -60 -380 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -100 -250 0 0 {name=l3 sig_type=std_logic lab=CS}
C {lab_pin.sym} -240 -170 0 0 {name=l4 sig_type=std_logic lab=A_N}
C {lab_pin.sym} -190 -220 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -170 0 1 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 190 -220 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -440 0 0 0 {name=l8 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -400 60 0 0 {name=l9 sig_type=std_logic lab=VLOW}
C {lab_wire.sym} -300 -100 0 0 {name=l10 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 440 0 0 1 {name=l11 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 400 60 0 1 {name=l12 sig_type=std_logic lab=VLOW}
C {lab_wire.sym} 360 -100 0 0 {name=l13 sig_type=std_logic lab=OUT_N}
C {lab_wire.sym} -40 80 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {ipin.sym} -620 -380 0 0 {name=p_a lab=A}
C {ipin.sym} -620 -340 0 0 {name=p_a_n lab=A_N}
C {opin.sym} -640 -300 0 0 {name=p_out lab=OUT}
C {opin.sym} -640 -260 0 0 {name=p_out_n lab=OUT_N}
C {iopin.sym} -640 -220 0 0 {name=p_vbp lab=VBP}
C {iopin.sym} -640 -180 0 0 {name=p_vbn lab=VBN}
C {iopin.sym} -640 -140 0 0 {name=p_vlow lab=VLOW}
C {iopin.sym} -640 -100 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -640 -60 0 0 {name=p_vss lab=VSS}
