v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -130 120 -130 {}
L 4 -120 130 120 130 {}
L 4 -120 -130 -120 130 {}
L 4 120 -130 120 130 {}
L 7 0 -150 0 -130 {}
L 7 0 130 0 150 {}
L 7 -140 -80 -120 -80 {}
L 7 -140 -40 -120 -40 {}
L 7 -140 -20 -120 -20 {}
L 7 -140 20 -120 20 {}
L 7 120 -60 140 -60 {}
L 7 120 -40 140 -40 {}
L 7 120 40 140 40 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=VCC dir=inout sim_pinnumber=1}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -142.5 -82.5 -137.5 -77.5 {name=IREF dir=inout sim_pinnumber=3}
B 5 -142.5 -42.5 -137.5 -37.5 {name=bias_en dir=in sim_pinnumber=4}
B 5 -142.5 -22.5 -137.5 -17.5 {name=bias_en_n dir=in sim_pinnumber=5}
B 5 -142.5 17.5 -137.5 22.5 {name=core_en dir=in sim_pinnumber=6}
B 5 137.5 -62.5 142.5 -57.5 {name=tail_a dir=inout sim_pinnumber=7}
B 5 137.5 -42.5 142.5 -37.5 {name=tail_b dir=inout sim_pinnumber=8}
B 5 137.5 37.5 142.5 42.5 {name=pgate dir=inout sim_pinnumber=9}
T {VCC} 5 -125 0 0 0.2 0.2 {}
T {VSS} 5 110 0 0 0.2 0.2 {}
T {IREF} -115 -87 0 0 0.2 0.2 {}
T {bias_en} -115 -47 0 0 0.2 0.2 {}
T {bias_en_n} -115 -27 0 0 0.2 0.2 {}
T {core_en} -115 13 0 0 0.2 0.2 {}
T {tail_a} 115 -67 0 1 0.2 0.2 {}
T {tail_b} 115 -47 0 1 0.2 0.2 {}
T {pgate} 115 33 0 1 0.2 0.2 {}
T {@symname} -60 80 0 0 0.25 0.25 {}
T {@name} 125 -150 0 0 0.2 0.2 {}
