.param vforce=0.6
.param period=10u
.param t_test=87u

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
vlow low_src 0 0
rlow low_src pin_low 50

* DEVICE UNDER TEST
xlogic clk rst_n test pin_low pin_low pin_low pin_low pin_low comp pin_en
+ code4 code3 code2 code1 code0 half comp_en sdo done stavra_logic
xanalog vdd 0 vref vforce clk comp_en code4 code3 code2 code1 code0 half comp pin_en stavra_analog
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1
cload vref 0 10p

* TEST rises in the CLK-low half. Shift-out starts at 220 us, sampled on falling edges.
.control
save v(sdo) v(done)
tran 20n 270u 0 100n
let found_code = 0
let bit = 0
while bit < 5
  let t_sample = 225u + bit * 10u
  meas tran sdo_level find v(sdo) at=$&t_sample
  let found_code = 2 * found_code + (sdo_level gt 0.9)
  let bit = bit + 1
end
meas tran done_v find v(done) at=265u
echo "found_code = $&found_code"
echo "done_v = $&done_v"
.endc
