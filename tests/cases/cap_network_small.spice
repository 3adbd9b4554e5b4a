* A small made-up cap_network: P side 4 fixed, 2 feedback and 1, 2, 3, 1, 1 trim units,
* N side 5 fixed, 2 feedback and 1, 2, 4, 1, 1. The plate names do not follow the bits.
.subckt cap_network CHP CHN FBP FBN VGP VGN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
XF1 VGP CHP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XF2 VGP CHP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XF3 CHP VGP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XF4 VGP CHP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XF5 VGN CHN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XF6 VGN CHN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XF7 VGN CHN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XF8 VGN CHN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XF9 VGN CHN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XB1 VGP FBP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XB2 VGP FBP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XB3 VGN FBN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XB4 VGN FBN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

* trim switches, the P side's written source first
XS0 plate_p3 TRIM0 CHP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29'
XS1 plate_p0 TRIM1 CHP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
XS2 plate_p4 TRIM2 CHP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
XS3 plate_p1 TRIM3 CHP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
XS4 plate_p2 TRIM4 CHP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
XS5 CHN TRIM0 plate_n0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
XS6 CHN TRIM1 plate_n1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
XS7 CHN TRIM2 plate_n2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
XS8 CHN TRIM3 plate_n3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
XS9 CHN TRIM4 plate_n4 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1

* the inverter of TRIM0 also has its gate on TRIM0
XI0 trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1

* P side: bit 0 on plate_p3, bit 1 on plate_p0, bit 2 (three units) on plate_p4
XT1 VGP plate_p3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XT2 VGP plate_p0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XT3 VGP plate_p0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XT4 VGP plate_p4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XT5 VGP plate_p4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XT6 VGP plate_p4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XT7 VGP plate_p1 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XT8 VGP plate_p2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

* N side
XT9 VGN plate_n0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XT10 VGN plate_n1 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XT11 VGN plate_n1 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XT12 VGN plate_n2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XT13 VGN plate_n2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XT14 VGN plate_n2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XT15 VGN plate_n2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XT16 VGN plate_n3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XT17 VGN plate_n4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
.ends cap_network
