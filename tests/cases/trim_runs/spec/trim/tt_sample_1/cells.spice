* The cells of bench trim
* ota_stage1, extracted by Magic
.subckt ota_stage1 VGP VGN VDD VSS
.ends
* bias
.subckt bias IREF VDD VSS
.ends
