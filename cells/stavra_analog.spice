
.include stavra_bias.spice
.include stavra_core.spice
.include stavra_ladder.spice
.include stavra_buffer.spice
.include stavra_comparator.spice

.subckt stavra_analog VDD VSS VREF VFORCE CLK COMP_EN CODE4 CODE3 CODE2 CODE1 CODE0 HALF COMP EN

* BIAS AND CORE
* The ladder's VDD port feeds only its inverters and switch wells, so it takes the bias's
* filtered rail. A 0.2 V supply edge on them moved the tap by 9 mV.
xbias VDD VSS ib_core ib_buf ib_comp vdd_filtered EN stavra_bias
xcore VDD VSS ib_core vx vx stavra_core
xladder vdd_filtered VSS vx vtap code4_b code3_b code2_b code1_b code0_b half_b stavra_ladder

* OUTPUT BUFFER
xbuffer VDD VSS ib_buf vtap VREF VREF vx EN vdd_ok stavra_buffer

* TRIM COMPARATOR
xcomp VDD VSS ib_comp VFORCE VREF clk_b comp_en_b COMP EN stavra_comparator

* LOGIC DRIVERS
* The trim logic sits away from the ladder, so its outputs are rebuffered beside the mux to
* give the switches clean edges. The code drivers share the ladder's filtered rail, because
* their high outputs hold half of the tree's gates. The comparator's drivers stay on VDD,
* to keep clock edges off that rail.
xdrv4 CODE4 VSS VSS vdd_filtered vdd_filtered code4_b sky130_fd_sc_hd__buf_2
xdrv3 CODE3 VSS VSS vdd_filtered vdd_filtered code3_b sky130_fd_sc_hd__buf_2
xdrv2 CODE2 VSS VSS vdd_filtered vdd_filtered code2_b sky130_fd_sc_hd__buf_2
xdrv1 CODE1 VSS VSS vdd_filtered vdd_filtered code1_b sky130_fd_sc_hd__buf_2
xdrv0 CODE0 VSS VSS vdd_filtered vdd_filtered code0_b sky130_fd_sc_hd__buf_2
xdrvh HALF VSS VSS vdd_filtered vdd_filtered half_b sky130_fd_sc_hd__buf_2
xdrve COMP_EN VSS VSS VDD VDD comp_en_b sky130_fd_sc_hd__buf_2
xdrvc CLK VSS VSS VDD VDD clk_b sky130_fd_sc_hd__buf_2

* WIRE ESTIMATES
cw_vx vx VSS 20f
cw_vtap vtap VSS 10f
cw_vref VREF VSS 30f
cw_force VFORCE VSS 20f
cw_clk clk_b VSS 15f

.ends stavra_analog
