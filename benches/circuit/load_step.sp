Stavra load step: VREF through a 0 to 100 uA load step with 100 ns edges, and back

.include ../../cells/stavra_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vforce=0.6
.param cload=20p
.param iload=100u
.param t_on=100u
.param t_off=140u
.param t_stop=180u
.csparam t_on={t_on}
.csparam t_off={t_off}
.csparam t_stop={t_stop}

* SUPPLY AND PINS
* The code drivers take TRIM straight from the pins at mid code, because no search runs here.
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
ren vdd_src pin_en 50
vforce_src force_src 0 {vforce}
rforce force_src vforce 1k
vlow low_src 0 0
rlow low_src pin_low 50
rhigh vdd_src pin_high 50

* DEVICE UNDER TEST
xanalog vdd 0 vref vforce pin_low pin_low pin_high pin_low pin_low pin_low pin_low
+ pin_low comp pin_en stavra_analog
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1
cload vref 0 {cload}

* LOAD
* The load's current source has its own output resistance.
iload vref 0 pwl(0 0 {t_on} 0 {t_on+100n} {iload} {t_off} {iload} {t_off+100n} 0)
rload vref 0 10meg

.control
save v(vref)
tran 10n $&t_stop 0 20n
wrdata load_step.dat v(vref)
echo "edge_on_s = $&t_on"
echo "edge_off_s = $&t_off"
echo "stop_s = $&t_stop"
.endc
.end
