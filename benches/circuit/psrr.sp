Stavra DC supply rejection at VREF in normal mode

.include ../../cells/stavra_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vforce=0.6

* SUPPLY AND PINS
* d_cosim does not evaluate in an operating point, so the code drivers take the
* TRIM levels straight from the pins. CODE follows TRIM combinationally in normal mode.
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
ren vdd_src pin_en 50
vforce_src force_src 0 {vforce}
rforce force_src vforce 1k
vcode4 code4_src 0 {vdd}
vcode_low code_low_src 0 0
rcode4 code4_src code4 50
rcode_low code_low_src code_low 50

* DEVICE UNDER TEST
xanalog vdd 0 vref vforce code_low code_low code4 code_low code_low code_low code_low
+ code_low comp pin_en stavra_analog

* The soft-start ramp and the hold charge from current sources, so the operating point
* starts the solver with both at VDD, where every transient leaves them.
.nodeset v(xanalog.xbuffer.ramp)={vdd} v(xanalog.xbuffer.hold)={vdd}
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1
cload vref 0 10p

.control
save v(vref) v(vdd_src)
* Vectors belong to the plot of their analysis, so values carried across
* analyses are kept in shell variables.
op
let vdd_low = v(vdd_src) - 0.05
let vdd_high = v(vdd_src) + 0.05
set supply_low = "$&vdd_low"
set supply_high = "$&vdd_high"
alter vsupply dc = $supply_low
op
let vref_now = v(vref)
set vref_low = "$&vref_now"
alter vsupply dc = $supply_high
op
let vref_high = v(vref)
echo "vdd_low_v = $supply_low"
echo "vdd_high_v = $supply_high"
echo "vref_low_v = $vref_low"
echo "vref_high_v = $&vref_high"
.endc
.end
