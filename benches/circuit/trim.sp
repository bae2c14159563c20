Stavra trim: power-up, code sweep in normal mode, on-chip search and shift-out

.include ../../cells/stavra_analog.spice
.include trim_logic.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vforce=0.6
.param period=10u
.param dwell=15u
.param t_sweep=100u
.param t_test=587u
.csparam vforce={vforce}
.csparam vdd={vdd}
.csparam period={period}
.csparam dwell={dwell}
.csparam t_sweep={t_sweep}

* SUPPLY AND TESTER
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
ren vdd_src pin_en 50
vforce_src force_src 0 {vforce}
rforce force_src vforce 1k
cforce vforce 0 2p

vclk clk_src 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 20u 0 20.005u {vdd})
rrst rst_src rst_n 50
vtest test_src 0 pwl(0 0 {t_test} 0 {t_test+5n} {vdd})
rtest test_src test 50

* Normal-mode code sweep: TRIM counts 0 to 31, one code per dwell, then rests at 0.
vtrim0 trim0_src 0 pulse(0 {vdd} {t_sweep+dwell} 5n 5n {dwell-5n} {2*dwell} 16)
vtrim1 trim1_src 0 pulse(0 {vdd} {t_sweep+2*dwell} 5n 5n {2*dwell-5n} {4*dwell} 8)
vtrim2 trim2_src 0 pulse(0 {vdd} {t_sweep+4*dwell} 5n 5n {4*dwell-5n} {8*dwell} 4)
vtrim3 trim3_src 0 pulse(0 {vdd} {t_sweep+8*dwell} 5n 5n {8*dwell-5n} {16*dwell} 2)
vtrim4 trim4_src 0 pulse(0 {vdd} {t_sweep+16*dwell} 5n 5n {16*dwell-5n} {32*dwell} 1)
rtrim0 trim0_src trim0 50
rtrim1 trim1_src trim1 50
rtrim2 trim2_src trim2 50
rtrim3 trim3_src trim3 50
rtrim4 trim4_src trim4 50

* DEVICE UNDER TEST
xlogic clk rst_n test trim4 trim3 trim2 trim1 trim0 comp pin_en
+ code4 code3 code2 code1 code0 half comp_en sdo done stavra_logic
xanalog vdd 0 vref vforce clk comp_en code4 code3 code2 code1 code0 half comp pin_en stavra_analog
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1
cload vref 0 10p

.control
save v(vref) v(sdo) v(done) v(comp_en)
tran 20n 785u 0 100n
wrdata trim.dat v(vref) v(sdo) v(done) v(comp_en)
echo "sweep_s = $&t_sweep"
echo "dwell_s = $&dwell"
echo "period_s = $&period"
echo "vforce_v = $&vforce"
echo "vdd_v = $&vdd"
echo "stop_s = 785e-6"
.endc
.end
