v {xschem version=3.4.7 file_version=1.2
* DCL 2-to-1 multiplexer with a latch, symbol
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 90 -80 90 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -20 -120 -20 -100 {}
L 4 -40 120 -40 100 {}
L 4 0 120 0 100 {}
L 4 20 -120 20 -100 {}
L 4 40 120 40 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=A dir=in sim_pinnumber=1}
B 5 -102.5 -42.5 -97.5 -37.5 {name=A_N dir=in sim_pinnumber=2}
B 5 -102.5 -12.5 -97.5 -7.5 {name=B dir=in sim_pinnumber=3}
B 5 -102.5 7.5 -97.5 12.5 {name=B_N dir=in sim_pinnumber=4}
B 5 -102.5 37.5 -97.5 42.5 {name=S dir=in sim_pinnumber=5}
B 5 -102.5 57.5 -97.5 62.5 {name=S_N dir=in sim_pinnumber=6}
B 5 -102.5 77.5 -97.5 82.5 {name=CLK dir=in sim_pinnumber=7}
B 5 -102.5 87.5 -97.5 92.5 {name=CLK_N dir=in sim_pinnumber=8}
B 5 97.5 -22.5 102.5 -17.5 {name=Q dir=out sim_pinnumber=9}
B 5 97.5 17.5 102.5 22.5 {name=Q_N dir=out sim_pinnumber=10}
B 5 -22.5 -122.5 -17.5 -117.5 {name=VBP dir=inout sim_pinnumber=11}
B 5 -42.5 117.5 -37.5 122.5 {name=VBN dir=inout sim_pinnumber=12}
B 5 -2.5 117.5 2.5 122.5 {name=VLOW dir=inout sim_pinnumber=13}
B 5 17.5 -122.5 22.5 -117.5 {name=VDD dir=inout sim_pinnumber=14}
B 5 37.5 117.5 42.5 122.5 {name=VSS dir=inout sim_pinnumber=15}
T {A} -75 -60 0 0 0.2 0.2 {vcenter=true}
T {A_N} -75 -40 0 0 0.2 0.2 {vcenter=true}
T {B} -75 -10 0 0 0.2 0.2 {vcenter=true}
T {B_N} -75 10 0 0 0.2 0.2 {vcenter=true}
T {S} -75 40 0 0 0.2 0.2 {vcenter=true}
T {S_N} -75 60 0 0 0.2 0.2 {vcenter=true}
T {CLK} -75 80 0 0 0.2 0.2 {vcenter=true}
T {CLK_N} -75 90 0 0 0.2 0.2 {vcenter=true}
T {Q} 75 -20 0 1 0.2 0.2 {vcenter=true}
T {Q_N} 75 20 0 1 0.2 0.2 {vcenter=true}
T {VBP} -20 -95 0 0 0.2 0.2 {hcenter=true}
T {VBN} -40 85 0 0 0.2 0.2 {hcenter=true}
T {VLOW} 0 85 0 0 0.2 0.2 {hcenter=true}
T {VDD} 20 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 40 85 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -80 -120 0 0 0.2 0.2 {vcenter=true}
