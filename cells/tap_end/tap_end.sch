v {xschem version=3.4.7 file_version=1.2
* Row end tap
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -80 0 0 {name=p_vbp lab=VBP}
C {iopin.sym} 0 -40 0 0 {name=p_vbn lab=VBN}
C {iopin.sym} 0 0 0 0 {name=p_vlow lab=VLOW}
C {iopin.sym} 0 40 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} 0 80 0 0 {name=p_vss lab=VSS}
