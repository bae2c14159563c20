Stavra brown-out: VREF after a dip of VDD

.include ../../cells/stavra_analog.spice
.include trim_logic.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vforce=0.6
.param vdip=0.5
.param cload=10p
.param t_low=10u
.param t_edge=1u
.param t_dip=100u
.param t_return={t_dip+2*t_edge+t_low}
.param t_stop={t_return+100u}
.csparam t_dip={t_dip}
.csparam t_return={t_return}
.csparam t_stop={t_stop}

* SUPPLY AND PINS
* Every block, the drivers and the fused TRIM bits hang on the one supply node behind 1 Ohm.
* VDD falls to the dip level in t_edge, stays there for t_low, and is back at t_return.
vsupply vdd_src 0 pwl(0 0 10u {vdd} {t_dip} {vdd} {t_dip+t_edge} {vdip} {t_dip+t_edge+t_low} {vdip} {t_return} {vdd})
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
tran 20n $&t_stop 0 50n
wrdata brownout.dat v(vref) v(vdd)
echo "dip_s = $&t_dip"
echo "return_s = $&t_return"
echo "stop_s = $&t_stop"
.endc
.end
