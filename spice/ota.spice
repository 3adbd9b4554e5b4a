* ota: folded-cascode first stage with CH2 at the folding nodes, Miller second stage, two CMFB loops
* CMFB1 sets the folding sources through VFOLD; the sinks after CH2 are static on VBNS
.subckt ota VGP VGN VOUTP VOUTN CLK CLKB IREF VBPF VBPC VBNC VREF1 VCM VDD VSS
xstage1 VGP VGN O1P O1N CLK CLKB IREF VFOLD VBPC VBNC VBNS VDD VSS ota_stage1
xcmfb1 O1P O1N VREF1 VFOLD VBNS VBPF IREF VDD VSS cmfb1
xstage2 O1P O1N VOUTP VOUTN VBP2 VDD VSS ota_stage2
xcmfb2 VOUTP VOUTN VCM VBP2 IREF VDD VSS cmfb2
.ends ota
