v {xschem version=3.4.7 file_version=1.2
* Row end tap symbol
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 -40 40 -40 60 {}
L 4 0 40 0 60 {}
L 4 40 40 40 60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VBP dir=inout sim_pinnumber=1}
B 5 -42.5 57.5 -37.5 62.5 {name=VBN dir=inout sim_pinnumber=2}
B 5 -2.5 57.5 2.5 62.5 {name=VLOW dir=inout sim_pinnumber=3}
B 5 17.5 -62.5 22.5 -57.5 {name=VDD dir=inout sim_pinnumber=4}
B 5 37.5 57.5 42.5 62.5 {name=VSS dir=inout sim_pinnumber=5}
T {VBP} -20 -35 0 0 0.2 0.2 {hcenter=true}
T {VDD} 20 -35 0 0 0.2 0.2 {hcenter=true}
T {VBN} -40 25 0 0 0.2 0.2 {hcenter=true}
T {VLOW} 0 25 0 0 0.2 0.2 {hcenter=true}
T {VSS} 40 25 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -80 -60 0 0 0.2 0.2 {vcenter=true}
