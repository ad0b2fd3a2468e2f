v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
L 7 -100 0 -80 0 {}
L 7 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VCC dir=inout sim_pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=pgate dir=inout sim_pinnumber=3}
B 5 97.5 -2.5 102.5 2.5 {name=vb dir=inout sim_pinnumber=4}
B 5 -102.5 37.5 -97.5 42.5 {name=bias_en_n dir=inout sim_pinnumber=5}
T {VCC} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {pgate} -75 -7 0 0 0.2 0.2 {}
T {vb} 75 -7 0 1 0.2 0.2 {}
T {bias_en_n} -75 33 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
T {@symname} -45 25 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
