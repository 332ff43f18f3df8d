v {xschem version=3.4.7 file_version=1.2
* Three-state bus driver, twice the unit drive
}
G {}
K {}
V {}
S {}
E {}
N -760 -320 -740 -320 {lab=OE}
N -700 -320 -680 -320 {lab=VDD}
N -700 -500 -700 -350 {lab=VDD}
N -760 -160 -740 -160 {lab=OE}
N -700 -160 -680 -160 {lab=VSS}
N -700 -290 -700 -190 {lab=OE_N}
N -700 -130 -700 200 {lab=VSS}
N -600 -320 -580 -320 {lab=A}
N -540 -320 -520 -320 {lab=VDD}
N -460 -320 -440 -320 {lab=OE}
N -400 -320 -380 -320 {lab=VDD}
N -540 -500 -540 -350 {lab=VDD}
N -400 -500 -400 -350 {lab=VDD}
N -540 -290 -540 -240 {lab=PG}
N -400 -290 -400 -240 {lab=PG}
N -540 -240 -400 -240 {lab=PG}
N -460 -160 -440 -160 {lab=A}
N -400 -160 -380 -160 {lab=VSS}
N -400 -240 -400 -190 {lab=PG}
N -460 -40 -440 -40 {lab=OE}
N -400 -40 -380 -40 {lab=VSS}
N -400 -130 -400 -70 {lab=NM}
N -400 -10 -400 200 {lab=VSS}
N -280 -380 -260 -380 {lab=A}
N -220 -380 -200 -380 {lab=VDD}
N -220 -500 -220 -410 {lab=VDD}
N -280 -260 -260 -260 {lab=OE_N}
N -220 -260 -200 -260 {lab=VDD}
N -220 -350 -220 -290 {lab=NP}
N -280 -100 -260 -100 {lab=A}
N -220 -100 -200 -100 {lab=VSS}
N -160 -100 -140 -100 {lab=OE_N}
N -100 -100 -80 -100 {lab=VSS}
N -220 -230 -220 -180 {lab=NG}
N -220 -180 -220 -130 {lab=NG}
N -220 -180 -100 -180 {lab=NG}
N -100 -180 -100 -130 {lab=NG}
N -220 -70 -220 200 {lab=VSS}
N -100 -70 -100 200 {lab=VSS}
N 80 -380 100 -380 {lab=OE_N}
N 140 -380 160 -380 {lab=VDD}
N 140 -500 140 -410 {lab=VDD}
N 80 -260 100 -260 {lab=PG}
N 140 -260 160 -260 {lab=VDD}
N 140 -350 140 -290 {lab=PU}
N 80 -100 100 -100 {lab=NG}
N 140 -100 160 -100 {lab=VSS}
N 140 -230 140 -130 {lab=Z}
N 140 -180 260 -180 {lab=Z}
N 80 20 100 20 {lab=OE}
N 140 20 160 20 {lab=VSS}
N 140 -70 140 -10 {lab=ND}
N 140 50 140 200 {lab=VSS}
N -780 -500 140 -500 {lab=VDD}
N -780 200 140 200 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -320 0 0 {name=oe_p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -760 -320 0 0 {name=l1 sig_type=std_logic lab=OE}
C {lab_pin.sym} -680 -320 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -160 0 0 {name=oe_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -760 -160 0 0 {name=l3 sig_type=std_logic lab=OE}
C {lab_pin.sym} -680 -160 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -700 -240 0 1 {name=lw1 sig_type=std_logic lab=OE_N}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -320 0 0 {name=nand_p_a
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -600 -320 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} -520 -320 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -320 0 0 {name=nand_p_oe
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -460 -320 0 0 {name=l7 sig_type=std_logic lab=OE}
C {lab_pin.sym} -380 -320 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -160 0 0 {name=nand_n_a
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -460 -160 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} -380 -160 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -40 0 0 {name=nand_n_oe
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -460 -40 0 0 {name=l11 sig_type=std_logic lab=OE}
C {lab_pin.sym} -380 -40 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -480 -240 0 0 {name=lw2 sig_type=std_logic lab=PG}
C {lab_wire.sym} -400 -100 0 1 {name=lw3 sig_type=std_logic lab=NM}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -380 0 0 {name=nor_p_a
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -380 0 0 {name=l13 sig_type=std_logic lab=A}
C {lab_pin.sym} -200 -380 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -260 0 0 {name=nor_p_oe
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -260 0 0 {name=l15 sig_type=std_logic lab=OE_N}
C {lab_pin.sym} -200 -260 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -220 -320 0 1 {name=lw4 sig_type=std_logic lab=NP}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -100 0 0 {name=nor_n_a
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 -100 0 0 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} -200 -100 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -100 0 0 {name=nor_n_oe
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -160 -100 0 0 {name=l19 sig_type=std_logic lab=OE_N}
C {lab_pin.sym} -80 -100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -160 -180 0 0 {name=lw5 sig_type=std_logic lab=NG}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -380 0 0 {name=up_en
l=0.13u
w=2.24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -380 0 0 {name=l21 sig_type=std_logic lab=OE_N}
C {lab_pin.sym} 160 -380 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -260 0 0 {name=up_data
l=0.13u
w=2.24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -260 0 0 {name=l23 sig_type=std_logic lab=PG}
C {lab_pin.sym} 160 -260 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 140 -320 0 1 {name=lw6 sig_type=std_logic lab=PU}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -100 0 0 {name=down_data
l=0.13u
w=1.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -100 0 0 {name=l25 sig_type=std_logic lab=NG}
C {lab_pin.sym} 160 -100 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -180 0 1 {name=l27 sig_type=std_logic lab=Z}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 20 0 0 {name=down_en
l=0.13u
w=1.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 20 0 0 {name=l28 sig_type=std_logic lab=OE}
C {lab_pin.sym} 160 20 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 140 -40 0 1 {name=lw7 sig_type=std_logic lab=ND}
C {lab_pin.sym} -780 -500 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 200 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {ipin.sym} -1000 -500 0 0 {name=p_a lab=A}
C {ipin.sym} -1000 -460 0 0 {name=p_oe lab=OE}
C {opin.sym} -1020 -420 0 0 {name=p_z lab=Z}
C {iopin.sym} -1020 -380 0 0 {name=p_vbp lab=VBP}
C {iopin.sym} -1020 -340 0 0 {name=p_vbn lab=VBN}
C {iopin.sym} -1020 -300 0 0 {name=p_vlow lab=VLOW}
C {iopin.sym} -1020 -260 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -1020 -220 0 0 {name=p_vss lab=VSS}
