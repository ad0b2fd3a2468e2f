v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE HBTS} -220 -220 0 0 0.3 0.3 {}
T {two Nx=1 instances a side at 0.6 mA each: near peak fT, and the kit draws each area with sigma 10%, so two halve the offset variance} -220 -190 0 0 0.2 0.2 {}
T {DC BLOCKS AND BASE FEED} -220 180 0 0 0.3 0.3 {}
T {14 x 14 um cmim, 0.29 pF: 4.3 ohm at 125 GHz in the feedback path} -220 210 0 0 0.2 0.2 {}
T {rppd 0.5 x 4 um, about 2.2 kohm: light load on the base, 5 mV drop from the base current} -220 230 0 0 0.2 0.2 {}
T {EMITTER SNUBBER} 500 -220 0 0 0.3 0.3 {}
T {25 ohm and 8 x 8 um cmim, 0.1 pF, from the shared emitter to VSS damp the element's common mode near 100 GHz. The node is a virtual ground for the wanted mode. A larger cap is a charge reservoir that makes the swing overshoot at start-up, because the emitter rises by 0.15 V as the swing grows.} 500 -190 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -120 0 0 {name=p1 lab=cp}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=cn}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=fp}
C {devices/iopin.sym} -200 0 0 0 {name=p4 lab=fn}
C {devices/iopin.sym} -200 40 0 0 {name=p5 lab=e}
C {devices/iopin.sym} -200 80 0 0 {name=p6 lab=vb}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=cp}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=bp}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=e}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l5 lab=cp}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l6 lab=bp}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l7 lab=e}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l9 lab=cn}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l10 lab=bn}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l11 lab=e}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 -100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l13 lab=cn}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l14 lab=bn}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l15 lab=e}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l17 lab=fp}
C {devices/lab_pin.sym} 0 130 0 0 {name=l18 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 70 0 0 {name=l19 lab=fn}
C {devices/lab_pin.sym} 100 130 0 0 {name=l20 lab=bn}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R1 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l21 lab=vb}
C {devices/lab_pin.sym} 200 130 0 0 {name=l22 lab=bp}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=R2 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 70 0 0 {name=l23 lab=vb}
C {devices/lab_pin.sym} 300 130 0 0 {name=l24 lab=bn}
C {sg13g2_pr/rsil.sym} 520 -100 0 0 {name=R3 w=2e-6 l=7e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l25 lab=e}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l26 lab=snub}
C {sg13g2_pr/cap_cmim.sym} 620 -100 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l27 lab=snub}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l28 lab=VSS}
