Stavra wake: supply current with EN low, then VREF after EN rises with VDD up

.include ../../cells/stavra_analog.spice
.include trim_logic.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vforce=0.6
.param t_ramp=10u
.param t_en=150u
.param t_stop=400u
.csparam t_en={t_en}
.csparam t_stop={t_stop}

* SUPPLY AND PINS
* VDD ramps with EN low, so the macro powers up straight into power-down. EN drives the
* analog blocks and the logic, and rises 140 us after the ramp with a 5 ns edge.
vsupply vdd_src 0 pwl(0 0 {t_ramp} {vdd})
rsupply vdd_src vdd 1
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+5n} {vdd})
ren en_src pin_en 50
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
save v(vref) v(vdd) i(vsupply)

* The idle current is averaged over the last 40 us before EN rises, 100 us after the ramp.
let off_from = t_en - 40u
let off_to = t_en
tran 20n $&t_stop 0 100n
wrdata wake.dat v(vref) v(vdd) i(vsupply)
echo "en_rise_s = $&t_en"
echo "off_from_s = $&off_from"
echo "off_to_s = $&off_to"
echo "stop_s = $&t_stop"
.endc
.end
