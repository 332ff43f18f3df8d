v {xschem version=3.4.7 file_version=1.2
* DCL bias generator
}
G {}
K {}
V {}
S {}
E {}
N -520 -420 510 -420 {lab=VDD}
N -460 -420 -460 -390 {lab=VDD}
N -460 -360 -450 -360 {lab=VDD}
N -450 -420 -450 -360 {lab=VDD}
N -240 -420 -240 -390 {lab=VDD}
N -250 -360 -240 -360 {lab=VDD}
N -250 -420 -250 -360 {lab=VDD}
N 100 -420 100 -390 {lab=VDD}
N 100 -360 110 -360 {lab=VDD}
N 110 -420 110 -360 {lab=VDD}
N 500 -420 500 -390 {lab=VDD}
N 500 -360 510 -360 {lab=VDD}
N 510 -420 510 -360 {lab=VDD}
N -200 -360 60 -360 {lab=VBP}
N -120 -360 -120 -260 {lab=VBP}
N -460 -330 -460 -260 {lab=VBP}
N -240 -330 -240 -260 {lab=VBP}
N -460 -260 -100 -260 {lab=VBP}
N -320 -260 -320 -200 {lab=VBP}
N -100 -260 -100 -200 {lab=VBP}
N -320 -170 -310 -170 {lab=VDD}
N -310 -220 -310 -170 {lab=VDD}
N -110 -170 -100 -170 {lab=VSS}
N -110 -220 -110 -170 {lab=VSS}
N -320 -140 -320 -100 {lab=IREF}
N -100 -140 -100 -100 {lab=IREF}
N -480 -100 -100 -100 {lab=IREF}
N -480 -100 -480 -70 {lab=IREF}
N 100 -330 100 -200 {lab=VBN}
N 100 -200 100 -130 {lab=VBN}
N 40 -200 100 -200 {lab=VBN}
N 100 -200 300 -200 {lab=VBN}
N 40 -200 40 -100 {lab=VBN}
N 40 -100 60 -100 {lab=VBN}
N 300 -200 300 -130 {lab=VBN}
N 100 -70 100 -40 {lab=VLOW}
N 500 -330 500 -130 {lab=PD_N}
N 500 -230 560 -230 {lab=PD_N}
N 440 -360 460 -360 {lab=PD}
N 440 -100 460 -100 {lab=PD}
N 440 -360 440 -100 {lab=PD}
N 400 -230 440 -230 {lab=PD}
N -480 20 510 20 {lab=VSS}
N -480 -10 -480 20 {lab=VSS}
N -480 -40 -470 -40 {lab=VSS}
N -470 -40 -470 20 {lab=VSS}
N 100 -100 110 -100 {lab=VSS}
N 110 -100 110 20 {lab=VSS}
N 300 -70 300 20 {lab=VSS}
N 290 -100 300 -100 {lab=VSS}
N 290 -100 290 20 {lab=VSS}
N 500 -70 500 20 {lab=VSS}
N 500 -100 510 -100 {lab=VSS}
N 510 -100 510 20 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -360 0 1 {name=ref
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -360 0 0 {name=half
l=1u
w=0.5u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -100 0 0 {name=replica
l=0.6u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -170 0 0 {name=switch_p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -170 0 1 {name=switch_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -40 0 0 {name=iref_off
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -360 0 0 {name=vbp_up
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -100 0 1 {name=vbn_down
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -360 0 0 {name=inv_p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=inv_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -520 -420 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 -360 0 0 {name=l2 sig_type=std_logic lab=PD_N}
C {lab_wire.sym} -160 -260 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -360 -170 0 0 {name=l4 sig_type=std_logic lab=PD}
C {lab_pin.sym} -310 -220 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 -170 0 1 {name=l6 sig_type=std_logic lab=PD_N}
C {lab_pin.sym} -110 -220 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -200 -100 0 0 {name=l8 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -520 -40 0 0 {name=l9 sig_type=std_logic lab=PD}
C {lab_wire.sym} 220 -200 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 100 -40 0 0 {name=l11 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 340 -100 0 1 {name=l12 sig_type=std_logic lab=PD}
C {lab_pin.sym} 400 -230 0 0 {name=l13 sig_type=std_logic lab=PD}
C {lab_pin.sym} 560 -230 0 1 {name=l14 sig_type=std_logic lab=PD_N}
C {lab_wire.sym} 200 20 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {iopin.sym} -740 -420 0 0 {name=p_iref lab=IREF}
C {ipin.sym} -720 -380 0 0 {name=p_pd lab=PD}
C {iopin.sym} -740 -340 0 0 {name=p_vbp lab=VBP}
C {iopin.sym} -740 -300 0 0 {name=p_vbn lab=VBN}
C {iopin.sym} -740 -260 0 0 {name=p_vlow lab=VLOW}
C {iopin.sym} -740 -220 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -740 -180 0 0 {name=p_vss lab=VSS}
