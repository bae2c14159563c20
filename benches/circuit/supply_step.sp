Stavra supply step: VREF through a 0.2 V step of VDD with 1 us edges, and back

.include ../../cells/stavra_analog.spice
.include trim_logic.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vforce=0.6
.param cload=20p
.param t_away=150u
.param t_back=250u
.param t_stop=350u
* The step goes up from the low and typical supplies and down from 2.0 V, so VDD never
* leaves 1.6 V to 2.0 V.
.param vstep={vdd < 1.9 ? 0.2 : -0.2}
.csparam t_away={t_away}
.csparam t_back={t_back}
.csparam t_stop={t_stop}

* SUPPLY AND PINS
* Every block, the drivers and the fused TRIM bits hang on the one supply node behind 1 Ohm.
* TRIM sits at mid code, TEST and CLK stay low.
vsupply vdd_src 0 pwl(0 0 10u {vdd} {t_away} {vdd} {t_away+1u} {vdd+vstep} {t_back} {vdd+vstep} {t_back+1u} {vdd})
rsupply vdd_src vdd 1
ren vdd_src pin_en 50
vforce_src force_src 0 {vforce}
rforce force_src vforce 1k
vlow low_src 0 0
rlow low_src pin_low 50
rhigh vdd_src pin_high 50

* DEVICE UNDER TEST
xlogic pin_low pin_high pin_low pin_high pin_low pin_low pin_low pin_low comp pin_en
+ code4 code3 code2 code1 code0 half comp_en sdo done stavra_logic
xanalog vdd 0 vref vforce pin_low comp_en code4 code3 code2 code1 code0 half comp pin_en stavra_analog
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1
cload vref 0 {cload}

.control
save v(vref) v(vdd)
tran 10n $&t_stop 0 20n
wrdata supply_step.dat v(vref) v(vdd)
echo "edge_away_s = $&t_away"
echo "edge_back_s = $&t_back"
echo "stop_s = $&t_stop"
.endc
.end
