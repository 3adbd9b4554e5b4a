v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CH1 input chopper. Phase A (CLK high): OUTP = INP, OUTN = INN. Phase B: OUTP = INN, OUTN = INP.} -420 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=CLK}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=CLKB}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=VSS}
T {clock buffers} -160 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=M9 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -130 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l2 lab=CLKB}
C {devices/lab_pin.sym} -80 -70 2 0 {name=l3 lab=phase_a}
C {devices/lab_pin.sym} -80 -100 2 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 70 2 0 {name=l5 lab=phase_a}
C {devices/lab_pin.sym} -120 100 0 0 {name=l6 lab=CLKB}
C {devices/lab_pin.sym} -80 130 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -80 100 2 0 {name=l8 lab=VSS}
T {6/2: TG gate edges under 1 ns at ss_cold, p wide for equal rise and fall} -220 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 300 0 0 {name=M11 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 270 2 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -120 300 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} -80 330 2 0 {name=l11 lab=phase_b}
C {devices/lab_pin.sym} -80 300 2 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 500 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 470 2 0 {name=l13 lab=phase_b}
C {devices/lab_pin.sym} -120 500 0 0 {name=l14 lab=CLK}
C {devices/lab_pin.sym} -80 530 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -80 500 2 0 {name=l16 lab=VSS}
T {same as above, so both phases switch together} -220 550 0 0 0.2 0.2 {}
T {straight, on in phase A} 160 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=M2 W=100 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 2 0 {name=l17 lab=INP}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l18 lab=phase_b}
C {devices/lab_pin.sym} 220 -70 2 0 {name=l19 lab=OUTP}
C {devices/lab_pin.sym} 220 -100 2 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M1 W=50 L=0.15 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 2 0 {name=l21 lab=INP}
C {devices/lab_pin.sym} 180 100 0 0 {name=l22 lab=phase_a}
C {devices/lab_pin.sym} 220 130 2 0 {name=l23 lab=OUTP}
C {devices/lab_pin.sym} 220 100 2 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -100 0 0 {name=M4 W=100 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 2 0 {name=l25 lab=INN}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l26 lab=phase_b}
C {devices/lab_pin.sym} 520 -70 2 0 {name=l27 lab=OUTN}
C {devices/lab_pin.sym} 520 -100 2 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=M3 W=50 L=0.15 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 70 2 0 {name=l29 lab=INN}
C {devices/lab_pin.sym} 480 100 0 0 {name=l30 lab=phase_a}
C {devices/lab_pin.sym} 520 130 2 0 {name=l31 lab=OUTN}
C {devices/lab_pin.sym} 520 100 2 0 {name=l32 lab=VSS}
T {crossed, on in phase B} 760 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=M6 W=100 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 2 0 {name=l33 lab=INP}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l34 lab=phase_a}
C {devices/lab_pin.sym} 820 -70 2 0 {name=l35 lab=OUTN}
C {devices/lab_pin.sym} 820 -100 2 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=M5 W=50 L=0.15 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 70 2 0 {name=l37 lab=INP}
C {devices/lab_pin.sym} 780 100 0 0 {name=l38 lab=phase_b}
C {devices/lab_pin.sym} 820 130 2 0 {name=l39 lab=OUTN}
C {devices/lab_pin.sym} 820 100 2 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -100 0 0 {name=M8 W=100 L=0.35 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 2 0 {name=l41 lab=INN}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l42 lab=phase_a}
C {devices/lab_pin.sym} 1120 -70 2 0 {name=l43 lab=OUTP}
C {devices/lab_pin.sym} 1120 -100 2 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 100 0 0 {name=M7 W=50 L=0.15 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 2 0 {name=l45 lab=INN}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l46 lab=phase_b}
C {devices/lab_pin.sym} 1120 130 2 0 {name=l47 lab=OUTP}
C {devices/lab_pin.sym} 1120 100 2 0 {name=l48 lab=VSS}
T {every TG 50/0.15 lvt n + 100/0.35 lvt p (0.35 is the lvt p minimum), 5 um fingers.
Ron at 0.9 V is about 150 ohm at ss_cold. The 500 ohm bridge source dominates the Cin time constant anyway,
and going wider buys little against the 0.2 % settling budget.} 160 180 0 0 0.2 0.2 {}
