* in_use: a TRIM change and input overloads in operation, through the pins alone after a real power-up
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.param code=16 code_after=16 ramp=50u clock_start=60u tmeas=600u
* the event from tevent to tend: the code changes at tevent, and the input is overload in between
.param tevent=700u tend=800u overload=4m
.param bit4={floor(code/16)-2*floor(code/32)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.param next4={floor(code_after/16)-2*floor(code_after/32)} next3={floor(code_after/8)-2*floor(code_after/16)}
.param next2={floor(code_after/4)-2*floor(code_after/8)} next1={floor(code_after/2)-2*floor(code_after/4)}
.param next0={code_after-2*floor(code_after/2)}

* supply, IREF and the trim code come up together, as in the pins bench
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
bbias bsup 0 v=v(vdd)
iref bsup iref pwl(0 0 {ramp} 10u)
* the trim pins step with 2 ns edges, as a register output would
vswitch trim_step 0 pwl(0 0 {tevent} 0 {tevent+2n} 1)
bt4 trim4 0 v=v(vdd)*(bit4 + (next4 - bit4)*v(trim_step))
bt3 trim3 0 v=v(vdd)*(bit3 + (next3 - bit3)*v(trim_step))
bt2 trim2 0 v=v(vdd)*(bit2 + (next2 - bit2)*v(trim_step))
bt1 trim1 0 v=v(vdd)*(bit1 + (next1 - bit1)*v(trim_step))
bt0 trim0 0 v=v(vdd)*(bit0 + (next0 - bit0)*v(trim_step))

* bridge on VDD: +4 mV from tmeas, overload from tevent to tend, then +4 mV again
bexc exc 0 v=v(vdd)
rtp exc bp 1k
rbp bp 0 1k
rtn exc bn 1k
rbn bn 0 1k
vsigp vinp bp pwl(0 0 {tmeas} 0 {tmeas+100n} 2m {tevent} 2m {tevent+100n} {overload/2} {tend} {overload/2} {tend+100n} 2m)
vsign vinn bn pwl(0 0 {tmeas} 0 {tmeas+100n} -2m {tevent} -2m {tevent+100n} {-overload/2} {tend} {-overload/2} {tend+100n} -2m)

vphase phase 0 pulse(0 1 {clock_start} 2n 2n {5u-2n} 10u)
bck ck 0 v=v(phase)*v(vdd)
bckb ckb 0 v=(1-v(phase))*v(vdd)
rck ck clk 50
rckb ckb clkb 50

xdut vinp vinn voutp voutn clk clkb iref trim4 trim3 trim2 trim1 trim0 vdd 0 magpie_ccia
cload_p voutp 0 2p
cload_n voutn 0 2p

.control
save voutp voutn xdut.vgp xdut.vgn xdut.vcmi xdut.xinb.pup_l vdd

* case 1: code 16 to 15, every bit toggles; case 2: code 31 to 0, every unit leaves;
* case 3: 50 mV for 100 us; case 4: 200 mV for 100 us
compose first_code values 16 31 16 16
compose next_code values 15 0 16 16
compose event_input values 4m 4m 50m 200m

foreach case 1 2 3 4
  let index = $case - 1
  let code = first_code[index]
  let code_after = next_code[index]
  let overload = event_input[index]
  alterparam code=$&code
  alterparam code_after=$&code_after
  alterparam overload=$&overload
  reset
  tran 100n 1100u 0 500n uic
  wrdata in_use_$case v(voutp) v(voutn) v(xdut.vgp) v(xdut.vgn) v(xdut.vcmi) v(xdut.xinb.pup_l) v(vdd)
end
.endc
.end
