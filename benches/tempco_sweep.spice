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
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1

.control
save v(vref)
foreach temperature @TEMPERATURES@
  option temp=$temperature
  op
  let vref_at_temp = v(vref)
  echo "vref_at_temp = $&vref_at_temp"
end
.endc
