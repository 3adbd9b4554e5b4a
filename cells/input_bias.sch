v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -440 -80 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VGP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VGN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VCMI}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=CLK}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=CLKB}
T {reference, always on} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MREF W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 lab=PB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {10/1 diode: each 0.42/20 stack copies 4.5 to 8 nA of it} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RREF W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 2 0 {name=l5 lab=PB}
C {devices/lab_pin.sym} 300 30 2 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=VSS}
T {about 360 kohm: 1.3 to 2.6 uA, always on} 240 45 0 0 0.2 0.2 {}
T {clock detector: ACT is pumped low while the clock runs and pulled up when it stops} -60 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MK1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l8 lab=PMP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=CLK}
C {devices/lab_pin.sym} 20 330 2 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 20 300 2 0 {name=l11 lab=VSS}
T {0.42/0.5: empties CK1 in phase A} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MK2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 2 0 {name=l12 lab=ACT}
C {devices/lab_pin.sym} 280 300 0 0 {name=l13 lab=CLKB}
C {devices/lab_pin.sym} 320 330 2 0 {name=l14 lab=PMP}
C {devices/lab_pin.sym} 320 300 2 0 {name=l15 lab=VSS}
T {0.42/0.5: shares ACT onto CK1 in phase B} 240 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=CK1 W=6 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 330 2 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 580 300 0 0 {name=l17 lab=PMP}
C {devices/lab_pin.sym} 620 270 2 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 620 300 2 0 {name=l19 lab=VDD}
T {gate cap, 0.6 pF inverted: each phase B takes a third off ACT} 540 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=CK2 W=6 L=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 330 2 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 880 300 0 0 {name=l21 lab=ACT}
C {devices/lab_pin.sym} 920 270 2 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 920 300 2 0 {name=l23 lab=VDD}
T {0.3 pF: ACT moves 0.1 V in the 5 us
before a chopping bench's first edge} 840 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MU1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l24 lab=U1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l25 lab=PB}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1220 300 2 0 {name=l27 lab=VDD}
T {4 x 0.42/20 in series: 4.5 to 8 nA of pull-up.
ACT passes the trip about 35 us after the clock stops (ff_hot)} 1140 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MU2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 2 0 {name=l28 lab=U2}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l29 lab=PB}
C {devices/lab_pin.sym} 1520 270 2 0 {name=l30 lab=U1}
C {devices/lab_pin.sym} 1520 300 2 0 {name=l31 lab=VDD}
T {stack unit} 1440 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MU3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 330 2 0 {name=l32 lab=U3}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l33 lab=PB}
C {devices/lab_pin.sym} 1820 270 2 0 {name=l34 lab=U2}
C {devices/lab_pin.sym} 1820 300 2 0 {name=l35 lab=VDD}
T {stack unit} 1740 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=MU4 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 330 2 0 {name=l36 lab=ACT}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l37 lab=PB}
C {devices/lab_pin.sym} 2120 270 2 0 {name=l38 lab=U3}
C {devices/lab_pin.sym} 2120 300 2 0 {name=l39 lab=VDD}
T {stack unit} 2040 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MF1N W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 2 0 {name=l40 lab=FLAG}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l41 lab=ACT}
C {devices/lab_pin.sym} 2420 330 2 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 2420 300 2 0 {name=l43 lab=VSS}
T {0.42/2: little crowbar current on the slow ACT edge} 2340 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=MF1P W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 330 2 0 {name=l44 lab=FLAG}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l45 lab=ACT}
C {devices/lab_pin.sym} 2720 270 2 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 2720 300 2 0 {name=l47 lab=VDD}
T {as MF1N} 2640 345 0 0 0.2 0.2 {}
T {slow copy of VCMI: a switched-capacitor RC of about 0.7 ms, reset to VCMI while no clock runs or the tee is closed} -60 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MV1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 2 0 {name=l48 lab=NS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l49 lab=CLK}
C {devices/lab_pin.sym} 20 570 2 0 {name=l50 lab=VCMI}
C {devices/lab_pin.sym} 20 600 2 0 {name=l51 lab=VCMI}
T {0.42/0.5: wells on VCMI, so no junction
bias on the copy} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MV2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 2 0 {name=l52 lab=VS}
C {devices/lab_pin.sym} 280 600 0 0 {name=l53 lab=CLKB}
C {devices/lab_pin.sym} 320 570 2 0 {name=l54 lab=NS}
C {devices/lab_pin.sym} 320 600 2 0 {name=l55 lab=VCMI}
T {as MV1} 240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=CV1 W=1 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 2 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 580 600 0 0 {name=l57 lab=NS}
C {devices/lab_pin.sym} 620 630 2 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 620 600 2 0 {name=l59 lab=VSS}
T {gate cap, about 13 fF} 540 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=CV2 W=10 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 2 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 880 600 0 0 {name=l61 lab=VS}
C {devices/lab_pin.sym} 920 630 2 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 920 600 2 0 {name=l63 lab=VSS}
T {gate cap, about 1 pF: 75 x CV1, 0.75 ms at 100 kHz} 840 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MV3 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l64 lab=VS}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l65 lab=VSR}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l66 lab=VCMI}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l67 lab=VCMI}
T {2/0.5 lvt: the copy follows VCMI with no clock or a closed tee,
fast enough at ss_cold for a 10 us supply ramp} 1140 645 0 0 0.2 0.2 {}
T {ground comparator bias: NB sets its nA tails and output sinks} -60 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MB1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 2 0 {name=l68 lab=B1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l69 lab=PB}
C {devices/lab_pin.sym} 20 870 2 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 20 900 2 0 {name=l71 lab=VDD}
T {2 x 0.42/20: 9 to 15 nA for the tail} -60 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MB2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 930 2 0 {name=l72 lab=NB}
C {devices/lab_pin.sym} 280 900 0 0 {name=l73 lab=PB}
C {devices/lab_pin.sym} 320 870 2 0 {name=l74 lab=B1}
C {devices/lab_pin.sym} 320 900 2 0 {name=l75 lab=VDD}
T {stack unit} 240 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MBD W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 2 0 {name=l76 lab=NB}
C {devices/lab_pin.sym} 580 900 0 0 {name=l77 lab=NB}
C {devices/lab_pin.sym} 620 930 2 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 620 900 2 0 {name=l79 lab=VSS}
T {1/4 diode} 540 945 0 0 0.2 0.2 {}
T {timer: RST clears CT while no clock runs, or once the window has run out with the grounds away from VS} -60 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MX1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l120 lab=RST}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l121 lab=FLAG}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l122 lab=RN}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l123 lab=VSS}
T {NAND of FLAG and RE} -60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MX2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 2 0 {name=l124 lab=RN}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l125 lab=RE}
C {devices/lab_pin.sym} 320 1230 2 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 320 1200 2 0 {name=l127 lab=VSS}
T {as MX1} 240 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MX3 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1230 2 0 {name=l128 lab=RST}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l129 lab=FLAG}
C {devices/lab_pin.sym} 620 1170 2 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 620 1200 2 0 {name=l131 lab=VDD}
T {1/0.5} 540 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MX4 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1230 2 0 {name=l132 lab=RST}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l133 lab=RE}
C {devices/lab_pin.sym} 920 1170 2 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 920 1200 2 0 {name=l135 lab=VDD}
T {1/0.5} 840 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MCLR W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 2 0 {name=l136 lab=VT}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l137 lab=RST}
C {devices/lab_pin.sym} 1220 1230 2 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 1220 1200 2 0 {name=l139 lab=VSS}
T {0.42/0.5: overrides ML at once} 1140 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MC1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1230 2 0 {name=l140 lab=T1}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l141 lab=PB}
C {devices/lab_pin.sym} 1520 1170 2 0 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 1520 1200 2 0 {name=l143 lab=VDD}
T {4 x 0.42/20 in series: 4.5 to 8 nA into CT} 1440 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MC2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1230 2 0 {name=l144 lab=T2}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l145 lab=PB}
C {devices/lab_pin.sym} 1820 1170 2 0 {name=l146 lab=T1}
C {devices/lab_pin.sym} 1820 1200 2 0 {name=l147 lab=VDD}
T {stack unit} 1740 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=MC3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1230 2 0 {name=l148 lab=T3}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l149 lab=PB}
C {devices/lab_pin.sym} 2120 1170 2 0 {name=l150 lab=T2}
C {devices/lab_pin.sym} 2120 1200 2 0 {name=l151 lab=VDD}
T {stack unit} 2040 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MC4 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1230 2 0 {name=l152 lab=VT}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l153 lab=PB}
C {devices/lab_pin.sym} 2420 1170 2 0 {name=l154 lab=T3}
C {devices/lab_pin.sym} 2420 1200 2 0 {name=l155 lab=VDD}
T {stack unit} 2340 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1200 0 0 {name=CT model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1170 2 0 {name=l156 lab=VT}
C {devices/lab_pin.sym} 2700 1230 2 0 {name=l157 lab=VSS}
T {1.6 pF: window of 150 to 430 us over the corners} 2640 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1200 0 0 {name=ML W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1230 2 0 {name=l158 lab=VT}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l159 lab=PUP}
C {devices/lab_pin.sym} 3020 1170 2 0 {name=l160 lab=VDD}
C {devices/lab_pin.sym} 3020 1200 2 0 {name=l161 lab=VDD}
T {0.42/4 latch: holds VT at VDD once the
window has ended} 2940 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1200 0 0 {name=MI1N W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 1170 2 0 {name=l162 lab=PUP}
C {devices/lab_pin.sym} 3280 1200 0 0 {name=l163 lab=VT}
C {devices/lab_pin.sym} 3320 1230 2 0 {name=l164 lab=VSS}
C {devices/lab_pin.sym} 3320 1200 2 0 {name=l165 lab=VSS}
T {0.42/2: little crowbar current on the slow VT ramp} 3240 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1200 0 0 {name=MI1P W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1230 2 0 {name=l166 lab=PUP}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l167 lab=VT}
C {devices/lab_pin.sym} 3620 1170 2 0 {name=l168 lab=VDD}
C {devices/lab_pin.sym} 3620 1200 2 0 {name=l169 lab=VDD}
T {0.42/2: trip near 0.65 V at every corner} 3540 1245 0 0 0.2 0.2 {}
T {window: PUP_B opens the isolation switches before PUP_L and PUP_LB open the resistive paths} -60 1380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MW1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 2 0 {name=l170 lab=PUP_B}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l171 lab=PUP}
C {devices/lab_pin.sym} 20 1530 2 0 {name=l172 lab=WN}
C {devices/lab_pin.sym} 20 1500 2 0 {name=l173 lab=VSS}
T {NAND of PUP and FLAG: no window without a clock} -60 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MW2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 2 0 {name=l174 lab=WN}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l175 lab=FLAG}
C {devices/lab_pin.sym} 320 1530 2 0 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 320 1500 2 0 {name=l177 lab=VSS}
T {as MW1} 240 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MW3 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 2 0 {name=l178 lab=PUP_B}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l179 lab=PUP}
C {devices/lab_pin.sym} 620 1470 2 0 {name=l180 lab=VDD}
C {devices/lab_pin.sym} 620 1500 2 0 {name=l181 lab=VDD}
T {1/0.5} 540 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MW4 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1530 2 0 {name=l182 lab=PUP_B}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l183 lab=FLAG}
C {devices/lab_pin.sym} 920 1470 2 0 {name=l184 lab=VDD}
C {devices/lab_pin.sym} 920 1500 2 0 {name=l185 lab=VDD}
T {1/0.5} 840 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MI3N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 2 0 {name=l186 lab=PUP_L}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l187 lab=PUP_B}
C {devices/lab_pin.sym} 1220 1530 2 0 {name=l188 lab=VSS}
C {devices/lab_pin.sym} 1220 1500 2 0 {name=l189 lab=VSS}
T {0.42/0.5: small loads, low leakage} 1140 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=MI3P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1530 2 0 {name=l190 lab=PUP_L}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l191 lab=PUP_B}
C {devices/lab_pin.sym} 1520 1470 2 0 {name=l192 lab=VDD}
C {devices/lab_pin.sym} 1520 1500 2 0 {name=l193 lab=VDD}
T {1/0.5: balances the 0.42/0.5 nfet} 1440 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MI4N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 2 0 {name=l194 lab=PUP_LB}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l195 lab=PUP_L}
C {devices/lab_pin.sym} 1820 1530 2 0 {name=l196 lab=VSS}
C {devices/lab_pin.sym} 1820 1500 2 0 {name=l197 lab=VSS}
T {as MI3N} 1740 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1500 0 0 {name=MI4P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1530 2 0 {name=l198 lab=PUP_LB}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l199 lab=PUP_L}
C {devices/lab_pin.sym} 2120 1470 2 0 {name=l200 lab=VDD}
C {devices/lab_pin.sym} 2120 1500 2 0 {name=l201 lab=VDD}
T {as MI3P} 2040 1545 0 0 0.2 0.2 {}
T {VGP: power-up T-switch and pseudo-resistor} -60 1680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MS1P W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l202 lab=SWP}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l203 lab=PUP_L}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l204 lab=VCMI}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l205 lab=VSS}
T {0.42/16: quick pull-up from a low VG, nearly off at VCMI.
Not L=20: the kit's 0.42/20 nfet gives NaN at Vds=0 in ss} -60 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1800 0 0 {name=MS2P W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1830 2 0 {name=l206 lab=SWP}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l207 lab=PUP_LB}
C {devices/lab_pin.sym} 320 1770 2 0 {name=l208 lab=VCMI}
C {devices/lab_pin.sym} 320 1800 2 0 {name=l209 lab=VCMI}
T {0.42/20 lvt: 0.6 to 2.1 Mohm at VCMI with MS1P.
lvt stays on at ss_cold with only VCMI of drive} 240 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MS4P W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1830 2 0 {name=l210 lab=SWP}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l211 lab=PUP_L}
C {devices/lab_pin.sym} 620 1770 2 0 {name=l212 lab=VCMI}
C {devices/lab_pin.sym} 620 1800 2 0 {name=l213 lab=VCMI}
T {0.42/1: ties the middle node to VCMI while the switch is open,
so MS3P has no voltage across it and cannot leak into VG} 540 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1800 0 0 {name=MS3P W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1830 2 0 {name=l214 lab=VGP}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l215 lab=PUP_B}
C {devices/lab_pin.sym} 920 1770 2 0 {name=l216 lab=SWP}
C {devices/lab_pin.sym} 920 1800 2 0 {name=l217 lab=VCMI}
T {0.42/0.35 lvt: least charge into VG, opens first.
Keeps the MS1P junction off VG} 840 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MR1P W=1.5 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1830 2 0 {name=l218 lab=XP}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l219 lab=XP}
C {devices/lab_pin.sym} 1220 1770 2 0 {name=l220 lab=VCMI}
C {devices/lab_pin.sym} 1220 1800 2 0 {name=l221 lab=VCMI}
T {1.5/20 = 30 um2 for Vth matching.
Well on VCMI so no junction bias at VG} 1140 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1800 0 0 {name=MR2P W=1.5 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1830 2 0 {name=l222 lab=XP}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l223 lab=XP}
C {devices/lab_pin.sym} 1520 1770 2 0 {name=l224 lab=VGP}
C {devices/lab_pin.sym} 1520 1800 2 0 {name=l225 lab=VCMI}
T {as MR1P, turned back to back} 1440 1845 0 0 0.2 0.2 {}
T {VGN: matched copy} -60 1980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MS1N W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 2 0 {name=l226 lab=SWN}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l227 lab=PUP_L}
C {devices/lab_pin.sym} 20 2130 2 0 {name=l228 lab=VCMI}
C {devices/lab_pin.sym} 20 2100 2 0 {name=l229 lab=VSS}
T {as MS1P} -60 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2100 0 0 {name=MS2N W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2130 2 0 {name=l230 lab=SWN}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l231 lab=PUP_LB}
C {devices/lab_pin.sym} 320 2070 2 0 {name=l232 lab=VCMI}
C {devices/lab_pin.sym} 320 2100 2 0 {name=l233 lab=VCMI}
T {as MS2P} 240 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2100 0 0 {name=MS4N W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2130 2 0 {name=l234 lab=SWN}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l235 lab=PUP_L}
C {devices/lab_pin.sym} 620 2070 2 0 {name=l236 lab=VCMI}
C {devices/lab_pin.sym} 620 2100 2 0 {name=l237 lab=VCMI}
T {as MS4P} 540 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2100 0 0 {name=MS3N W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2130 2 0 {name=l238 lab=VGN}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l239 lab=PUP_B}
C {devices/lab_pin.sym} 920 2070 2 0 {name=l240 lab=SWN}
C {devices/lab_pin.sym} 920 2100 2 0 {name=l241 lab=VCMI}
T {as MS3P} 840 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=MR1N W=1.5 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2130 2 0 {name=l242 lab=XN}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l243 lab=XN}
C {devices/lab_pin.sym} 1220 2070 2 0 {name=l244 lab=VCMI}
C {devices/lab_pin.sym} 1220 2100 2 0 {name=l245 lab=VCMI}
T {as MR1P} 1140 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2100 0 0 {name=MR2N W=1.5 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2130 2 0 {name=l246 lab=XN}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l247 lab=XN}
C {devices/lab_pin.sym} 1520 2070 2 0 {name=l248 lab=VGN}
C {devices/lab_pin.sym} 1520 2100 2 0 {name=l249 lab=VCMI}
T {as MR2P} 1440 2145 0 0 0.2 0.2 {}
T {ground comparator, above: ABOVE_B falls while the ground CM is more than n Vt ln(4/3) above VS} -60 2280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MGAT W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 2 0 {name=l300 lab=TA}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l301 lab=NB}
C {devices/lab_pin.sym} 20 2430 2 0 {name=l302 lab=VSS}
C {devices/lab_pin.sym} 20 2400 2 0 {name=l303 lab=VSS}
T {1/4: tail copy of the NB diode, 9 to 15 nA} -60 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=MGAP W=1 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2370 2 0 {name=l304 lab=DA}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l305 lab=VGP}
C {devices/lab_pin.sym} 320 2430 2 0 {name=l306 lab=TA}
C {devices/lab_pin.sym} 320 2400 2 0 {name=l307 lab=VSS}
T {1/5 in weak inversion: about 12 fF on the ground,
and about 1 mV of Vth sigma} 240 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=MGAN W=1 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2370 2 0 {name=l308 lab=DA}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l309 lab=VGN}
C {devices/lab_pin.sym} 620 2430 2 0 {name=l310 lab=TA}
C {devices/lab_pin.sym} 620 2400 2 0 {name=l311 lab=VSS}
T {as MGAP: the two gates average the grounds} 540 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2400 0 0 {name=MGAS1 W=1 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2370 2 0 {name=l312 lab=OA}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l313 lab=VS}
C {devices/lab_pin.sym} 920 2430 2 0 {name=l314 lab=TA}
C {devices/lab_pin.sym} 920 2400 2 0 {name=l315 lab=VSS}
T {1/5 on VS, matched to the ground side} 840 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MGAS2 W=1 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 2 0 {name=l316 lab=OA}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l317 lab=VS}
C {devices/lab_pin.sym} 1220 2430 2 0 {name=l318 lab=TA}
C {devices/lab_pin.sym} 1220 2400 2 0 {name=l319 lab=VSS}
T {as MGAS1} 1140 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2400 0 0 {name=MGAD1 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2370 2 0 {name=l320 lab=VDD}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l321 lab=DA}
C {devices/lab_pin.sym} 1520 2430 2 0 {name=l322 lab=DA}
C {devices/lab_pin.sym} 1520 2400 2 0 {name=l323 lab=VDD}
T {2/8 unit of the ratio mirror, in weak inversion:
16 um2, about 1.5 mV of Vth sigma a unit} 1440 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2400 0 0 {name=MGAD2 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2370 2 0 {name=l324 lab=VDD}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l325 lab=DA}
C {devices/lab_pin.sym} 1820 2430 2 0 {name=l326 lab=DA}
C {devices/lab_pin.sym} 1820 2400 2 0 {name=l327 lab=VDD}
T {diode unit} 1740 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2400 0 0 {name=MGAD3 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2370 2 0 {name=l328 lab=VDD}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l329 lab=DA}
C {devices/lab_pin.sym} 2120 2430 2 0 {name=l330 lab=DA}
C {devices/lab_pin.sym} 2120 2400 2 0 {name=l331 lab=VDD}
T {diode unit} 2040 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2400 0 0 {name=MGAD4 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2370 2 0 {name=l332 lab=VDD}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=l333 lab=DA}
C {devices/lab_pin.sym} 2420 2430 2 0 {name=l334 lab=DA}
C {devices/lab_pin.sym} 2420 2400 2 0 {name=l335 lab=VDD}
T {diode unit} 2340 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2400 0 0 {name=MGAC1 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2370 2 0 {name=l336 lab=VDD}
C {devices/lab_pin.sym} 2680 2400 0 0 {name=l337 lab=DA}
C {devices/lab_pin.sym} 2720 2430 2 0 {name=l338 lab=OA}
C {devices/lab_pin.sym} 2720 2400 2 0 {name=l339 lab=VDD}
T {3 units of copy: OA rises once the ground
side carries 4/3 of the VS side} 2640 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2400 0 0 {name=MGAC2 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2370 2 0 {name=l340 lab=VDD}
C {devices/lab_pin.sym} 2980 2400 0 0 {name=l341 lab=DA}
C {devices/lab_pin.sym} 3020 2430 2 0 {name=l342 lab=OA}
C {devices/lab_pin.sym} 3020 2400 2 0 {name=l343 lab=VDD}
T {copy unit} 2940 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 2400 0 0 {name=MGAC3 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 2370 2 0 {name=l344 lab=VDD}
C {devices/lab_pin.sym} 3280 2400 0 0 {name=l345 lab=DA}
C {devices/lab_pin.sym} 3320 2430 2 0 {name=l346 lab=OA}
C {devices/lab_pin.sym} 3320 2400 2 0 {name=l347 lab=VDD}
T {copy unit} 3240 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 2400 0 0 {name=MGAO W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 2370 2 0 {name=l348 lab=VDD}
C {devices/lab_pin.sym} 3580 2400 0 0 {name=l349 lab=OA}
C {devices/lab_pin.sym} 3620 2430 2 0 {name=l350 lab=ABOVE_B}
C {devices/lab_pin.sym} 3620 2400 2 0 {name=l351 lab=VDD}
T {0.42/1 gain stage: OA falls only to the tail,
so a gate cannot read it directly} 3540 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 2400 0 0 {name=MGAK W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 2370 2 0 {name=l352 lab=ABOVE_B}
C {devices/lab_pin.sym} 3880 2400 0 0 {name=l353 lab=NB}
C {devices/lab_pin.sym} 3920 2430 2 0 {name=l354 lab=VSS}
C {devices/lab_pin.sym} 3920 2400 2 0 {name=l355 lab=VSS}
T {1/4: 9 to 15 nA pull-down} 3840 2445 0 0 0.2 0.2 {}
T {ground comparator, below: BELOW rises while the ground CM is more than n Vt ln(4/3) below VS} -60 2580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MGBT W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 2 0 {name=l356 lab=TB}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l357 lab=NB}
C {devices/lab_pin.sym} 20 2730 2 0 {name=l358 lab=VSS}
C {devices/lab_pin.sym} 20 2700 2 0 {name=l359 lab=VSS}
T {as MGAT} -60 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2700 0 0 {name=MGBP W=1 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2670 2 0 {name=l360 lab=DB}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l361 lab=VGP}
C {devices/lab_pin.sym} 320 2730 2 0 {name=l362 lab=TB}
C {devices/lab_pin.sym} 320 2700 2 0 {name=l363 lab=VSS}
T {as MGAP} 240 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2700 0 0 {name=MGBN W=1 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2670 2 0 {name=l364 lab=DB}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l365 lab=VGN}
C {devices/lab_pin.sym} 620 2730 2 0 {name=l366 lab=TB}
C {devices/lab_pin.sym} 620 2700 2 0 {name=l367 lab=VSS}
T {as MGAN} 540 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2700 0 0 {name=MGBS1 W=1 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2670 2 0 {name=l368 lab=OB}
C {devices/lab_pin.sym} 880 2700 0 0 {name=l369 lab=VS}
C {devices/lab_pin.sym} 920 2730 2 0 {name=l370 lab=TB}
C {devices/lab_pin.sym} 920 2700 2 0 {name=l371 lab=VSS}
T {as MGAS1} 840 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2700 0 0 {name=MGBS2 W=1 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 2 0 {name=l372 lab=OB}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l373 lab=VS}
C {devices/lab_pin.sym} 1220 2730 2 0 {name=l374 lab=TB}
C {devices/lab_pin.sym} 1220 2700 2 0 {name=l375 lab=VSS}
T {as MGBS1} 1140 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2700 0 0 {name=MGBD1 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2670 2 0 {name=l376 lab=VDD}
C {devices/lab_pin.sym} 1480 2700 0 0 {name=l377 lab=DB}
C {devices/lab_pin.sym} 1520 2730 2 0 {name=l378 lab=DB}
C {devices/lab_pin.sym} 1520 2700 2 0 {name=l379 lab=VDD}
T {3 units of diode on the ground side} 1440 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2700 0 0 {name=MGBD2 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2670 2 0 {name=l380 lab=VDD}
C {devices/lab_pin.sym} 1780 2700 0 0 {name=l381 lab=DB}
C {devices/lab_pin.sym} 1820 2730 2 0 {name=l382 lab=DB}
C {devices/lab_pin.sym} 1820 2700 2 0 {name=l383 lab=VDD}
T {diode unit} 1740 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2700 0 0 {name=MGBD3 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2670 2 0 {name=l384 lab=VDD}
C {devices/lab_pin.sym} 2080 2700 0 0 {name=l385 lab=DB}
C {devices/lab_pin.sym} 2120 2730 2 0 {name=l386 lab=DB}
C {devices/lab_pin.sym} 2120 2700 2 0 {name=l387 lab=VDD}
T {diode unit} 2040 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2700 0 0 {name=MGBC1 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2670 2 0 {name=l388 lab=VDD}
C {devices/lab_pin.sym} 2380 2700 0 0 {name=l389 lab=DB}
C {devices/lab_pin.sym} 2420 2730 2 0 {name=l390 lab=OB}
C {devices/lab_pin.sym} 2420 2700 2 0 {name=l391 lab=VDD}
T {4 units of copy: OB falls once the VS side
carries 4/3 of the ground side} 2340 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2700 0 0 {name=MGBC2 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2670 2 0 {name=l392 lab=VDD}
C {devices/lab_pin.sym} 2680 2700 0 0 {name=l393 lab=DB}
C {devices/lab_pin.sym} 2720 2730 2 0 {name=l394 lab=OB}
C {devices/lab_pin.sym} 2720 2700 2 0 {name=l395 lab=VDD}
T {copy unit} 2640 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2700 0 0 {name=MGBC3 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2670 2 0 {name=l396 lab=VDD}
C {devices/lab_pin.sym} 2980 2700 0 0 {name=l397 lab=DB}
C {devices/lab_pin.sym} 3020 2730 2 0 {name=l398 lab=OB}
C {devices/lab_pin.sym} 3020 2700 2 0 {name=l399 lab=VDD}
T {copy unit} 2940 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 2700 0 0 {name=MGBC4 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 2670 2 0 {name=l400 lab=VDD}
C {devices/lab_pin.sym} 3280 2700 0 0 {name=l401 lab=DB}
C {devices/lab_pin.sym} 3320 2730 2 0 {name=l402 lab=OB}
C {devices/lab_pin.sym} 3320 2700 2 0 {name=l403 lab=VDD}
T {copy unit} 3240 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 2700 0 0 {name=MGBO W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 2670 2 0 {name=l404 lab=VDD}
C {devices/lab_pin.sym} 3580 2700 0 0 {name=l405 lab=OB}
C {devices/lab_pin.sym} 3620 2730 2 0 {name=l406 lab=BELOW}
C {devices/lab_pin.sym} 3620 2700 2 0 {name=l407 lab=VDD}
T {as MGAO} 3540 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 2700 0 0 {name=MGBK W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 2670 2 0 {name=l408 lab=BELOW}
C {devices/lab_pin.sym} 3880 2700 0 0 {name=l409 lab=NB}
C {devices/lab_pin.sym} 3920 2730 2 0 {name=l410 lab=VSS}
C {devices/lab_pin.sym} 3920 2700 2 0 {name=l411 lab=VSS}
T {as MGAK} 3840 2745 0 0 0.2 0.2 {}
T {ground comparator logic: FAR while the grounds are out of the window either way} -60 2880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MGL1N W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 2 0 {name=l412 lab=BELOW_B}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l413 lab=BELOW}
C {devices/lab_pin.sym} 20 3030 2 0 {name=l414 lab=VSS}
C {devices/lab_pin.sym} 20 3000 2 0 {name=l415 lab=VSS}
T {0.42/2: little crowbar current on the slow edge} -60 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3000 0 0 {name=MGL1P W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2970 2 0 {name=l416 lab=VDD}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l417 lab=BELOW}
C {devices/lab_pin.sym} 320 3030 2 0 {name=l418 lab=BELOW_B}
C {devices/lab_pin.sym} 320 3000 2 0 {name=l419 lab=VDD}
T {as MGL1N} 240 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3000 0 0 {name=MGL2N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2970 2 0 {name=l420 lab=FAR}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l421 lab=ABOVE_B}
C {devices/lab_pin.sym} 620 3030 2 0 {name=l422 lab=GX}
C {devices/lab_pin.sym} 620 3000 2 0 {name=l423 lab=VSS}
T {NAND of ABOVE_B and BELOW_B} 540 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3000 0 0 {name=MGL3N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2970 2 0 {name=l424 lab=GX}
C {devices/lab_pin.sym} 880 3000 0 0 {name=l425 lab=BELOW_B}
C {devices/lab_pin.sym} 920 3030 2 0 {name=l426 lab=VSS}
C {devices/lab_pin.sym} 920 3000 2 0 {name=l427 lab=VSS}
T {0.42/0.5} 840 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3000 0 0 {name=MGL2P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2970 2 0 {name=l428 lab=VDD}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l429 lab=ABOVE_B}
C {devices/lab_pin.sym} 1220 3030 2 0 {name=l430 lab=FAR}
C {devices/lab_pin.sym} 1220 3000 2 0 {name=l431 lab=VDD}
T {1/0.5} 1140 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3000 0 0 {name=MGL3P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2970 2 0 {name=l432 lab=VDD}
C {devices/lab_pin.sym} 1480 3000 0 0 {name=l433 lab=BELOW_B}
C {devices/lab_pin.sym} 1520 3030 2 0 {name=l434 lab=FAR}
C {devices/lab_pin.sym} 1520 3000 2 0 {name=l435 lab=VDD}
T {1/0.5} 1440 3045 0 0 0.2 0.2 {}
T {re-arm: FAR restarts the timer only once its window has run out} -60 3180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=MGD1P W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 2 0 {name=l436 lab=VDD}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l437 lab=PUP}
C {devices/lab_pin.sym} 20 3330 2 0 {name=l438 lab=DONE}
C {devices/lab_pin.sym} 20 3300 2 0 {name=l439 lab=VDD}
T {0.42/0.5} -60 3345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3300 0 0 {name=MGD1N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3270 2 0 {name=l440 lab=DONE}
C {devices/lab_pin.sym} 280 3300 0 0 {name=l441 lab=PUP}
C {devices/lab_pin.sym} 320 3330 2 0 {name=l442 lab=DX}
C {devices/lab_pin.sym} 320 3300 2 0 {name=l443 lab=VSS}
T {DONE falls slowly, so a re-arm
empties CT before it lets go} 240 3345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3300 0 0 {name=MGD2N W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3270 2 0 {name=l444 lab=DX}
C {devices/lab_pin.sym} 580 3300 0 0 {name=l445 lab=NB}
C {devices/lab_pin.sym} 620 3330 2 0 {name=l446 lab=VSS}
C {devices/lab_pin.sym} 620 3300 2 0 {name=l447 lab=VSS}
T {1/4: 9 to 15 nA, DONE falls in a few us} 540 3345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3300 0 0 {name=MGL4N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3270 2 0 {name=l448 lab=RE}
C {devices/lab_pin.sym} 880 3300 0 0 {name=l449 lab=FAR}
C {devices/lab_pin.sym} 920 3330 2 0 {name=l450 lab=RX}
C {devices/lab_pin.sym} 920 3300 2 0 {name=l451 lab=VSS}
T {NAND of FAR and DONE: RE low re-arms the timer} 840 3345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3300 0 0 {name=MGL5N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3270 2 0 {name=l452 lab=RX}
C {devices/lab_pin.sym} 1180 3300 0 0 {name=l453 lab=DONE}
C {devices/lab_pin.sym} 1220 3330 2 0 {name=l454 lab=VSS}
C {devices/lab_pin.sym} 1220 3300 2 0 {name=l455 lab=VSS}
T {0.42/0.5} 1140 3345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3300 0 0 {name=MGL4P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3270 2 0 {name=l456 lab=VDD}
C {devices/lab_pin.sym} 1480 3300 0 0 {name=l457 lab=FAR}
C {devices/lab_pin.sym} 1520 3330 2 0 {name=l458 lab=RE}
C {devices/lab_pin.sym} 1520 3300 2 0 {name=l459 lab=VDD}
T {1/0.5} 1440 3345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3300 0 0 {name=MGL5P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3270 2 0 {name=l460 lab=VDD}
C {devices/lab_pin.sym} 1780 3300 0 0 {name=l461 lab=DONE}
C {devices/lab_pin.sym} 1820 3330 2 0 {name=l462 lab=RE}
C {devices/lab_pin.sym} 1820 3300 2 0 {name=l463 lab=VDD}
T {1/0.5} 1740 3345 0 0 0.2 0.2 {}
T {VS reset: VS is tied to VCMI while no clock runs or the tee is closed} -60 3480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=MGR1N W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 2 0 {name=l464 lab=VSR}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l465 lab=ACT}
C {devices/lab_pin.sym} 20 3630 2 0 {name=l466 lab=VSS}
C {devices/lab_pin.sym} 20 3600 2 0 {name=l467 lab=VSS}
T {0.42/2: ACT is a slow node} -60 3645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3600 0 0 {name=MGR2N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3570 2 0 {name=l468 lab=VSR}
C {devices/lab_pin.sym} 280 3600 0 0 {name=l469 lab=PUP_L}
C {devices/lab_pin.sym} 320 3630 2 0 {name=l470 lab=VSS}
C {devices/lab_pin.sym} 320 3600 2 0 {name=l471 lab=VSS}
T {NOR of ACT and PUP_L} 240 3645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3600 0 0 {name=MGR1P W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3570 2 0 {name=l472 lab=VDD}
C {devices/lab_pin.sym} 580 3600 0 0 {name=l473 lab=ACT}
C {devices/lab_pin.sym} 620 3630 2 0 {name=l474 lab=RY}
C {devices/lab_pin.sym} 620 3600 2 0 {name=l475 lab=VDD}
T {as MGR1N} 540 3645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3600 0 0 {name=MGR2P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3570 2 0 {name=l476 lab=RY}
C {devices/lab_pin.sym} 880 3600 0 0 {name=l477 lab=PUP_L}
C {devices/lab_pin.sym} 920 3630 2 0 {name=l478 lab=VSR}
C {devices/lab_pin.sym} 920 3600 2 0 {name=l479 lab=VDD}
T {1/0.5} 840 3645 0 0 0.2 0.2 {}
