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
* TRIM levels straight from the pins. CLK, COMP_EN and HALF stay low. With ends=0 (the
* mismatch samples at tt) VREF at mid code (10000) is an operating point. With ends=1 the
* three levels come from a power-up as the trim bench's: VDD ramps in 10 us, and VREF is read
* at mid code at 99 us, at 11111 at 129 us and at 00000 at 159 us, the code stepping with
* 5 ns edges at 100 us and 130 us. At ss_cold the operating points at the end codes settled
* with the monitor holding the buffer off (VREF 0.13 mV, CI run of commit a5cbbf8).
vsupply vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
ren vdd_src pin_en 50
vforce_src force_src 0 {vforce}
rforce force_src vforce 1k
vcode4 code4_src 0 dc {vdd} pwl(0 0 10u {vdd} 130u {vdd} 130.005u 0)
vcode_rest code_rest_src 0 dc 0 pwl(0 0 100u 0 100.005u {vdd} 130u {vdd} 130.005u 0)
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

if $&ends > 0
  tran 20n 160u 0 100n
  meas tran vref_mid find v(vref) at=99u
  meas tran vref_top find v(vref) at=129u
  meas tran vref_bottom find v(vref) at=159u
  let vref_mv = vref_mid * 1000
  let range_up_mv = (vref_top - 0.6) * 1000
  let range_down_mv = (0.6 - vref_bottom) * 1000
  echo "vref_mv = $&vref_mv"
  echo "range_up_mv = $&range_up_mv"
  echo "range_down_mv = $&range_down_mv"
else
  op
  let vref_mv = v(vref) * 1000
  echo "vref_mv = $&vref_mv"
end
.endc
.end
