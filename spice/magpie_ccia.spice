* magpie_ccia: chopper-stabilised capacitively coupled instrumentation amplifier, gain 50
.subckt magpie_ccia VINP VINN VOUTP VOUTN CLK CLKB IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
xbias IREF VBPF VBPC VBNC VREF1 VCM VCMI VDD VSS bias
xch1 VINP VINN CHP CHN CLK CLKB VDD VSS chop_in
xcap CHP CHN FBP FBN VGP VGN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS cap_network
xinb VGP VGN VCMI VDD VSS CLK CLKB input_bias
xota VGP VGN VOUTP VOUTN CLK CLKB IREF VBPF VBPC VBNC VREF1 VCM VDD VSS ota
xch3 VOUTP VOUTN FBP FBN CLK CLKB VDD VSS chop_fb

* wire estimates, until the macro is drawn
cwire_gp VGP VSS 150f
cwire_gn VGN VSS 150f
cwire_chp CHP VSS 100f
cwire_chn CHN VSS 100f
cwire_op VOUTP VSS 100f
cwire_on VOUTN VSS 100f
.ends magpie_ccia
