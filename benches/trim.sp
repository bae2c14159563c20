Stavra trim: power-up, code sweep in normal mode, on-chip search and shift-out

.include ../cells/stavra_analog.spice
.include trim_logic.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vforce=0.6
.param period=10u
.param dwell=15u
.param t_sweep=100u
.param t_test=587u
.csparam vforce={vforce}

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

* Normal-mode sweep, best code nearest the forced level
let dwell = 15u
let t_sweep = 100u
let vref_code = vector(32)
let code = 0
let best_code = 0
let best_error = 1
while code < 32
  let t_read = t_sweep + (code + 1) * dwell - 200n
  meas tran tap_vref find v(vref) at=$&t_read
  let vref_code[code] = tap_vref
  if abs(tap_vref - vforce) lt best_error
    let best_error = abs(tap_vref - vforce)
    let best_code = code
  end
  let code = code + 1
end

* The reads are timed from COMP_EN and DONE as a tester times them, so a TEST edge at
* any CLK phase is read right. The first decision falls 1.5 periods after COMP_EN rises,
* and every trial takes two periods.
meas tran t_enable when v(comp_en)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
let residual_max = 0
let trial = 0
while trial < 5
  let t_decide = t_enable + 15u + trial * 20u
  let t_end = t_decide + 4.9u
  meas tran v_decide find v(vref) at=$&t_decide
  meas tran v_end find v(vref) at=$&t_end
  let residual = abs(v_decide - v_end)
  if residual gt residual_max
    let residual_max = residual
  end
  let trial = trial + 1
end

* Shift-out: SDO carries bits 4 to 0 from the edge after DONE, sampled on falling edges
let found_code = 0
let bit = 0
while bit < 5
  let t_sample = t_done + 15u + bit * 10u
  meas tran sdo_level find v(sdo) at=$&t_sample
  let found_code = 2 * found_code + (sdo_level gt 0.9)
  let bit = bit + 1
end
meas tran done_level find v(done) at=760u
meas tran vref_final find v(vref) at=780u

let vref_mv = vref_final * 1000
let vref_untrimmed_mv = vref_code[16] * 1000
let code_error_lsb = abs(found_code - best_code)
let settle_residual_mv = residual_max * 1000
let done_v = done_level
echo "vref_mv = $&vref_mv"
echo "vref_untrimmed_mv = $&vref_untrimmed_mv"
echo "code_error_lsb = $&code_error_lsb"
echo "found_code = $&found_code"
echo "best_code = $&best_code"
echo "settle_residual_mv = $&settle_residual_mv"
echo "done_v = $&done_v"
.endc
.end
