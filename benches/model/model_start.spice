* SUPPLIES AND INPUTS
* Two copies of the bias and buffer see a 10 us and a 40 us ramp, so that the start supply
* and the bias delay separate. EN of the first copy falls at 150 us and rises again at
* 180 us, both with 5 ns edges.
vsupply_a vdd_src_a 0 pwl(0 0 10u {vdd})
rsupply_a vdd_src_a vdd_a 1
ven_a en_src_a 0 pwl(0 0 10u {vdd} 150u {vdd} 150.005u 0 180u 0 180.005u {vdd})
ren_a en_src_a pin_en_a 50
vvx_a vx_src_a 0 pwl(0 0 10u 0.845)
rvx_a vx_src_a vx_a 10k
vsupply_b vdd_src_b 0 pwl(0 0 40u {vdd})
rsupply_b vdd_src_b vdd_b 1
ren_b vdd_src_b pin_en_b 50
vvx_b vx_src_b 0 pwl(0 0 40u 0.845)
rvx_b vx_src_b vx_b 10k
vtap_src tap_src 0 0.6
rtap_a tap_src vtap_a 250k
rtap_b tap_src vtap_b 250k
vlow low_src 0 0
rlow low_src pin_low 50
vforce_src force_src 0 0.6
rforce force_src vforce 1k

* BIAS AND BUFFER, 10 US RAMP
xbias_a vdd_a 0 ib_core_a ib_buf_a ib_comp_a vdd_filtered_a pin_en_a stavra_bias
xbuffer_a vdd_a 0 ib_buf_a vtap_a vref_a vref_a vx_a pin_en_a vdd_ok_a stavra_buffer
xref_core_a ib_core_a ib_core_a vdd_a vdd_a sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcomp_a vdd_a 0 ib_comp_a vforce vref_a pin_low pin_low comp_a pin_en_a stavra_comparator
cload_a vref_a 0 10p

* BIAS AND BUFFER, 40 US RAMP
xbias_b vdd_b 0 ib_core_b ib_buf_b ib_comp_b vdd_filtered_b pin_en_b stavra_bias
xbuffer_b vdd_b 0 ib_buf_b vtap_b vref_b vref_b vx_b pin_en_b vdd_ok_b stavra_buffer
xref_core_b ib_core_b ib_core_b vdd_b vdd_b sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcomp_b vdd_b 0 ib_comp_b vforce vref_b pin_low pin_low comp_b pin_en_b stavra_comparator
cload_b vref_b 0 10p

.control
save v(vref_a) v(vref_b)
tran 10n 230u 0 50n
wrdata model_start.dat v(vref_a) v(vref_b)
echo "en_fall_s = 150e-6"
echo "en_rise_s = 180e-6"
echo "stop_s = 230e-6"

* VREF follows part of the supply early in the ramp, before the hold stage can act, so the
* times are those of the last crossings before EN falls.
meas tran final_a avg v(vref_a) from=130u to=150u
meas tran final_b avg v(vref_b) from=130u to=150u
let level_a10 = 0.1 * final_a
let level_b10 = 0.1 * final_b
let level_20 = 0.2 * final_a
let level_80 = 0.8 * final_a
let level_90 = 0.9 * final_a
let level_99 = 0.99 * final_a
meas tran rise_a10 when v(vref_a)=$&level_a10 rise=last to=150u
meas tran rise_b10 when v(vref_b)=$&level_b10 rise=last
meas tran rise_20 when v(vref_a)=$&level_20 rise=last to=150u
meas tran rise_80 when v(vref_a)=$&level_80 rise=last to=150u
meas tran rise_90 when v(vref_a)=$&level_90 rise=last to=150u
meas tran rise_99 when v(vref_a)=$&level_99 rise=last to=150u
echo "final_a = $&final_a"
echo "rise_a10 = $&rise_a10"
echo "rise_b10 = $&rise_b10"
echo "rise_20 = $&rise_20"
echo "rise_80 = $&rise_80"
echo "rise_90 = $&rise_90"
echo "rise_99 = $&rise_99"
.endc
