Stavra supply current in normal mode with no load

.include ../../cells/stavra_analog.spice
.include trim_logic.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vforce=0.6

* SUPPLY AND PINS
* Normal mode: TEST and CLK low, TRIM at mid code, VFORCE left at the tester level.
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
ren vdd_src pin_en 50
vforce_src force_src 0 {vforce}
rforce force_src vforce 1k
vlow low_src 0 0
rlow low_src pin_low 50
vhigh high_src 0 pwl(0 0 10u {vdd})
rhigh high_src pin_high 50

* DEVICE UNDER TEST
xlogic pin_low pin_high pin_low pin_high pin_low pin_low pin_low pin_low comp pin_en
+ code4 code3 code2 code1 code0 half comp_en sdo done stavra_logic
xanalog vdd 0 vref vforce pin_low comp_en code4 code3 code2 code1 code0 half comp pin_en stavra_analog
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1

.control
save i(vsupply) v(vref)
tran 20n 200u 0 200n
meas tran supply_avg avg i(vsupply) from=150u to=200u
meas tran vref_settled find v(vref) at=200u
let idd_ua = -supply_avg * 1e6
let vref_idle_mv = vref_settled * 1000
echo "idd_ua = $&idd_ua"
echo "vref_idle_mv = $&vref_idle_mv"
.endc
.end
