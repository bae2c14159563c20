* SUPPLY AND PINS
* The fused TRIM levels come from the supply, so the high pins follow the sweep.
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
ren vdd_src pin_en 50
vforce_src force_src 0 0.6
rforce force_src vforce 1k
vlow low_src 0 0
rlow low_src pin_low 50
@CODE_PINS@

* DEVICE UNDER TEST
xanalog vdd 0 vref vforce pin_low pin_low code4 code3 code2 code1 code0 pin_low comp pin_en stavra_analog

* The soft-start ramp and the hold charge from current sources, so the operating point
* starts the solver with both at VDD, where every transient leaves them.
.nodeset v(xanalog.xbuffer.ramp)={vdd} v(xanalog.xbuffer.hold)={vdd}
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1
cload vref 0 10p

.control
save v(vref)
dc vsupply 1.6 2.0 0.01
wrdata vref_supply.dat v(vref)
meas dc vref_min min v(vref)
meas dc vref_max max v(vref)
meas dc vref_at_low find v(vref) at=1.6
meas dc vref_at_high find v(vref) at=2.0
let vref_min_mv = vref_min * 1000
let vref_max_mv = vref_max * 1000
let vref_slope_mv_per_v = (vref_at_high - vref_at_low) / 0.4 * 1000
echo "vref_min_mv = $&vref_min_mv"
echo "vref_max_mv = $&vref_max_mv"
echo "vref_slope_mv_per_v = $&vref_slope_mv_per_v"
.endc
