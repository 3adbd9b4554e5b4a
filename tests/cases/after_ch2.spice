* A made-up hierarchy for the selection of the devices after CH2
.subckt ota_stage1 VGP VGN O1P O1N CLK CLKB IREF VFOLD VBPC VBNC VBNS VDD VSS
X0 dp VGP tail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5
X1 O1P VBPC cp VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8
X2 sp VBNS O1P VSS sky130_fd_pr__nfet_01v8 w=20 l=20
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8
X4 VSS vbns sp VSS sky130_fd_pr__nfet_01v8 w=20 l=20
X5 cp ga fp VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
C0 VBPC VSS 1f
.ends ota_stage1
.subckt cmfb1 O1P O1N VREF1 VFOLD VBNS VBPF IREF VDD VSS
XM1 A O1P T1 VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=5
.ends cmfb1
.subckt ota_stage2 O1P O1N VOUTP VOUTN VBP2 VDD VSS
XM1 VOUTP O1P VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=12
XR1 ZP O1P VSS sky130_fd_pr__res_high_po_0p35 l=5.2
.ends ota_stage2
.subckt cmfb2 VOUTP VOUTN VCM VBP2 IREF VDD VSS
XM1 A SENSE T VSS sky130_fd_pr__nfet_01v8 l=1 w=4
.ends cmfb2
.subckt ota VGP VGN VOUTP VOUTN CLK CLKB IREF VBPF VBPC VBNC VREF1 VCM VDD VSS
xstage1 VGP VGN O1P O1N CLK CLKB IREF VFOLD VBPC VBNC VBNS VDD VSS ota_stage1
xcmfb1 O1P O1N VREF1 VFOLD VBNS VBPF IREF VDD VSS cmfb1
xstage2 O1P O1N VOUTP VOUTN VBP2 VDD VSS ota_stage2
xcmfb2 VOUTP VOUTN VCM VBP2 IREF VDD VSS cmfb2
.ends ota
.subckt magpie_ccia VINP VINN VOUTP VOUTN CLK CLKB IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
xota VGP VGN VOUTP VOUTN CLK CLKB IREF VBPF VBPC VBNC VREF1 VCM VDD VSS ota
.ends magpie_ccia
