* ota: folded-cascode first stage with CH2 at the folding nodes, Miller second stage, two CMFB loops
.subckt ota VGP VGN VOUTP VOUTN CLK CLKB IREF VBPF VBPC VBNC VREF1 VCM VDD VSS
xstage1 VGP VGN O1P O1N CLK CLKB IREF VBPF VBPC VBNC VCMFB1 VDD VSS ota_stage1
xcmfb1 O1P O1N VREF1 VCMFB1 IREF VDD VSS cmfb1
xstage2 O1P O1N VOUTP VOUTN VBP2 VDD VSS ota_stage2
xcmfb2 VOUTP VOUTN VCM VBP2 IREF VDD VSS cmfb2
.ends ota
