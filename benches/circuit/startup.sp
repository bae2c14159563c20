Stavra start-up: VREF through a supply ramp and after it

.include ../../cells/stavra_analog.spice
.include trim_logic.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vforce=0.6
.param t_ramp=10u
.csparam t_ramp={t_ramp}

* SUPPLY AND PINS
* The pins rise with the supply. TRIM sits at mid code and TEST and CLK stay low.
* The startup rows run the default 10 us ramp. Other ramps are set with --at t_ramp=1m.
vsupply vdd_src 0 pwl(0 0 {t_ramp} {vdd})
rsupply vdd_src vdd 1
ren vdd_src pin_en 50
vforce_src force_src 0 {vforce}
rforce force_src vforce 1k
vlow low_src 0 0
rlow low_src pin_low 50
vhigh high_src 0 pwl(0 0 {t_ramp} {vdd})
rhigh high_src pin_high 50

* DEVICE UNDER TEST
xlogic pin_low pin_high pin_low pin_high pin_low pin_low pin_low pin_low comp pin_en
+ code4 code3 code2 code1 code0 half comp_en sdo done stavra_logic
xanalog vdd 0 vref vforce pin_low comp_en code4 code3 code2 code1 code0 half comp pin_en stavra_analog
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1
cload vref 0 10p

.control
save v(vref) v(vdd)
let t_stop = t_ramp + 390u
tran 20n $&t_stop 0 100n
wrdata startup.dat v(vref) v(vdd)
echo "ramp_s = $&t_ramp"
echo "stop_s = $&t_stop"
.endc
.end
