v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=1000 L=0.5 nf=50 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=DP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VGP}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {1000/0.5: lowest 1/f and thermal noise times the noise gain, weak inversion at 80 uA} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=1000 L=0.5 nf=50 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l5 lab=DN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=VGN}
C {devices/lab_pin.sym} 420 30 2 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 lab=VSS}
T {matched to M1} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=160 L=2 nf=16 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=IREF}
C {devices/lab_pin.sym} 820 30 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 820 0 2 0 {name=l12 lab=VSS}
T {16 units of the 10/2 reference: 160 uA, 320 um2, sigma Vth 0.19 mV (0.3%) against MB0} 740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 W=54 L=3 nf=18 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l13 lab=FP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=VFOLD}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l16 lab=VDD}
T {18 fingers of the 3/3 unit: 9 times the VFOLD diode of cmfb1, 83 uA; 162 um2, sigma Vth 0.46 mV, 0.2%} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 W=54 L=3 nf=18 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l17 lab=FN}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=VFOLD}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l20 lab=VDD}
T {matched to M4} 1540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M6 W=16 L=0.35 nf=4 model=pfet_01v8_lvt spiceprefix=X mult=1}
T {16/0.35 lvt: low Ron, so its mismatch adds little to the unchopped branch} 1940 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 30 2 0 {name=l21 lab=CP}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=GA}
C {devices/lab_pin.sym} 2020 -30 2 0 {name=l23 lab=FP}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=M7 W=16 L=0.35 nf=4 model=pfet_01v8_lvt spiceprefix=X mult=1}
T {as M6} 2340 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 30 2 0 {name=l25 lab=CN}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 lab=GA}
C {devices/lab_pin.sym} 2420 -30 2 0 {name=l27 lab=FN}
C {devices/lab_pin.sym} 2420 0 2 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=M8 W=16 L=0.35 nf=4 model=pfet_01v8_lvt spiceprefix=X mult=1}
T {as M6, crossing pair for phase B} 2740 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 30 2 0 {name=l29 lab=CN}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 lab=GB}
C {devices/lab_pin.sym} 2820 -30 2 0 {name=l31 lab=FP}
C {devices/lab_pin.sym} 2820 0 2 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M9 W=16 L=0.35 nf=4 model=pfet_01v8_lvt spiceprefix=X mult=1}
T {as M8} -60 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 330 2 0 {name=l33 lab=CP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=GB}
C {devices/lab_pin.sym} 20 270 2 0 {name=l35 lab=FN}
C {devices/lab_pin.sym} 20 300 2 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M10 W=2 L=0.15 model=pfet_01v8 spiceprefix=X mult=1 nf=1}
T {2/0.15: four 16/0.35 switch gates switch within a few ns} 340 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 330 2 0 {name=l37 lab=GA}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 420 270 2 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 420 300 2 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M11 W=1 L=0.15 model=nfet_01v8 spiceprefix=X mult=1 nf=1}
T {1/0.15: pull-down half of the GA inverter} 740 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 270 2 0 {name=l41 lab=GA}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 820 330 2 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 300 2 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M12 W=2 L=0.15 model=pfet_01v8 spiceprefix=X mult=1 nf=1}
T {2/0.15: as M10, GB low while CLKB is high} 1140 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l45 lab=GB}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l46 lab=CLKB}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1220 300 2 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M13 W=1 L=0.15 model=nfet_01v8 spiceprefix=X mult=1 nf=1}
T {1/0.15: pull-down half of the GB inverter} 1540 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 270 2 0 {name=l49 lab=GB}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l50 lab=CLKB}
C {devices/lab_pin.sym} 1620 330 2 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=M14 W=160 L=8 nf=16 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 330 2 0 {name=l53 lab=O1P}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l54 lab=VBPC}
C {devices/lab_pin.sym} 2020 270 2 0 {name=l55 lab=CP}
C {devices/lab_pin.sym} 2020 300 2 0 {name=l56 lab=VDD}
T {1280 um2 lvt: keeps VBPC above ground at ss_cold; behind the pair cascodes a 1 mV Vth step moves VG by about 1 uV} 1940 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=M15 W=160 L=8 nf=16 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 330 2 0 {name=l57 lab=O1N}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l58 lab=VBPC}
C {devices/lab_pin.sym} 2420 270 2 0 {name=l59 lab=CN}
C {devices/lab_pin.sym} 2420 300 2 0 {name=l60 lab=VDD}
T {matched to M14} 2340 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M16 W=20 L=20 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 270 2 0 {name=l61 lab=O1P}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l62 lab=VBNS}
C {devices/lab_pin.sym} 2820 330 2 0 {name=l63 lab=SP}
C {devices/lab_pin.sym} 2820 300 2 0 {name=l64 lab=VSS}
T {top 20/20 of a stack of four on the static VBNS (20/80, no model bin above L = 20): 5 uA, and a 1/f current an eighth of the 20/40 sink at 10 uA} 2740 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M17 W=20 L=20 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 570 2 0 {name=l65 lab=O1N}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=VBNS}
C {devices/lab_pin.sym} 20 630 2 0 {name=l67 lab=SN}
C {devices/lab_pin.sym} 20 600 2 0 {name=l68 lab=VSS}
T {matched to M16, upper unit of the O1N sink} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M18 W=500 L=0.5 nf=25 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 570 2 0 {name=l69 lab=FP}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 lab=VBNC}
C {devices/lab_pin.sym} 420 630 2 0 {name=l71 lab=DP}
C {devices/lab_pin.sym} 420 600 2 0 {name=l72 lab=VSS}
T {500/0.5 at 80 uA, before CH2: the pair drain stays put, so its Cgd no longer carries the folding-node step of each CH2 edge onto VGP} 340 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M19 W=500 L=0.5 nf=25 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 570 2 0 {name=l73 lab=FN}
C {devices/lab_pin.sym} 780 600 0 0 {name=l74 lab=VBNC}
C {devices/lab_pin.sym} 820 630 2 0 {name=l75 lab=DN}
C {devices/lab_pin.sym} 820 600 2 0 {name=l76 lab=VSS}
T {matched to M18} 740 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M20 W=20 L=20 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l77 lab=SP}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 lab=VBNS}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l79 lab=SP2}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l80 lab=VSS}
T {second 20/20 under M16} 1140 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M21 W=20 L=20 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 570 2 0 {name=l81 lab=SN}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l82 lab=VBNS}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l83 lab=SN2}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l84 lab=VSS}
T {second 20/20 under M17} 1540 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M22 W=20 L=20 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 870 2 0 {name=l200 lab=SP2}
C {devices/lab_pin.sym} -20 900 0 0 {name=l201 lab=VBNS}
C {devices/lab_pin.sym} 20 930 2 0 {name=l202 lab=SP3}
C {devices/lab_pin.sym} 20 900 2 0 {name=l203 lab=VSS}
T {third 20/20 under M16} -60 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M23 W=20 L=20 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 870 2 0 {name=l204 lab=SN2}
C {devices/lab_pin.sym} 380 900 0 0 {name=l205 lab=VBNS}
C {devices/lab_pin.sym} 420 930 2 0 {name=l206 lab=SN3}
C {devices/lab_pin.sym} 420 900 2 0 {name=l207 lab=VSS}
T {third 20/20 under M17} 340 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M24 W=20 L=20 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 870 2 0 {name=l208 lab=SP3}
C {devices/lab_pin.sym} 780 900 0 0 {name=l209 lab=VBNS}
C {devices/lab_pin.sym} 820 930 2 0 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 820 900 2 0 {name=l211 lab=VSS}
T {bottom 20/20 under M16} 740 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M25 W=20 L=20 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 870 2 0 {name=l212 lab=SN3}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l213 lab=VBNS}
C {devices/lab_pin.sym} 1220 930 2 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 1220 900 2 0 {name=l215 lab=VSS}
T {bottom 20/20 under M17} 1140 945 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VGP}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=VGN}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=O1P}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=O1N}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=CLK}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=CLKB}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=IREF}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=VFOLD}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=VBPC}
C {devices/iopin.sym} -300 360 0 0 {name=p13 lab=VBNC}
C {devices/iopin.sym} -300 270 0 0 {name=p10 lab=VBNS}
C {devices/iopin.sym} -300 300 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -300 330 0 0 {name=p12 lab=VSS}
