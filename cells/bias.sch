v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 W=10 L=2 model=nfet_01v8 spiceprefix=X mult=1 nf=1}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {10/2 reference unit at 10 uA, L = 2 like every IREF copy: 20 um2, sigma Vth 0.75 mV, 1.0% on every copied current} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MB1 W=5 L=2 model=nfet_01v8 spiceprefix=X mult=1 nf=1}
T {half unit, 5 uA: VBPF now feeds only the replicas and the CMFB1 references; 10 um2, 1.5%} 340 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l5 lab=VBPF}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 420 30 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MB2 W=3 L=3 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 30 2 0 {name=l9 lab=X1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=VBPF}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 820 0 2 0 {name=l12 lab=VDD}
T {one 3/3 unit at 5 uA, the unit of every VBPF copy: 9 um2, sigma Vth 1.95 mV, 1.0%} 740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MB3 W=10 L=2 model=nfet_01v8 spiceprefix=X mult=1 nf=1}
T {one unit at 10 uA, the cascode bias current} 1140 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l13 lab=VBPC}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=IREF}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=RB1 L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 2 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1600 30 2 0 {name=l18 lab=SR}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 lab=VSS}
T {2 x 16 kohm, 0.32 V at 10 uA: VBPC sits where the cascodes keep 0.3 V at ss_hot under the higher O1 of the 6/2 stage 2} 1540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=RB2 L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RB1} 1940 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 -30 2 0 {name=l20 lab=SR}
C {devices/lab_pin.sym} 2000 30 2 0 {name=l21 lab=SR2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=MB4 W=40 L=8 nf=4 model=pfet_01v8_lvt spiceprefix=X mult=1}
T {40/8 lvt replica at 10 uA, four times the density of the 160/8 cascodes: folding nodes sit 0.5 to 0.7 V below VDD} 2740 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 30 2 0 {name=l26 lab=VBPC}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l27 lab=VBPC}
C {devices/lab_pin.sym} 2820 -30 2 0 {name=l28 lab=SR2}
C {devices/lab_pin.sym} 2820 0 2 0 {name=l29 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MB5 W=3 L=3 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
T {3/3 unit at 5 uA from the folding-source gate} -60 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 330 2 0 {name=l30 lab=VREF1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l31 lab=VBPF}
C {devices/lab_pin.sym} 20 270 2 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 20 300 2 0 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MB6 W=2 L=2 model=nfet_01v8 spiceprefix=X mult=1 nf=1}
C {devices/lab_pin.sym} 420 270 2 0 {name=l34 lab=VREF1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l35 lab=VREF1}
C {devices/lab_pin.sym} 420 330 2 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 420 300 2 0 {name=l37 lab=VSS}
T {2/2, a third of the 6/2 stage-2 nfet at 5 uA} 340 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 300 0 0 {name=RD1 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {divider unit of 23 kohm, 20 in series draw about 4 uA} 740 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 270 2 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 800 330 2 0 {name=l39 lab=D1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 300 0 0 {name=RD2 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RD1, above VCMI} 1140 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 270 2 0 {name=l41 lab=D1}
C {devices/lab_pin.sym} 1200 330 2 0 {name=l42 lab=D2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 300 0 0 {name=RD3 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RD1, above VCMI} 1540 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 270 2 0 {name=l44 lab=D2}
C {devices/lab_pin.sym} 1600 330 2 0 {name=l45 lab=D3}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 300 0 0 {name=RD4 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RD1, above VCMI} 1940 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 270 2 0 {name=l47 lab=D3}
C {devices/lab_pin.sym} 2000 330 2 0 {name=l48 lab=D4}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 300 0 0 {name=RD5 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RD1, above VCMI} 2340 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 270 2 0 {name=l50 lab=D4}
C {devices/lab_pin.sym} 2400 330 2 0 {name=l51 lab=D5}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 300 0 0 {name=RD6 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RD1, above VCMI} 2740 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 270 2 0 {name=l53 lab=D5}
C {devices/lab_pin.sym} 2800 330 2 0 {name=l54 lab=D6}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=RD7 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RD1, above VCMI} -60 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 2 0 {name=l56 lab=D6}
C {devices/lab_pin.sym} 0 630 2 0 {name=l57 lab=D7}
C {devices/lab_pin.sym} -20 600 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 600 0 0 {name=RD8 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {8 units above VCMI: 0.6 VDD keeps the tail out of triode at ss_cold} 340 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 570 2 0 {name=l59 lab=D7}
C {devices/lab_pin.sym} 400 630 2 0 {name=l60 lab=VCMI}
C {devices/lab_pin.sym} 380 600 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 600 0 0 {name=RD9 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {first of 2 units between VCMI and VCM} 740 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 570 2 0 {name=l62 lab=VCMI}
C {devices/lab_pin.sym} 800 630 2 0 {name=l63 lab=D9}
C {devices/lab_pin.sym} 780 600 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 600 0 0 {name=RD10 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {second of 2 units between VCMI and VCM} 1140 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 570 2 0 {name=l65 lab=D9}
C {devices/lab_pin.sym} 1200 630 2 0 {name=l66 lab=VCM}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 600 0 0 {name=RD11 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {10 units below VCM} 1540 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 570 2 0 {name=l68 lab=VCM}
C {devices/lab_pin.sym} 1600 630 2 0 {name=l69 lab=D11}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 600 0 0 {name=RD12 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RD1, below VCM} 1940 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 570 2 0 {name=l71 lab=D11}
C {devices/lab_pin.sym} 2000 630 2 0 {name=l72 lab=D12}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 600 0 0 {name=RD13 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RD1, below VCM} 2340 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 570 2 0 {name=l74 lab=D12}
C {devices/lab_pin.sym} 2400 630 2 0 {name=l75 lab=D13}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 600 0 0 {name=RD14 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RD1, below VCM} 2740 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 570 2 0 {name=l77 lab=D13}
C {devices/lab_pin.sym} 2800 630 2 0 {name=l78 lab=D14}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 900 0 0 {name=RD15 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RD1, below VCM} -60 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 870 2 0 {name=l80 lab=D14}
C {devices/lab_pin.sym} 0 930 2 0 {name=l81 lab=D15}
C {devices/lab_pin.sym} -20 900 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 900 0 0 {name=RD16 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RD1, below VCM} 340 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 870 2 0 {name=l83 lab=D15}
C {devices/lab_pin.sym} 400 930 2 0 {name=l84 lab=D16}
C {devices/lab_pin.sym} 380 900 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 900 0 0 {name=RD17 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RD1, below VCM} 740 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 870 2 0 {name=l86 lab=D16}
C {devices/lab_pin.sym} 800 930 2 0 {name=l87 lab=D17}
C {devices/lab_pin.sym} 780 900 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 900 0 0 {name=RD18 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RD1, below VCM} 1140 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 870 2 0 {name=l89 lab=D17}
C {devices/lab_pin.sym} 1200 930 2 0 {name=l90 lab=D18}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 900 0 0 {name=RD19 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RD1, below VCM} 1540 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 870 2 0 {name=l92 lab=D18}
C {devices/lab_pin.sym} 1600 930 2 0 {name=l93 lab=D19}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 900 0 0 {name=RD20 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RD1, below VCM} 1940 945 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 870 2 0 {name=l95 lab=D19}
C {devices/lab_pin.sym} 2000 930 2 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 900 0 0 {name=CD1 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 2400 870 2 0 {name=l98 lab=VCMI}
C {devices/lab_pin.sym} 2400 930 2 0 {name=l99 lab=VSS}
T {1.8 pF: holds VCMI against chopper kicks} 2340 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 900 0 0 {name=CD2 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 2800 870 2 0 {name=l100 lab=VCM}
C {devices/lab_pin.sym} 2800 930 2 0 {name=l101 lab=VSS}
T {1.8 pF: holds VCM against output swing} 2740 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 900 0 0 {name=CB1 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 3200 870 2 0 {name=l300 lab=VDD}
C {devices/lab_pin.sym} 3200 930 2 0 {name=l301 lab=VBPF}
T {1.8 pF on VBPF: without the folding-source gates the MB2 and MB7 cascoded diode rang at 14 MHz} 3140 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MB8 W=1.5 L=3 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l204 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l205 lab=VBPF}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l206 lab=VBNC}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l207 lab=VDD}
T {half a 3/3 folding unit: 2.5 uA down the cascode replica} -60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MB9 W=20 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1170 2 0 {name=l208 lab=VBNC}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l209 lab=VBNC}
C {devices/lab_pin.sym} 420 1230 2 0 {name=l210 lab=XR}
C {devices/lab_pin.sym} 420 1200 2 0 {name=l211 lab=VSS}
T {20/0.5 at 2.5 uA, about the density of the 500/0.5 pair cascodes} 340 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1200 0 0 {name=RB3 L=26 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 2 0 {name=l212 lab=XR}
C {devices/lab_pin.sym} 800 1230 2 0 {name=l213 lab=XR1}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l214 lab=VSS}
T {4 x 27 kohm, 0.28 V at 2.6 uA (tt): the pair Vds, which reads 0.3 V} 740 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1200 0 0 {name=RB4 L=26 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 2 0 {name=l215 lab=XR1}
C {devices/lab_pin.sym} 1200 1230 2 0 {name=l216 lab=XR2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l217 lab=VSS}
T {as RB3} 1140 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 1200 0 0 {name=RB5 L=26 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1170 2 0 {name=l218 lab=XR2}
C {devices/lab_pin.sym} 1600 1230 2 0 {name=l219 lab=XR3}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l220 lab=VSS}
T {as RB3} 1540 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1200 0 0 {name=RB6 L=26 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1170 2 0 {name=l221 lab=XR3}
C {devices/lab_pin.sym} 2000 1230 2 0 {name=l222 lab=TR}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l223 lab=VSS}
T {as RB3} 1940 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MB10 W=40 L=0.5 nf=2 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 1170 2 0 {name=l224 lab=VDD}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l225 lab=VCMI}
C {devices/lab_pin.sym} 2420 1230 2 0 {name=l226 lab=TR}
C {devices/lab_pin.sym} 2420 1200 2 0 {name=l227 lab=VSS}
T {pair replica at 2.5 uA with its gate on VCMI, as a follower: TR sits at the tail voltage} 2340 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MB11 W=5 L=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 1170 2 0 {name=l228 lab=TR}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l229 lab=IREF}
C {devices/lab_pin.sym} 2820 1230 2 0 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 2820 1200 2 0 {name=l231 lab=VSS}
T {half unit: 5 uA, shared by MB9 and MB10} 2740 1245 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=VBPF}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=VBPC}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=VBNC}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=VREF1}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=VCM}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=VCMI}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 300 0 0 {name=MB7 W=40 L=8 nf=4 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3220 270 2 0 {name=l200 lab=X1}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l201 lab=VBPC}
C {devices/lab_pin.sym} 3220 330 2 0 {name=l202 lab=VBPF}
C {devices/lab_pin.sym} 3220 300 2 0 {name=l203 lab=VDD}
T {40/8 lvt as MB4: MB2 sees close to the folding-node Vsd} 3140 345 0 0 0.2 0.2 {}
