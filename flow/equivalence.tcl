# ROUTED NETLIST
yosys read_liberty -ignore_miss_func $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
yosys read_verilog $::env(NETLIST)
yosys hierarchy -top stavra_trim
yosys flatten
yosys rename stavra_trim gate

# RTL
yosys read_slang rtl/stavra_trim.sv --top stavra_trim
yosys proc
yosys rename stavra_trim gold

# BOUNDED PROOF
# Two cycles of reset bring both sides to a known state. The 38 cycles after
# them hold a whole search and shift-out with room to spare.
yosys async2sync
yosys opt_clean
yosys miter -equiv -flatten -make_outputs -ignore_gold_x gold gate miter
yosys hierarchy -top miter
yosys opt -fast
yosys sat -verify -seq 40 -set-at 1 in_rst_n 0 -set-at 2 in_rst_n 0 -set-init-zero -prove-skip 2 -prove trigger 0 miter
