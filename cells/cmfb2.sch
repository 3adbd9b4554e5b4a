v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RP1 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 2 0 {name=l1 lab=VOUTP}
C {devices/lab_pin.sym} 0 30 2 0 {name=l2 lab=SP1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {5 x 46 kohm per side, light load on stage 2} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=RP2 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RP1} 340 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -30 2 0 {name=l4 lab=SP1}
C {devices/lab_pin.sym} 400 30 2 0 {name=l5 lab=SP2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=RP3 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RP1} 740 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -30 2 0 {name=l7 lab=SP2}
C {devices/lab_pin.sym} 800 30 2 0 {name=l8 lab=SP3}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RP4 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RP1} 1140 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 2 0 {name=l10 lab=SP3}
C {devices/lab_pin.sym} 1200 30 2 0 {name=l11 lab=SP4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=RP5 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RP1} 1540 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -30 2 0 {name=l13 lab=SP4}
C {devices/lab_pin.sym} 1600 30 2 0 {name=l14 lab=SENSE}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=RN1 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RP1, from VOUTN} 1940 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 -30 2 0 {name=l16 lab=VOUTN}
C {devices/lab_pin.sym} 2000 30 2 0 {name=l17 lab=SN1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 0 0 0 {name=RN2 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RP1, from VOUTN} 2340 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 -30 2 0 {name=l19 lab=SN1}
C {devices/lab_pin.sym} 2400 30 2 0 {name=l20 lab=SN2}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 0 0 0 {name=RN3 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RP1, from VOUTN} 2740 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 -30 2 0 {name=l22 lab=SN2}
C {devices/lab_pin.sym} 2800 30 2 0 {name=l23 lab=SN3}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=RN4 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RP1, from VOUTN} -60 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 270 2 0 {name=l25 lab=SN3}
C {devices/lab_pin.sym} 0 330 2 0 {name=l26 lab=SN4}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 300 0 0 {name=RN5 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RP1, from VOUTN} 340 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 270 2 0 {name=l28 lab=SN4}
C {devices/lab_pin.sym} 400 330 2 0 {name=l29 lab=SENSE}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C1 W=10 L=10 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 800 270 2 0 {name=l31 lab=VOUTP}
C {devices/lab_pin.sym} 800 330 2 0 {name=l32 lab=SENSE}
T {0.2 pF lead across the sense resistors} 740 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C2 W=10 L=10 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as C1} 1140 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 270 2 0 {name=l33 lab=VOUTN}
C {devices/lab_pin.sym} 1200 330 2 0 {name=l34 lab=SENSE}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M1 W=4 L=1 model=nfet_01v8 spiceprefix=X mult=1 nf=1}
T {4/1 pair, 5 uA per side, senses the output CM} 1540 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 270 2 0 {name=l35 lab=A}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l36 lab=SENSE}
C {devices/lab_pin.sym} 1620 330 2 0 {name=l37 lab=T}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M2 W=4 L=1 model=nfet_01v8 spiceprefix=X mult=1 nf=1}
T {as M1, gate on VCM} 1940 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 270 2 0 {name=l39 lab=VBP2}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l40 lab=VCM}
C {devices/lab_pin.sym} 2020 330 2 0 {name=l41 lab=T}
C {devices/lab_pin.sym} 2020 300 2 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M3 W=10 L=2 model=nfet_01v8 spiceprefix=X mult=1 nf=1}
C {devices/lab_pin.sym} 2420 270 2 0 {name=l43 lab=T}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l44 lab=IREF}
C {devices/lab_pin.sym} 2420 330 2 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 2420 300 2 0 {name=l46 lab=VSS}
T {one 10/2 unit of the IREF reference: 10 uA tail} 2340 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=M4 W=4 L=1 model=pfet_01v8 spiceprefix=X mult=1 nf=1}
T {4/1 diode, the mirror reference of M5} 2740 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 330 2 0 {name=l47 lab=A}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l48 lab=A}
C {devices/lab_pin.sym} 2820 270 2 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 2820 300 2 0 {name=l50 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M5 W=4 L=1 model=pfet_01v8 spiceprefix=X mult=1 nf=1}
C {devices/lab_pin.sym} 20 630 2 0 {name=l51 lab=VBP2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l52 lab=A}
C {devices/lab_pin.sym} 20 570 2 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 20 600 2 0 {name=l54 lab=VDD}
T {mirror load: VBP2 is the high-gain output} -60 645 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VOUTP}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=VOUTN}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=VBP2}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=IREF}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C3 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 400 570 2 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 400 630 2 0 {name=l91 lab=VBP2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C4 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {as C3} 740 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 570 2 0 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 800 630 2 0 {name=l93 lab=VBP2}
T {C3, C4: 3.6 pF dominant pole of the CM loop} 340 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M6 W=4 L=1 model=pfet_01v8 spiceprefix=X mult=1 nf=1}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l95 lab=VBP2}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l96 lab=REP1}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l97 lab=VDD}
T {replica of a 4/1 load finger, four in series: a quarter of its current, 1 uA} 1140 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M7 W=4 L=1 model=pfet_01v8 spiceprefix=X mult=1 nf=1}
C {devices/lab_pin.sym} 1620 570 2 0 {name=l98 lab=REP1}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l99 lab=VBP2}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l100 lab=REP2}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l101 lab=VDD}
T {as M6} 1540 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M8 W=4 L=1 model=pfet_01v8 spiceprefix=X mult=1 nf=1}
C {devices/lab_pin.sym} 2020 570 2 0 {name=l102 lab=REP2}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l103 lab=VBP2}
C {devices/lab_pin.sym} 2020 630 2 0 {name=l104 lab=REP3}
C {devices/lab_pin.sym} 2020 600 2 0 {name=l105 lab=VDD}
T {as M6} 1940 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=M9 W=4 L=1 model=pfet_01v8 spiceprefix=X mult=1 nf=1}
C {devices/lab_pin.sym} 2420 570 2 0 {name=l106 lab=REP3}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l107 lab=VBP2}
C {devices/lab_pin.sym} 2420 630 2 0 {name=l108 lab=EXCESS}
C {devices/lab_pin.sym} 2420 600 2 0 {name=l109 lab=VDD}
T {as M6} 2340 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=M10 W=3 L=4.5 model=nfet_01v8 spiceprefix=X mult=1 nf=1}
C {devices/lab_pin.sym} 2820 570 2 0 {name=l110 lab=EXCESS}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l111 lab=IREF}
C {devices/lab_pin.sym} 2820 630 2 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 2820 600 2 0 {name=l113 lab=VSS}
T {3/4.5 on IREF: 1.4 times the replica current. Kept small, because a large gate here couples the replica signal into IREF and costs CMFB1 phase margin} 2740 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M11 W=0.5 L=0.5 model=nfet_01v8 spiceprefix=X mult=1 nf=1}
C {devices/lab_pin.sym} 20 870 2 0 {name=l114 lab=EXCESS}
C {devices/lab_pin.sym} -20 900 0 0 {name=l115 lab=EXCESS}
C {devices/lab_pin.sym} 20 930 2 0 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 20 900 2 0 {name=l117 lab=VSS}
T {one small finger, so EXCESS stays fast: takes the replica current above M10} -60 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M12 W=15 L=0.5 model=nfet_01v8 spiceprefix=X mult=1 nf=30}
C {devices/lab_pin.sym} 420 870 2 0 {name=l118 lab=A}
C {devices/lab_pin.sym} 380 900 0 0 {name=l119 lab=EXCESS}
C {devices/lab_pin.sym} 420 930 2 0 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 420 900 2 0 {name=l121 lab=VSS}
T {30 fingers of M11, so 0.3 uA in M11 gives the 9 uA that M5 must copy} 340 945 0 0 0.2 0.2 {}
T {VBP2 clamp. The loads stop below twice their normal current, where the replica outruns M10 and M12 turns M5 on. Normally EXCESS sits below 0.1 V and M11, M12 are off.} -60 1020 0 0 0.2 0.2 {}
