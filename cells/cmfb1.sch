v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=10 L=2 nf=1 model=nfet_01v8_lvt spiceprefix=X mult=1}
T {20 um2 lvt: the sense pairs hold O1 CM to VREF1 within a few mV over mismatch} -60 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=O1P}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=T1}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 W=10 L=2 nf=1 model=nfet_01v8_lvt spiceprefix=X mult=1}
T {as M1, gate on VREF1} 340 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l5 lab=B}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=VREF1}
C {devices/lab_pin.sym} 420 30 2 0 {name=l7 lab=T1}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M3 W=10 L=2 nf=1 model=nfet_01v8_lvt spiceprefix=X mult=1}
T {as M1, senses O1N} 740 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=O1N}
C {devices/lab_pin.sym} 820 30 2 0 {name=l11 lab=T2}
C {devices/lab_pin.sym} 820 0 2 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 W=10 L=2 nf=1 model=nfet_01v8_lvt spiceprefix=X mult=1}
T {as M1, gate on VREF1} 1140 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l13 lab=B}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=VREF1}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l15 lab=T2}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 W=4 L=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
T {4/2 copy of M13 at the same Vds: 2.5 uA; 8 um2, sigma Vth 1.2 mV, 2%} 1540 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l17 lab=T1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=GT}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 W=4 L=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
T {as M5} 1940 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l21 lab=T2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=GT}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M13 W=4 L=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
T {tail reference, held by M14 at the Vds of the tails} 2340 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -30 2 0 {name=l25 lab=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 lab=GT}
C {devices/lab_pin.sym} 2420 30 2 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2420 0 2 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=M14 W=20 L=2 nf=1 model=nfet_01v8_lvt spiceprefix=X mult=1}
T {two sense devices wide at twice their current, so X sits where T1 and T2 sit} 2740 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 -30 2 0 {name=l29 lab=GT}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 lab=VREF1}
C {devices/lab_pin.sym} 2820 30 2 0 {name=l31 lab=X}
C {devices/lab_pin.sym} 2820 0 2 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M15 W=1.5 L=3 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
T {half of the 3/3 VBPF unit: 2.5 uA for the tail reference} -60 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 2 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=VBPF}
C {devices/lab_pin.sym} 20 330 2 0 {name=l35 lab=GT}
C {devices/lab_pin.sym} 20 300 2 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M7 W=4 L=4 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1}
T {4/4 lvt diode: A stays high enough for the sense drains at ss_cold} 340 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 270 2 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 lab=A}
C {devices/lab_pin.sym} 420 330 2 0 {name=l39 lab=A}
C {devices/lab_pin.sym} 420 300 2 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=M8 W=4 L=4 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1}
T {as M7, balances the pair drains} 740 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 270 2 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=B}
C {devices/lab_pin.sym} 820 330 2 0 {name=l43 lab=B}
C {devices/lab_pin.sym} 820 300 2 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=M9 W=4 L=4 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1}
T {copies I(A) into VFOLD: a higher O1 CM leaves less current in M11 and less in the folding sources} 1140 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l46 lab=A}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l47 lab=VFOLD}
C {devices/lab_pin.sym} 1220 300 2 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M10 W=12.2 L=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
T {static 12 uA, 1.22 units of the 10/2 reference: with M9 at half its range M11 carries 9.3 uA; 24 um2, 1%, so 1 uA of fold against a range of 23 uA} 1540 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 270 2 0 {name=l49 lab=VFOLD}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l50 lab=IREF}
C {devices/lab_pin.sym} 1620 330 2 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M11 W=6 L=3 nf=2 model=pfet_01v8 spiceprefix=X mult=1}
T {two 3/3 units: the folding sources are 18 of them, 9 times its current; 18 um2, 0.7%} 1940 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 270 2 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l54 lab=VFOLD}
C {devices/lab_pin.sym} 2020 330 2 0 {name=l55 lab=VFOLD}
C {devices/lab_pin.sym} 2020 300 2 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=M12 W=1.5 L=3 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
T {2.5 uA into the VBNS stack} 2340 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 270 2 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l58 lab=VBPF}
C {devices/lab_pin.sym} 2420 330 2 0 {name=l59 lab=VBNS}
C {devices/lab_pin.sym} 2420 300 2 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M16 W=10 L=20 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
T {top 10/20 of a half-width copy of the sink stack: 5 uA in each 20/80 sink} 2740 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 270 2 0 {name=l61 lab=VBNS}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l62 lab=VBNS}
C {devices/lab_pin.sym} 2820 330 2 0 {name=l63 lab=N1}
C {devices/lab_pin.sym} 2820 300 2 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M17 W=10 L=20 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
T {second 10/20 under M16} -60 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 2 0 {name=l65 lab=N1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=VBNS}
C {devices/lab_pin.sym} 20 630 2 0 {name=l67 lab=N2}
C {devices/lab_pin.sym} 20 600 2 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M18 W=10 L=20 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
T {third 10/20 under M16} 340 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 570 2 0 {name=l69 lab=N2}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 lab=VBNS}
C {devices/lab_pin.sym} 420 630 2 0 {name=l71 lab=N3}
C {devices/lab_pin.sym} 420 600 2 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M19 W=10 L=20 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
T {bottom 10/20 under M16} 740 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 570 2 0 {name=l73 lab=N3}
C {devices/lab_pin.sym} 780 600 0 0 {name=l74 lab=VBNS}
C {devices/lab_pin.sym} 820 630 2 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 820 600 2 0 {name=l76 lab=VSS}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=O1P}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=O1N}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=VREF1}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=VFOLD}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=VBNS}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=VBPF}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=IREF}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=VSS}
