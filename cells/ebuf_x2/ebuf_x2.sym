v {xschem version=3.4.7 file_version=1.2
* Three-state bus driver symbol
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -40 60 -40 80 {}
L 4 0 60 0 80 {}
L 4 40 60 40 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A dir=in sim_pinnumber=1}
B 5 -102.5 17.5 -97.5 22.5 {name=OE dir=in sim_pinnumber=2}
B 5 97.5 -2.5 102.5 2.5 {name=Z dir=out sim_pinnumber=3}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VBP dir=inout sim_pinnumber=4}
B 5 -42.5 77.5 -37.5 82.5 {name=VBN dir=inout sim_pinnumber=5}
B 5 -2.5 77.5 2.5 82.5 {name=VLOW dir=inout sim_pinnumber=6}
B 5 17.5 -82.5 22.5 -77.5 {name=VDD dir=inout sim_pinnumber=7}
B 5 37.5 77.5 42.5 82.5 {name=VSS dir=inout sim_pinnumber=8}
T {A} -75 -20 0 0 0.2 0.2 {vcenter=true}
T {OE} -75 20 0 0 0.2 0.2 {vcenter=true}
T {Z} 75 0 0 1 0.2 0.2 {vcenter=true}
T {VBP} -20 -55 0 0 0.2 0.2 {hcenter=true}
T {VDD} 20 -55 0 0 0.2 0.2 {hcenter=true}
T {VBN} -40 45 0 0 0.2 0.2 {hcenter=true}
T {VLOW} 0 45 0 0 0.2 0.2 {hcenter=true}
T {VSS} 40 45 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -80 -80 0 0 0.2 0.2 {vcenter=true}
