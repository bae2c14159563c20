* SUPPLY AND PINS
* d_cosim does not evaluate in an operating point, so the code drivers take the
* fused TRIM levels straight from the pins, which CODE follows in normal mode.
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
ren vdd_src pin_en 50
vforce_src force_src 0 0.6
rforce force_src vforce 1k
vtrim4 trim4_src 0 {vdd*trim4}
vtrim3 trim3_src 0 {vdd*trim3}
vtrim2 trim2_src 0 {vdd*trim2}
vtrim1 trim1_src 0 {vdd*trim1}
vtrim0 trim0_src 0 {vdd*trim0}
rtrim4 trim4_src code4 50
rtrim3 trim3_src code3 50
rtrim2 trim2_src code2 50
rtrim1 trim1_src code1 50
rtrim0 trim0_src code0 50
vlow low_src 0 0
rlow low_src pin_low 50

* DEVICE UNDER TEST
xanalog vdd 0 vref vforce pin_low pin_low code4 code3 code2 code1 code0 pin_low comp pin_en stavra_analog

* The soft-start ramp and the hold charge from current sources, so the solver starts with both
* at VDD. At ss_cold above 40 C the operating point still left the ramp at 0.4 V with VREF on it,
* so every temperature runs a short transient from its operating point and reads its end.
.nodeset v(xanalog.xbuffer.ramp)={vdd} v(xanalog.xbuffer.hold)={vdd}
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1

.control
save v(vref)
foreach temperature @TEMPERATURES@
  option temp=$temperature
  tran 200n 60u 0 200n
  meas tran vref_at_temp avg v(vref) from=55u to=60u
  echo "vref_at_temp = $&vref_at_temp"
end
.endc
