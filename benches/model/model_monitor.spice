* SUPPLY AND PINS
* The monitor bench's ramp rate, 10 mV/us, from the corner level to 1.2 V and back: the
* monitor bench goes on to 0.8 V, but the levels lie near 1.4 V.
* TRIM comes straight from the pins at code 16.
.param slope=10k
.param vbottom=1.2
.param t_down=50u
.param t_bottom={t_down + (vdd - vbottom) / slope}
.param t_up={t_bottom + (vdd - vbottom) / slope}
.param t_stop={t_up + 40u}
.csparam vbottom={vbottom}
.csparam t_down={t_down}
.csparam t_bottom={t_bottom}
.csparam t_up={t_up}
.csparam t_stop={t_stop}
vsupply vdd_src 0 pwl(0 0 10u {vdd} {t_down} {vdd} {t_bottom} {vbottom} {t_up} {vdd})
rsupply vdd_src vdd 1
ren vdd_src pin_en 50
vforce_src force_src 0 0.6
rforce force_src vforce 1k
vlow low_src 0 0
rlow low_src pin_low 50
rhigh vdd_src pin_high 50

* WHOLE ANALOG
xanalog vdd 0 vref vforce pin_low pin_low pin_high pin_low pin_low pin_low pin_low
+ pin_low comp pin_en stavra_analog
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1
cload vref 0 20p

.control
save v(vref) v(vdd) v(xanalog.vdd_ok)
tran 20n $&t_stop 0 50n
wrdata model_monitor.dat v(vref) v(vdd) v(xanalog.vdd_ok)
echo "down_s = $&t_down"
echo "bottom_s = $&t_bottom"
echo "bottom_v = $&vbottom"
echo "up_s = $&t_up"
echo "stop_s = $&t_stop"
.endc
