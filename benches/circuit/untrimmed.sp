Stavra untrimmed VREF at mid code and at the ends of the trim range

.include ../../cells/stavra_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vforce=0.6
* ends=0 leaves out the two end codes, for the mismatch samples
.param ends=1
.csparam ends={ends}

* SUPPLY AND PINS
* d_cosim does not evaluate in an operating point, so the code drivers take the
* TRIM levels straight from the pins. CLK, COMP_EN and HALF stay low.
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
ren vdd_src pin_en 50
vforce_src force_src 0 {vforce}
rforce force_src vforce 1k
vcode4 code4_src 0 {vdd}
vcode_rest code_rest_src 0 0
vlow low_src 0 0
rcode4 code4_src code4 50
rcode_rest code_rest_src code_rest 50
rlow low_src pin_low 50

* DEVICE UNDER TEST
xanalog vdd 0 vref vforce pin_low pin_low code4 code_rest code_rest code_rest code_rest
+ pin_low comp pin_en stavra_analog

* The soft-start ramp and the hold charge from current sources, so the operating point
* starts the solver with both at VDD, where every transient leaves them.
.nodeset v(xanalog.xbuffer.ramp)={vdd} v(xanalog.xbuffer.hold)={vdd}
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1
cload vref 0 10p

.control
save v(vref) v(vdd_src)

* MID CODE
op
let vref_mv = v(vref) * 1000
echo "vref_mv = $&vref_mv"

* TOP AND BOTTOM CODES
if $&ends > 0
  let vdd_level = v(vdd_src)
  set vdd_level = "$&vdd_level"
  alter vcode_rest dc = $vdd_level
  op
  let range_up_mv = (v(vref) - 0.6) * 1000
  set range_up_mv = "$&range_up_mv"
  alter vcode_rest dc = 0
  alter vcode4 dc = 0
  op
  let range_down_mv = (0.6 - v(vref)) * 1000
  echo "range_up_mv = $range_up_mv"
  echo "range_down_mv = $&range_down_mv"
end
.endc
.end
