Stavra supply_step_tap: ladder tap and VX against a 0.2 V supply step, bias, core and ladder alone

.include ../../cells/stavra_bias.spice
.include ../../cells/stavra_core.spice
.include ../../cells/stavra_ladder.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8

* SUPPLY STEP
* Up by 0.2 V where the corner leaves room below 2.0 V, down by 0.2 V at 2.0 V
.param step = {vdd < 1.9 ? 0.2 : -0.2}
.param t_away=20u t_back=100u t_stop=180u
.csparam t_away={t_away}
.csparam t_stop={t_stop}
vsupply vdd_src 0 pwl(0 {vdd} {t_away} {vdd} {t_away+1u} {vdd + step} {t_back} {vdd + step} {t_back+1u} {vdd})
rsupply vdd_src vdd 1
ren vdd_src pin_en 50

* DEVICE UNDER TEST
xbias vdd 0 ib_core ib_buf ib_comp vdd_filtered pin_en stavra_bias
xcore vdd 0 ib_core vx vx stavra_core
xladder vdd_filtered 0 vx vtap code4 code3 code2 code1 code0 half stavra_ladder
cw_vx vx 0 20f $ wire estimate
cw_vtap vtap 0 10f $ wire estimate

* MID CODE
* CODE = 10000 with HALF low, from the code drivers on the filtered rail. The trim logic's
* outputs swing to VDD, so the input of the CODE4 driver follows the step.
xdrv4 vdd 0 0 vdd_filtered vdd_filtered code4 sky130_fd_sc_hd__buf_2
xdrv3 0 0 0 vdd_filtered vdd_filtered code3 sky130_fd_sc_hd__buf_2
xdrv2 0 0 0 vdd_filtered vdd_filtered code2 sky130_fd_sc_hd__buf_2
xdrv1 0 0 0 vdd_filtered vdd_filtered code1 sky130_fd_sc_hd__buf_2
xdrv0 0 0 0 vdd_filtered vdd_filtered code0 sky130_fd_sc_hd__buf_2
xdrvh 0 0 0 vdd_filtered vdd_filtered half sky130_fd_sc_hd__buf_2

* NEIGHBOUR LOADS
* The buffer's input device loads the tap with its gate. Its source and well are held at
* their level, because what the buffer itself couples into the tap is the buffer's share.
vpair pair_src 0 {0.6 + 0.3}
xgate pair_src vtap pair_src pair_src sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xref_buf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_comp ib_comp ib_comp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save vtap vx vdd
tran 10n $&t_stop 0 10n
wrdata supply_step_tap.dat v(vtap) v(vx) v(vdd)
echo "edge_away_s = $&t_away"
echo "stop_s = $&t_stop"
.endc

.end
