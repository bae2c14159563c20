* SUPPLY AND PINS
* The supply step of the supply_step bench (0.2 V with 1 us edges, up and back, down and back
* from 2.0 V) with shorter dwells, then the load step of the load_step bench (0 to 100 uA
* with 100 ns edges, and back). TRIM comes straight from the pins at code 16.
.param vstep={vdd < 1.9 ? 0.2 : -0.2}
.param t_away=70u
.param t_back=110u
.param t_on=150u
.param t_off=180u
.param t_stop=210u
.param iload=100u
.csparam t_away={t_away}
.csparam t_back={t_back}
.csparam t_on={t_on}
.csparam t_off={t_off}
.csparam t_stop={t_stop}
.csparam iload={iload}
vsupply vdd_src 0 pwl(0 0 10u {vdd} {t_away} {vdd} {t_away+1u} {vdd+vstep} {t_back} {vdd+vstep} {t_back+1u} {vdd})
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
iload vref 0 pwl(0 0 {t_on} 0 {t_on+100n} {iload} {t_off} {iload} {t_off+100n} 0)
rload vref 0 10meg

.control
save v(vref) v(vdd)
tran 10n $&t_stop 0 20n
wrdata model_steps.dat v(vref) v(vdd)
echo "edge_away_s = $&t_away"
echo "edge_back_s = $&t_back"
echo "edge_on_s = $&t_on"
echo "edge_off_s = $&t_off"
echo "stop_s = $&t_stop"
echo "iload_a = $&iload"
.endc
