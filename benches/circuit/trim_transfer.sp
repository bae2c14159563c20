Stavra trim transfer: VREF at every code in normal mode

.include ../../cells/stavra_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8

* SUPPLY AND PINS
* d_cosim does not evaluate in an operating point, so the code drivers take the
* TRIM levels straight from the pins, which CODE follows in normal mode.
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
ren vdd_src pin_en 50
vforce_src force_src 0 0.6
rforce force_src vforce 1k
vtrim4 trim4_src 0 0
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
rtrim4 trim4_src code4 50
rtrim3 trim3_src code3 50
rtrim2 trim2_src code2 50
rtrim1 trim1_src code1 50
rtrim0 trim0_src code0 50
vlow low_src 0 0
rlow low_src pin_low 50

* DEVICE UNDER TEST
xanalog vdd 0 vref vforce pin_low pin_low code4 code3 code2 code1 code0 pin_low comp pin_en stavra_analog

* The soft-start ramp and the hold charge from current sources, so the operating point
* starts the solver with both at VDD, where every transient leaves them.
.nodeset v(xanalog.xbuffer.ramp)={vdd} v(xanalog.xbuffer.hold)={vdd}
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1
cload vref 0 10p

.control
save v(vref) v(vdd_src)
op
let level = v(vdd_src)
set high = "$&level"

* CODE SWEEP
* Each op opens a new plot, so the code is a shell variable.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level4 = floor($code / 16) * $high
  let level3 = (floor($code / 8) - 2 * floor($code / 16)) * $high
  let level2 = (floor($code / 4) - 2 * floor($code / 8)) * $high
  let level1 = (floor($code / 2) - 2 * floor($code / 4)) * $high
  let level0 = ($code - 2 * floor($code / 2)) * $high
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op
  let vref_mv = v(vref) * 1000
  echo "vref_mv_code$code = $&vref_mv"
end
.endc
.end
