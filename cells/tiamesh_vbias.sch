v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REPLICA BASE BIAS} -40 -320 0 0 0.3 0.3 {}
T {six diode units, 600 uA;
short so pgate stays light;
keeps 83 % of its current with
0.15 V across at slow_cold} -40 -130 0 0 0.15 0.15 {}
T {about 500 ohm, 0.3 V
above Vbe at 600 uA} 260 -130 0 0 0.15 0.15 {}
T {one core instance; at 600 uA
it is 26 % denser than a core
HBT at 475 uA, about 6 mV more Vbe} 540 -130 0 0 0.15 0.15 {}
T {12 x 12 um, about 0.2 pF: the
bases' DC blocks already hold vb
at RF, and 2 pF took 4 ns to charge} 810 -130 0 0 0.15 0.15 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=VCC}
C {iopin.sym} -300 -230 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p3 lab=pgate}
C {iopin.sym} -300 -170 0 0 {name=p4 lab=vb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MV
l=0.3u
w=240u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=vb}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=RR
w=2e-6
l=3.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -230 0 1 {name=l5 sig_type=std_logic lab=vb}
C {lab_pin.sym} 300 -170 0 1 {name=l6 sig_type=std_logic lab=replica}
C {sg13g2_pr/npn13G2.sym} 560 -200 0 0 {name=QREP
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 580 -230 0 1 {name=l7 sig_type=std_logic lab=replica}
C {lab_pin.sym} 540 -200 0 0 {name=l8 sig_type=std_logic lab=replica}
C {lab_pin.sym} 580 -170 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -200 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 850 -200 0 0 {name=CD
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 850 -230 0 1 {name=l11 sig_type=std_logic lab=vb}
C {lab_pin.sym} 850 -170 0 1 {name=l12 sig_type=std_logic lab=VSS}
