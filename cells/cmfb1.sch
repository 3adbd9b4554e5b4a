v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=5 L=1 model=nfet_01v8_lvt spiceprefix=X mult=1 nf=1}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=O1P}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=T1}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {lvt: tail headroom with 0.6 V inputs at ss_cold} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 W=5 L=1 model=nfet_01v8_lvt spiceprefix=X mult=1 nf=1}
T {as M1, gate on VREF1} 340 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l5 lab=B}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=VREF1}
C {devices/lab_pin.sym} 420 30 2 0 {name=l7 lab=T1}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M3 W=5 L=1 model=nfet_01v8_lvt spiceprefix=X mult=1 nf=1}
T {as M1, senses O1N} 740 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=O1N}
C {devices/lab_pin.sym} 820 30 2 0 {name=l11 lab=T2}
C {devices/lab_pin.sym} 820 0 2 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 W=5 L=1 model=nfet_01v8_lvt spiceprefix=X mult=1 nf=1}
T {as M1, gate on VREF1} 1140 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l13 lab=B}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=VREF1}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l15 lab=T2}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 W=1.25 L=1 model=nfet_01v8 spiceprefix=X mult=1 nf=1}
T {1.25/1, a quarter of the 5/1 reference: 2.5 uA tail} 1540 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l17 lab=T1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=IREF}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 W=1.25 L=1 model=nfet_01v8 spiceprefix=X mult=1 nf=1}
T {as M5} 1940 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l21 lab=T2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=IREF}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M7 W=2 L=2 model=pfet_01v8 spiceprefix=X mult=1 nf=1}
T {2/2 diode for the 2.5 uA sense current} 2340 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 30 2 0 {name=l25 lab=A}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 lab=A}
C {devices/lab_pin.sym} 2420 -30 2 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 2420 0 2 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M8 W=2 L=2 model=pfet_01v8 spiceprefix=X mult=1 nf=1}
T {2/2 as M7, balances the pair drains} 2740 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 30 2 0 {name=l29 lab=B}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 lab=B}
C {devices/lab_pin.sym} 2820 -30 2 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 2820 0 2 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M9 W=4 L=2 model=pfet_01v8 spiceprefix=X mult=1 nf=2}
T {two 2/2 fingers of M7: twice the sense current into M10, so VCMFB1 stays fast under the larger sink gates} -60 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 330 2 0 {name=l33 lab=VCMFB1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=A}
C {devices/lab_pin.sym} 20 270 2 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 300 2 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M10 W=10 L=20 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 270 2 0 {name=l37 lab=VCMFB1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 lab=VCMFB1}
C {devices/lab_pin.sym} 420 330 2 0 {name=l39 lab=M10S}
C {devices/lab_pin.sym} 420 300 2 0 {name=l40 lab=VSS}
T {upper 10/20 of a series pair: 10/40 at 5 uA sets 10 uA in the 20/40 sinks} 340 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M11 W=10 L=20 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 270 2 0 {name=l41 lab=M10S}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=VCMFB1}
C {devices/lab_pin.sym} 820 330 2 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 300 2 0 {name=l44 lab=VSS}
T {lower 10/20 under M10} 740 345 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=O1P}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=O1N}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=VREF1}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=VCMFB1}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=IREF}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=VSS}
