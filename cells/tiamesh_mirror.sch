v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE INPUT} -340 -560 0 0 0.3 0.3 {}
T {REFERENCE BRANCH AND BETA HELPER} 160 -560 0 0 0.3 0.3 {}
T {TAILS} 1000 -560 0 0 0.3 0.3 {}
T {START-UP PULL-DOWN} -340 140 0 0 0.3 0.3 {}
T {The rising bias_en couples kick high through CKICK, and MKICK pulls pgate down at a few hundred uA in place of the 100 uA of IREF. MSENSE copies the mirror current once pgate nears its level, and MSTOP, mirrored from MSINK, then clears kick. RKICK bleeds kick to VSS, so no current flows in power-down or after the start.} -340 170 0 0 0.15 0.15 {}
T {2.5 um: 0.3 to 0.7 mA at the kick peak} -340 420 0 0 0.15 0.15 {}
T {10 x 10 um, about 0.15 pF: kick rises to two thirds of bias_en} -140 420 0 0 0.15 0.15 {}
T {rppd 0.5 x 40 um, about 20 kohm: kick lasts at most a few ns} 40 420 0 0 0.15 0.15 {}
T {4 um at the mirror length: 10 uA once settled} 240 420 0 0 0.15 0.15 {}
T {long diode, so a few uA give MSTOP its gate} 420 420 0 0 0.15 0.15 {}
T {forty times MSINK: clears kick within a few hundred ps} 600 420 0 0 0.15 0.15 {}
T {minimum size, only holds pgate at VCC in power-down} -380 -340 0 0 0.15 0.15 {}
T {unit device, 100 uA; 0.3 um keeps pgate light} -60 -500 0 0 0.15 0.15 {}
T {about 20 mV drop at 100 uA, tt} -60 -200 0 0 0.15 0.15 {}
T {110 um in eleven 10 um fingers, as MD's, the lv model's widest: 1.17 times the former 94 um's current, 2.68 mA a tail at tt in the bias testbench. The swing follows the tail current, so this sets 0.53 V at slow HBTs, 85 C, 1.4 V; more drives the cores at fast process, 1.6 V, -20 C into saturation, where the HBT model stalls the solver} 240 -500 0 0 0.15 0.15 {}
T {minimum size, holds the reference node low in power-down} 240 -200 0 0 0.15 0.15 {}
T {reference instance, same size, current and emitter switch as each tail instance} 240 -50 0 0 0.15 0.15 {}
T {PMOS follower: the reference node sits one Vbe less a VSG above VSS, about 0.35 V, so QR and the tails share their VCE and the node stays far below VCC at slow_cold} 500 -500 0 0 0.15 0.15 {}
T {150 uA pull-up on the base line, some ten times the bases' current; half the former width takes 18 um2 of gate off pgate} 500 -350 0 0 0.15 0.15 {}
T {26 x 26 um cmim, about 1 pF: dominant pole of the helper loop} 500 -200 0 0 0.15 0.15 {}
T {Eight instances an element, each drawn on its own because the kit draws each area separately. core_en opens each emitter on its own NMOS, so the bases stay on the settled base line and the tails start without charging it. The switch's 20 mV also degenerates each instance.} 1000 -520 0 0 0.15 0.15 {}
T {4 um in one finger: about 90 ohm, 20 mV at 212 uA; one finger halves the devices that every simulation evaluates} 1000 -80 0 0 0.15 0.15 {}
T {rppd 0.5 x 9 um, about 4.7 kohm: with the 16 switch gates it ramps the tails on over about 0.5 ns, so the swing does not overshoot at start-up and peak VCE stays below 1.6 V} 760 -80 0 0 0.15 0.15 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VCC}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=IREF}
C {ipin.sym} -580 -510 0 0 {name=p4 lab=bias_en}
C {ipin.sym} -580 -480 0 0 {name=p5 lab=bias_en_n}
C {ipin.sym} -580 -450 0 0 {name=p6 lab=core_en}
C {iopin.sym} -600 -390 0 0 {name=p8 lab=tail_a}
C {iopin.sym} -600 -360 0 0 {name=p9 lab=tail_b}
C {iopin.sym} -600 -330 0 0 {name=p10 lab=pgate}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -430 0 1 {name=l1 lab=VCC}
C {lab_pin.sym} -320 -400 0 0 {name=l2 lab=bias_en}
C {lab_pin.sym} -280 -370 0 1 {name=l3 lab=pgate}
C {lab_pin.sym} -280 -400 0 1 {name=l4 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=MD l=0.3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -430 0 1 {name=l5 lab=VCC}
C {lab_pin.sym} -120 -400 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} -80 -370 0 1 {name=l7 lab=pgate}
C {lab_pin.sym} -80 -400 0 1 {name=l8 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -250 0 0 {name=MSW l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -280 0 1 {name=l9 lab=pgate}
C {lab_pin.sym} -120 -250 0 0 {name=l10 lab=bias_en_n}
C {lab_pin.sym} -80 -220 0 1 {name=l11 lab=IREF}
C {lab_pin.sym} -80 -250 0 1 {name=l12 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MR l=0.3u w=110u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l13 lab=VCC}
C {lab_pin.sym} 180 -400 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 220 -370 0 1 {name=l15 lab=ref}
C {lab_pin.sym} 220 -400 0 1 {name=l16 lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l17 lab=ref}
C {lab_pin.sym} 180 -250 0 0 {name=l18 lab=bias_en_n}
C {lab_pin.sym} 220 -220 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 -250 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -130 0 1 {name=l21 lab=ref}
C {lab_pin.sym} 180 -100 0 0 {name=l22 lab=base}
C {lab_pin.sym} 220 -70 0 1 {name=l23 lab=ref_emitter}
C {lab_pin.sym} 220 -100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=MSR l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -10 0 1 {name=l25 lab=ref_emitter}
C {lab_pin.sym} 180 20 0 0 {name=l26 lab=bias_en}
C {lab_pin.sym} 220 50 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 20 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -400 0 0 {name=MF l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -430 0 1 {name=l29 lab=base}
C {lab_pin.sym} 540 -400 0 0 {name=l30 lab=ref}
C {lab_pin.sym} 580 -370 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 580 -400 0 1 {name=l32 lab=base}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -280 0 0 {name=MPB l=0.3u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -310 0 1 {name=l33 lab=VCC}
C {lab_pin.sym} 540 -280 0 0 {name=l34 lab=pgate}
C {lab_pin.sym} 580 -250 0 1 {name=l35 lab=base}
C {lab_pin.sym} 580 -280 0 1 {name=l36 lab=VCC}
C {sg13g2_pr/cap_cmim.sym} 560 -130 0 0 {name=CC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -160 0 1 {name=l37 lab=ref}
C {lab_pin.sym} 560 -100 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 -300 0 0 {name=QA[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -330 0 1 {name=l39 lab=tail_a}
C {lab_pin.sym} 980 -300 0 0 {name=l40 lab=base}
C {lab_pin.sym} 1020 -270 0 1 {name=l41 lab=emitter_a7,emitter_a6,emitter_a5,emitter_a4,emitter_a3,emitter_a2,emitter_a1,emitter_a0}
C {lab_pin.sym} 1020 -300 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -180 0 0 {name=MSA[7:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -210 0 1 {name=l43 lab=emitter_a7,emitter_a6,emitter_a5,emitter_a4,emitter_a3,emitter_a2,emitter_a1,emitter_a0}
C {lab_pin.sym} 980 -180 0 0 {name=l44 lab=core_gate}
C {lab_pin.sym} 1020 -150 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1020 -180 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 -300 0 0 {name=QB[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -330 0 1 {name=l47 lab=tail_b}
C {lab_pin.sym} 1280 -300 0 0 {name=l48 lab=base}
C {lab_pin.sym} 1320 -270 0 1 {name=l49 lab=emitter_b7,emitter_b6,emitter_b5,emitter_b4,emitter_b3,emitter_b2,emitter_b1,emitter_b0}
C {lab_pin.sym} 1320 -300 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -180 0 0 {name=MSB[7:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -210 0 1 {name=l51 lab=emitter_b7,emitter_b6,emitter_b5,emitter_b4,emitter_b3,emitter_b2,emitter_b1,emitter_b0}
C {lab_pin.sym} 1280 -180 0 0 {name=l52 lab=core_gate}
C {lab_pin.sym} 1320 -150 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1320 -180 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 -180 0 0 {name=RG w=0.5e-6 l=9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -210 0 1 {name=l55 lab=core_en}
C {lab_pin.sym} 800 -150 0 1 {name=l56 lab=core_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 340 0 0 {name=MKICK l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 310 0 1 {name=l57 lab=pgate}
C {lab_pin.sym} -320 340 0 0 {name=l58 lab=kick}
C {lab_pin.sym} -280 370 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} -280 340 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -100 340 0 0 {name=CKICK model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 310 0 1 {name=l61 lab=bias_en}
C {lab_pin.sym} -100 370 0 1 {name=l62 lab=kick}
C {sg13g2_pr/rppd.sym} 80 340 0 0 {name=RKICK w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 310 0 1 {name=l63 lab=kick}
C {lab_pin.sym} 80 370 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 340 0 0 {name=MSENSE l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 310 0 1 {name=l65 lab=VCC}
C {lab_pin.sym} 260 340 0 0 {name=l66 lab=pgate}
C {lab_pin.sym} 300 370 0 1 {name=l67 lab=sense}
C {lab_pin.sym} 300 340 0 1 {name=l68 lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 340 0 0 {name=MSINK l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 310 0 1 {name=l69 lab=sense}
C {lab_pin.sym} 440 340 0 0 {name=l70 lab=sense}
C {lab_pin.sym} 480 370 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 480 340 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 340 0 0 {name=MSTOP l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 310 0 1 {name=l73 lab=kick}
C {lab_pin.sym} 620 340 0 0 {name=l74 lab=sense}
C {lab_pin.sym} 660 370 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 660 340 0 1 {name=l76 lab=VSS}
