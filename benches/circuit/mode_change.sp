Stavra mode change: a whole search, then EN dropped in a later search and raised with TEST high

.include ../../cells/stavra_analog.spice
.include trim_logic.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vforce=0.6
.param period=10u
.param t_first=32.5u
.param t_second=252.5u
.param t_off=302.5u
.param t_on=332.5u
.param t_stop=540u
.csparam vdd={vdd}
.csparam period={period}
.csparam t_off={t_off}
.csparam t_on={t_on}
.csparam t_stop={t_stop}

* SUPPLY AND TESTER
* TEST stays low for three periods between the searches, so that the logic is back in
* its idle state and DONE does not show the old result when TEST rises again. EN falls
* in the second trial of the second search and rises 30 us later with TEST still high.
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
ven en_src 0 pwl(0 0 10u {vdd} {t_off} {vdd} {t_off+5n} 0 {t_on} 0 {t_on+5n} {vdd})
ren en_src pin_en 50
vforce_src force_src 0 {vforce}
rforce force_src vforce 1k
cforce vforce 0 2p

vclk clk_src 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 20u 0 20.005u {vdd})
rrst rst_src rst_n 50
vtest test_src 0 pwl(0 0 {t_first} 0 {t_first+5n} {vdd} {t_second-3*period} {vdd}
+ {t_second-3*period+5n} 0 {t_second} 0 {t_second+5n} {vdd})
rtest test_src test 50

* Fuses at mid code
vlow low_src 0 0
rlow low_src pin_low 50
rhigh vdd_src pin_high 50

* DEVICE UNDER TEST
xlogic clk rst_n test pin_high pin_low pin_low pin_low pin_low comp pin_en
+ code4 code3 code2 code1 code0 half comp_en sdo done stavra_logic
xanalog vdd 0 vref vforce clk comp_en code4 code3 code2 code1 code0 half comp pin_en stavra_analog
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1
cload vref 0 10p

.control
save v(vref) v(sdo) v(done)
tran 20n $&t_stop 0 100n
wrdata mode_change.dat v(vref) v(sdo) v(done)
echo "period_s = $&period"
echo "vdd_v = $&vdd"
echo "en_fall_s = $&t_off"
echo "en_rise_s = $&t_on"
echo "stop_s = $&t_stop"
.endc
.end
