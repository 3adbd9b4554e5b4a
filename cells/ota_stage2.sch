v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=6 L=2 nf=2 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=VOUTP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=O1P}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {6/2 at 15 uA, three times the VREF1 replica: gm/Id near 10, so 1 mV of O1 CM error moves it by 1%} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=6 L=2 nf=2 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l5 lab=VOUTN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=O1N}
C {devices/lab_pin.sym} 420 30 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 lab=VSS}
T {matched to M1} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 W=12 L=1 nf=3 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 30 2 0 {name=l9 lab=VOUTP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=VBP2}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 820 0 2 0 {name=l12 lab=VDD}
T {three fingers of the 4/1 CMFB2 mirror} 740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 W=12 L=1 nf=3 model=pfet_01v8 spiceprefix=X mult=1}
T {as M3} 1140 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l13 lab=VOUTN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=VBP2}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l16 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=R1 L=5.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 2 0 {name=l17 lab=O1P}
C {devices/lab_pin.sym} 1600 30 2 0 {name=l18 lab=ZP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 lab=VSS}
T {about 4 kohm, zero past the crossover} 1540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=R2 L=5.2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as R1} 1940 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 -30 2 0 {name=l20 lab=O1N}
C {devices/lab_pin.sym} 2000 30 2 0 {name=l21 lab=ZN}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CP1 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {20 units of 30x30, 35 pF per side: signal loop crosses at 60 to 70 kHz} 2340 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 -30 2 0 {name=l23 lab=ZP}
C {devices/lab_pin.sym} 2400 30 2 0 {name=l24 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=CP2 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} 2740 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 -30 2 0 {name=l25 lab=ZP}
C {devices/lab_pin.sym} 2800 30 2 0 {name=l26 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CP3 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} -60 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 270 2 0 {name=l27 lab=ZP}
C {devices/lab_pin.sym} 0 330 2 0 {name=l28 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CP4 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} 340 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 270 2 0 {name=l29 lab=ZP}
C {devices/lab_pin.sym} 400 330 2 0 {name=l30 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CP5 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} 740 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 270 2 0 {name=l31 lab=ZP}
C {devices/lab_pin.sym} 800 330 2 0 {name=l32 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CP6 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} 1140 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 270 2 0 {name=l33 lab=ZP}
C {devices/lab_pin.sym} 1200 330 2 0 {name=l34 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CP7 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} 1540 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 270 2 0 {name=l35 lab=ZP}
C {devices/lab_pin.sym} 1600 330 2 0 {name=l36 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CP8 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} 1940 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 270 2 0 {name=l37 lab=ZP}
C {devices/lab_pin.sym} 2000 330 2 0 {name=l38 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=CP9 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} 2340 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 270 2 0 {name=l39 lab=ZP}
C {devices/lab_pin.sym} 2400 330 2 0 {name=l40 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 300 0 0 {name=CP10 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} 2740 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 270 2 0 {name=l41 lab=ZP}
C {devices/lab_pin.sym} 2800 330 2 0 {name=l42 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CP11 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} -60 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 2 0 {name=l43 lab=ZP}
C {devices/lab_pin.sym} 0 630 2 0 {name=l44 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CP12 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} 340 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 570 2 0 {name=l45 lab=ZP}
C {devices/lab_pin.sym} 400 630 2 0 {name=l46 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CP13 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} 740 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 570 2 0 {name=l47 lab=ZP}
C {devices/lab_pin.sym} 800 630 2 0 {name=l48 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CP14 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} 1140 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 570 2 0 {name=l49 lab=ZP}
C {devices/lab_pin.sym} 1200 630 2 0 {name=l50 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=CP15 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} 1540 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 570 2 0 {name=l51 lab=ZP}
C {devices/lab_pin.sym} 1600 630 2 0 {name=l52 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CP16 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} 1940 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 570 2 0 {name=l53 lab=ZP}
C {devices/lab_pin.sym} 2000 630 2 0 {name=l54 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=CP17 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} 2340 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 570 2 0 {name=l55 lab=ZP}
C {devices/lab_pin.sym} 2400 630 2 0 {name=l56 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 600 0 0 {name=CP18 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} 2740 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 570 2 0 {name=l57 lab=ZP}
C {devices/lab_pin.sym} 2800 630 2 0 {name=l58 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CP19 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} -60 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 870 2 0 {name=l59 lab=ZP}
C {devices/lab_pin.sym} 0 930 2 0 {name=l60 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CP20 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1} 340 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 870 2 0 {name=l61 lab=ZP}
C {devices/lab_pin.sym} 400 930 2 0 {name=l62 lab=VOUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=CN1 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} 740 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 870 2 0 {name=l63 lab=ZN}
C {devices/lab_pin.sym} 800 930 2 0 {name=l64 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CN2 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} 1140 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 870 2 0 {name=l65 lab=ZN}
C {devices/lab_pin.sym} 1200 930 2 0 {name=l66 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CN3 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} 1540 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 870 2 0 {name=l67 lab=ZN}
C {devices/lab_pin.sym} 1600 930 2 0 {name=l68 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 900 0 0 {name=CN4 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} 1940 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 870 2 0 {name=l69 lab=ZN}
C {devices/lab_pin.sym} 2000 930 2 0 {name=l70 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 900 0 0 {name=CN5 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} 2340 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 870 2 0 {name=l71 lab=ZN}
C {devices/lab_pin.sym} 2400 930 2 0 {name=l72 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 900 0 0 {name=CN6 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} 2740 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 870 2 0 {name=l73 lab=ZN}
C {devices/lab_pin.sym} 2800 930 2 0 {name=l74 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CN7 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} -60 1245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1170 2 0 {name=l75 lab=ZN}
C {devices/lab_pin.sym} 0 1230 2 0 {name=l76 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CN8 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} 340 1245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 1170 2 0 {name=l77 lab=ZN}
C {devices/lab_pin.sym} 400 1230 2 0 {name=l78 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CN9 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} 740 1245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 1170 2 0 {name=l79 lab=ZN}
C {devices/lab_pin.sym} 800 1230 2 0 {name=l80 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CN10 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} 1140 1245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 1170 2 0 {name=l81 lab=ZN}
C {devices/lab_pin.sym} 1200 1230 2 0 {name=l82 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=CN11 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} 1540 1245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 1170 2 0 {name=l83 lab=ZN}
C {devices/lab_pin.sym} 1600 1230 2 0 {name=l84 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=CN12 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} 1940 1245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 1170 2 0 {name=l85 lab=ZN}
C {devices/lab_pin.sym} 2000 1230 2 0 {name=l86 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1200 0 0 {name=CN13 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} 2340 1245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 1170 2 0 {name=l87 lab=ZN}
C {devices/lab_pin.sym} 2400 1230 2 0 {name=l88 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1200 0 0 {name=CN14 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} 2740 1245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 1170 2 0 {name=l89 lab=ZN}
C {devices/lab_pin.sym} 2800 1230 2 0 {name=l90 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CN15 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} -60 1545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1470 2 0 {name=l91 lab=ZN}
C {devices/lab_pin.sym} 0 1530 2 0 {name=l92 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=CN16 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} 340 1545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 1470 2 0 {name=l93 lab=ZN}
C {devices/lab_pin.sym} 400 1530 2 0 {name=l94 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=CN17 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} 740 1545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 1470 2 0 {name=l95 lab=ZN}
C {devices/lab_pin.sym} 800 1530 2 0 {name=l96 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CN18 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} 1140 1545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 1470 2 0 {name=l97 lab=ZN}
C {devices/lab_pin.sym} 1200 1530 2 0 {name=l98 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1500 0 0 {name=CN19 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} 1540 1545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 1470 2 0 {name=l99 lab=ZN}
C {devices/lab_pin.sym} 1600 1530 2 0 {name=l100 lab=VOUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1500 0 0 {name=CN20 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as CP1, for VOUTN} 1940 1545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 1470 2 0 {name=l101 lab=ZN}
C {devices/lab_pin.sym} 2000 1530 2 0 {name=l102 lab=VOUTN}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=O1P}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=O1N}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=VOUTP}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=VOUTN}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=VBP2}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=VSS}
