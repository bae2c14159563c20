Stavra modes: supply current in normal mode, test mode, held by the monitor and powered down

.include ../../cells/stavra_analog.spice
.include trim_logic.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vforce=0.6
.param vheld=1.38
.param period=10u
.param t_test=122.5u
.param t_test_off=272.5u
.param t_dip=300u
.param t_back=400u
.param t_off=450u
.param t_stop=1000u
.csparam vheld={vheld}
.csparam t_stop={t_stop}

* SUPPLY AND TESTER
* One run through the four modes, each current averaged over 40 us to 100 us of it: normal
* mode with CLK stopped (60 us to 100 us), test mode in the search (160 us to 245 us,
* COMP_EN high), VDD at VHELD below the monitor's trip level (360 us to 400 us),
* and EN low in power-down, from 110 us to 150 us after EN falls (560 us to 600 us) and
* from 450 us to 550 us after it (900 us to 1000 us), because the current is still falling
* 150 us after EN falls. VHELD is 40 mV below the lowest trip level of the
* CI runs.
vsupply vdd_src 0 pwl(0 0 10u {vdd} {t_dip} {vdd} {t_dip+1u} {vheld} {t_back} {vheld}
+ {t_back+1u} {vdd})
rsupply vdd_src vdd 1
ven en_src 0 pwl(0 0 10u {vdd} {t_off} {vdd} {t_off+5n} 0)
ren en_src pin_en 50
vforce_src force_src 0 {vforce}
rforce force_src vforce 1k
cforce vforce 0 2p

* CLK runs from 100 us to 280 us: the second pulse source, 18 periods later and inverted,
* cancels the first. RST_N rises at 20 us, TEST is high from T_TEST to T_TEST_OFF.
vclk clk_src clk_stop pulse(0 {vdd} 100u 5n 5n {period/2-5n} {period})
vclk_stop clk_stop 0 pulse(0 {-vdd} 280u 5n 5n {period/2-5n} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 20u 0 20.005u {vdd})
rrst rst_src rst_n 50
vtest test_src 0 pwl(0 0 {t_test} 0 {t_test+5n} {vdd} {t_test_off} {vdd} {t_test_off+5n} 0)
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
save i(vsupply) v(vref) v(vdd) v(comp_en) v(xanalog.vdd_ok)
tran 20n $&t_stop 0 100n
wrdata modes.dat v(vref) v(vdd) i(vsupply) v(comp_en) v(xanalog.vdd_ok)
meas tran normal_avg avg i(vsupply) from=60u to=100u
meas tran test_avg avg i(vsupply) from=160u to=245u
meas tran held_avg avg i(vsupply) from=360u to=400u
meas tran early_avg avg i(vsupply) from=560u to=600u
meas tran off_avg avg i(vsupply) from=900u to=1000u
meas tran comp_en_low min v(comp_en) from=160u to=245u
meas tran vdd_ok_high max v(xanalog.vdd_ok) from=360u to=400u
meas tran vref_normal find v(vref) at=100u
meas tran vref_held max v(vref) from=360u to=400u
meas tran vref_off max v(vref) from=560u to=1000u
let idd_normal_ua = -normal_avg * 1e6
let idd_test_ua = -test_avg * 1e6
let idd_held_ua = -held_avg * 1e6
let idd_off_early_na = -early_avg * 1e9
let idd_off_na = -off_avg * 1e9
let vref_normal_mv = vref_normal * 1000
let vref_held_mv = vref_held * 1000
let vref_off_mv = vref_off * 1000
echo "vheld_v = $&vheld"
echo "idd_normal_ua = $&idd_normal_ua"
echo "idd_test_ua = $&idd_test_ua"
echo "idd_held_ua = $&idd_held_ua"
echo "idd_off_early_na = $&idd_off_early_na"
echo "idd_off_na = $&idd_off_na"
echo "comp_en_lowest_v = $&comp_en_low"
echo "vdd_ok_highest_v = $&vdd_ok_high"
echo "vref_normal_mv = $&vref_normal_mv"
echo "vref_held_mv = $&vref_held_mv"
echo "vref_off_mv = $&vref_off_mv"
.endc
.end
