* d_cosim runs the RTL in Icarus. Bridges get explicit delays because XSPICE
* otherwise adds 1 ns of its own on every edge. The input bridge has one threshold:
* between two thresholds it reports an unknown, and Icarus counts 0 to x and x to 1
* as two rising clock edges.
.model trim_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/stavra_trim_cosim.vvp"]
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

.subckt stavra_logic CLK RST_N TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP EN
+ CODE4 CODE3 CODE2 CODE1 CODE0 HALF COMP_EN SDO DONE
ain [CLK RST_N TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP EN]
+ [d_clk d_rst_n d_test d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_comp d_en] logic_in
artl [d_clk d_rst_n d_test d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_comp d_en]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_comp_en d_sdo d_done] trim_rtl
aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_comp_en d_sdo d_done]
+ [CODE4 CODE3 CODE2 CODE1 CODE0 HALF COMP_EN SDO DONE] logic_out
.ends stavra_logic
