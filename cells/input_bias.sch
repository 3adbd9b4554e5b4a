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
T {timer: reference and charging current, on only while PUP is high} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RREF W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 2 0 {name=l1 lab=PB}
C {devices/lab_pin.sym} 0 30 2 0 {name=l2 lab=REN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {180 kohm: 2.4 to 4.6 uA reference} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MREF W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 2 0 {name=l4 lab=PB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=PB}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 320 0 2 0 {name=l7 lab=VDD}
T {10/1: about 500:1 over the MC stack} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MEN W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l8 lab=REN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 lab=PUP}
C {devices/lab_pin.sym} 620 30 2 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 620 0 2 0 {name=l11 lab=VSS}
T {0.42/1: opens the reference after the pulse} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MOFF W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 2 0 {name=l12 lab=PB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l13 lab=PUP}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 920 0 2 0 {name=l15 lab=VDD}
T {0.42/1: holds PB at VDD, MC stack off} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MC1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l16 lab=T1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l17 lab=PB}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l19 lab=VDD}
T {4 x 0.42/20 in series: 4 to 10 nA into CT} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MC2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l20 lab=T2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 lab=PB}
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l22 lab=T1}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l23 lab=VDD}
T {stack unit} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MC3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 2 0 {name=l24 lab=T3}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l25 lab=PB}
C {devices/lab_pin.sym} 1820 -30 2 0 {name=l26 lab=T2}
C {devices/lab_pin.sym} 1820 0 2 0 {name=l27 lab=VDD}
T {stack unit} 1740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MC4 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 2 0 {name=l28 lab=VT}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l29 lab=PB}
C {devices/lab_pin.sym} 2120 -30 2 0 {name=l30 lab=T3}
C {devices/lab_pin.sym} 2120 0 2 0 {name=l31 lab=VDD}
T {stack unit} 2040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CT model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 2 0 {name=l32 lab=VT}
C {devices/lab_pin.sym} 2400 30 2 0 {name=l33 lab=VSS}
T {2.3 pF: pulse 150 to 420 us over the corners} 2340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=ML W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 30 2 0 {name=l34 lab=VT}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l35 lab=PUP}
C {devices/lab_pin.sym} 2720 -30 2 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 2720 0 2 0 {name=l37 lab=VDD}
T {0.42/4 latch: snaps VT to VDD and holds it.
Weak, so it cannot charge CT while VDD ramps} 2640 45 0 0 0.2 0.2 {}
T {pulse logic: PUP_B opens the isolation switches before PUP_L and PUP_LB open the resistive paths} -60 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MI1N W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l38 lab=PUP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l39 lab=VT}
C {devices/lab_pin.sym} 20 330 2 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 20 300 2 0 {name=l41 lab=VSS}
T {0.42/2: little crowbar current on the slow VT ramp} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MI1P W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 330 2 0 {name=l42 lab=PUP}
C {devices/lab_pin.sym} 280 300 0 0 {name=l43 lab=VT}
C {devices/lab_pin.sym} 320 270 2 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 320 300 2 0 {name=l45 lab=VDD}
T {0.42/2: trip near 0.65 V at every corner} 240 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MI2N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 2 0 {name=l46 lab=PUP_B}
C {devices/lab_pin.sym} 580 300 0 0 {name=l47 lab=PUP}
C {devices/lab_pin.sym} 620 330 2 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 620 300 2 0 {name=l49 lab=VSS}
T {0.42/0.5: small loads, low leakage} 540 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MI2P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 330 2 0 {name=l50 lab=PUP_B}
C {devices/lab_pin.sym} 880 300 0 0 {name=l51 lab=PUP}
C {devices/lab_pin.sym} 920 270 2 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 920 300 2 0 {name=l53 lab=VDD}
T {1/0.5: balances the 0.42/0.5 nfet} 840 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MI3N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l54 lab=PUP_L}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l55 lab=PUP_B}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1220 300 2 0 {name=l57 lab=VSS}
T {as MI2N} 1140 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MI3P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 2 0 {name=l58 lab=PUP_L}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l59 lab=PUP_B}
C {devices/lab_pin.sym} 1520 270 2 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1520 300 2 0 {name=l61 lab=VDD}
T {as MI2P} 1440 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MI4N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 2 0 {name=l62 lab=PUP_LB}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l63 lab=PUP_L}
C {devices/lab_pin.sym} 1820 330 2 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1820 300 2 0 {name=l65 lab=VSS}
T {as MI2N} 1740 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=MI4P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 330 2 0 {name=l66 lab=PUP_LB}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l67 lab=PUP_L}
C {devices/lab_pin.sym} 2120 270 2 0 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 2120 300 2 0 {name=l69 lab=VDD}
T {as MI2P} 2040 345 0 0 0.2 0.2 {}
T {VGP: power-up switches and pseudo-resistor} -60 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MS1P W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 2 0 {name=l70 lab=SWP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l71 lab=PUP_L}
C {devices/lab_pin.sym} 20 630 2 0 {name=l72 lab=VCMI}
C {devices/lab_pin.sym} 20 600 2 0 {name=l73 lab=VSS}
T {0.42/16: quick pull-up from a low VG, nearly off at VCMI.
Not L=20: the kit's 0.42/20 nfet gives NaN at Vds=0 in ss} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MS2P W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 630 2 0 {name=l74 lab=SWP}
C {devices/lab_pin.sym} 280 600 0 0 {name=l75 lab=PUP_LB}
C {devices/lab_pin.sym} 320 570 2 0 {name=l76 lab=VCMI}
C {devices/lab_pin.sym} 320 600 2 0 {name=l77 lab=VCMI}
T {0.42/20 lvt: 0.6 to 2.1 Mohm at VCMI with MS1P.
lvt stays on at ss_cold with only VCMI of drive} 240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MS3P W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 630 2 0 {name=l78 lab=VGP}
C {devices/lab_pin.sym} 580 600 0 0 {name=l79 lab=PUP_B}
C {devices/lab_pin.sym} 620 570 2 0 {name=l80 lab=SWP}
C {devices/lab_pin.sym} 620 600 2 0 {name=l81 lab=VCMI}
T {0.42/0.35 lvt: least charge into VG, opens first.
Keeps the MS1P junction off VG} 540 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MR1P W=1.5 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 630 2 0 {name=l82 lab=XP}
C {devices/lab_pin.sym} 880 600 0 0 {name=l83 lab=XP}
C {devices/lab_pin.sym} 920 570 2 0 {name=l84 lab=VCMI}
C {devices/lab_pin.sym} 920 600 2 0 {name=l85 lab=VCMI}
T {1.5/20 = 30 um2 for Vth matching.
Well on VCMI so no junction bias at VG} 840 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MR2P W=1.5 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l86 lab=XP}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l87 lab=XP}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l88 lab=VGP}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l89 lab=VCMI}
T {as MR1P, turned back to back} 1140 645 0 0 0.2 0.2 {}
T {VGN: matched copy} -60 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MS1N W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 2 0 {name=l90 lab=SWN}
C {devices/lab_pin.sym} -20 900 0 0 {name=l91 lab=PUP_L}
C {devices/lab_pin.sym} 20 930 2 0 {name=l92 lab=VCMI}
C {devices/lab_pin.sym} 20 900 2 0 {name=l93 lab=VSS}
T {as MS1P} -60 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=MS2N W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 930 2 0 {name=l94 lab=SWN}
C {devices/lab_pin.sym} 280 900 0 0 {name=l95 lab=PUP_LB}
C {devices/lab_pin.sym} 320 870 2 0 {name=l96 lab=VCMI}
C {devices/lab_pin.sym} 320 900 2 0 {name=l97 lab=VCMI}
T {as MS2P} 240 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 900 0 0 {name=MS3N W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 930 2 0 {name=l98 lab=VGN}
C {devices/lab_pin.sym} 580 900 0 0 {name=l99 lab=PUP_B}
C {devices/lab_pin.sym} 620 870 2 0 {name=l100 lab=SWN}
C {devices/lab_pin.sym} 620 900 2 0 {name=l101 lab=VCMI}
T {as MS3P} 540 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MR1N W=1.5 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 930 2 0 {name=l102 lab=XN}
C {devices/lab_pin.sym} 880 900 0 0 {name=l103 lab=XN}
C {devices/lab_pin.sym} 920 870 2 0 {name=l104 lab=VCMI}
C {devices/lab_pin.sym} 920 900 2 0 {name=l105 lab=VCMI}
T {as MR1P} 840 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MR2N W=1.5 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 2 0 {name=l106 lab=XN}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l107 lab=XN}
C {devices/lab_pin.sym} 1220 870 2 0 {name=l108 lab=VGN}
C {devices/lab_pin.sym} 1220 900 2 0 {name=l109 lab=VCMI}
T {as MR2P} 1140 945 0 0 0.2 0.2 {}
