v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REPLICA BASE BIAS} -40 -320 0 0 0.3 0.3 {}
T {ten diode units, 250 uA, so that
with RT's share vb at slow_cold
stays at its former level} -40 -130 0 0 0.15 0.15 {}
T {about 500 ohm, 0.3 V
above Vbe at 600 uA, 1.4 V} 260 -130 0 0 0.15 0.15 {}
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
C {iopin.sym} -300 -140 0 0 {name=p5 lab=bias_en_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MV
l=0.3u
w=100u
ng=10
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MSV
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -230 0 1 {name=l13 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1080 -200 0 0 {name=l14 sig_type=std_logic lab=bias_en_n}
C {lab_pin.sym} 1120 -170 0 1 {name=l15 sig_type=std_logic lab=tilt}
C {lab_pin.sym} 1120 -200 0 1 {name=l16 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rppd.sym} 1300 -200 0 0 {name=RT
w=4e-6
l=8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 -230 0 1 {name=l17 sig_type=std_logic lab=tilt}
C {lab_pin.sym} 1300 -170 0 1 {name=l18 sig_type=std_logic lab=vb}
T {SUPPLY TERM} 1060 -320 0 0 0.3 0.3 {}
T {vb rises about half as fast as VCC,
so the emitters follow the supply and
peak VCE at 1.6 V falls by 0.1 V} 1060 -290 0 0 0.15 0.15 {}
T {switch: open in power-down;
40 um, about 30 ohm, a twentieth of RT} 1060 -130 0 0 0.15 0.15 {}
T {rppd 4 x 8 um, about 540 ohm, as
vb's own source resistance} 1260 -130 0 0 0.15 0.15 {}
