Stavra supply monitor: VDD ramped down to 0.8 V and back at 10 mV/us

.include ../../cells/stavra_analog.spice
.include trim_logic.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vforce=0.6
.param code=16
.param vbottom=0.8
.param slope=10k
.param t_down=150u
.param t_bottom={t_down + (vdd - vbottom) / slope}
.param t_up={t_bottom + (vdd - vbottom) / slope}
.param t_stop={t_up + 100u}
.csparam t_down={t_down}
.csparam t_bottom={t_bottom}
.csparam t_up={t_up}
.csparam t_stop={t_stop}

* TRIM LEVELS
.param bit4={floor(code / 16)}
.param bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit0={code - 2 * floor(code / 2)}

* SUPPLY AND PINS
* Each TRIM bit is tied through 50 Ohm to the supply source or to ground. The open side
* takes 1 TOhm, so that one deck covers every code.
vsupply vdd_src 0 pwl(0 0 10u {vdd} {t_down} {vdd} {t_bottom} {vbottom} {t_up} {vdd})
rsupply vdd_src vdd 1
ren vdd_src pin_en 50
vforce_src force_src 0 {vforce}
rforce force_src vforce 1k
vlow low_src 0 0
rlow low_src pin_low 50
rhigh vdd_src pin_high 50
rtrim4h vdd_src trim4 {bit4 > 0.5 ? 50 : 1T}
rtrim4l trim4 0 {bit4 > 0.5 ? 1T : 50}
rtrim3h vdd_src trim3 {bit3 > 0.5 ? 50 : 1T}
rtrim3l trim3 0 {bit3 > 0.5 ? 1T : 50}
rtrim2h vdd_src trim2 {bit2 > 0.5 ? 50 : 1T}
rtrim2l trim2 0 {bit2 > 0.5 ? 1T : 50}
rtrim1h vdd_src trim1 {bit1 > 0.5 ? 50 : 1T}
rtrim1l trim1 0 {bit1 > 0.5 ? 1T : 50}
rtrim0h vdd_src trim0 {bit0 > 0.5 ? 50 : 1T}
rtrim0l trim0 0 {bit0 > 0.5 ? 1T : 50}

* DEVICE UNDER TEST
xlogic pin_low pin_high pin_low trim4 trim3 trim2 trim1 trim0 comp pin_en
+ code4 code3 code2 code1 code0 half comp_en sdo done stavra_logic
xanalog vdd 0 vref vforce pin_low comp_en code4 code3 code2 code1 code0 half comp pin_en stavra_analog
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1
cload vref 0 10p

.control
save v(vref) v(vdd) v(xanalog.vdd_ok)
tran 20n $&t_stop 0 50n
wrdata monitor.dat v(vref) v(vdd) v(xanalog.vdd_ok)
echo "down_s = $&t_down"
echo "bottom_s = $&t_bottom"
echo "up_s = $&t_up"
echo "stop_s = $&t_stop"
.endc
.end
