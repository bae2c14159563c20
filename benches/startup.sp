Stavra start-up: VREF error 50 us after a 10 us supply ramp

.include ../cells/stavra_analog.spice
.include trim_logic.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vforce=0.6

* SUPPLY AND PINS
* The pins rise with the supply. TRIM sits at mid code and TEST and CLK stay low.
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vforce_src force_src 0 {vforce}
rforce force_src vforce 1k
vlow low_src 0 0
rlow low_src pin_low 50
vhigh high_src 0 pwl(0 0 10u {vdd})
rhigh high_src pin_high 50

* DEVICE UNDER TEST
xlogic pin_low pin_high pin_low pin_high pin_low pin_low pin_low pin_low comp
+ code4 code3 code2 code1 code0 half comp_en sdo done stavra_logic
xanalog vdd 0 vref vforce pin_low comp_en code4 code3 code2 code1 code0 half comp stavra_analog
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1
cload vref 0 10p

.control
save v(vref)
tran 20n 400u 0 100n
meas tran vref_60us find v(vref) at=60u
meas tran vref_final avg v(vref) from=380u to=400u
let settle_error_pct = abs(vref_60us - vref_final) / vref_final * 100
let vref_final_mv = vref_final * 1000
echo "settle_error_pct = $&settle_error_pct"
echo "vref_final_mv = $&vref_final_mv"
.endc
.end
