Stavra ladder_alone: every code step of the ladder with HALF low

.include ../../cells/stavra_ladder.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8

* SUPPLY
vsupply vdd 0 {vdd}

* CORE STAND-IN
* VX at tt behind the core's closed-loop output impedance. 546 Ohm is |v(vx)/i| for a
* 1 A AC current into VX of the schematic bias, core and ladder at 0.1 Hz to 10 Hz, tt.
vcore vx_src 0 0.845
rcore vx_src vx 546

* CODE DRIVERS
* The buf_2 drivers of the top, fed from 50 Ohm sources
vcode4 code4_src 0 0
vcode3 code3_src 0 0
vcode2 code2_src 0 0
vcode1 code1_src 0 0
vcode0 code0_src 0 0
vhalf half_src 0 0
rcode4 code4_src code4_in 50
rcode3 code3_src code3_in 50
rcode2 code2_src code2_in 50
rcode1 code1_src code1_in 50
rcode0 code0_src code0_in 50
rhalf half_src half_in 50
xdrv4 code4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xdrv3 code3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xdrv2 code2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xdrv1 code1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xdrv0 code0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xdrvh half_in 0 0 vdd vdd half sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xladder vdd 0 vx vtap code4 code3 code2 code1 code0 half stavra_ladder

* NEXT STAGE
* The buffer's input device XPIP with its tail at VDD, and the route to the buffer
xpip_load vdd vtap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xroute vtap 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

.control
save vtap vdd
* Taps are printed, not echoed, which would round them to six digits
set numdgt = 9
op
let high = v(vdd)
set high = "$&high"

* Each op makes a new plot, so the code is a shell variable
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level0 = $high * ($code - 2 * floor($code / 2))
  let level1 = $high * (floor($code / 2) - 2 * floor($code / 4))
  let level2 = $high * (floor($code / 4) - 2 * floor($code / 8))
  let level3 = $high * (floor($code / 8) - 2 * floor($code / 16))
  let level4 = $high * floor($code / 16)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  alter vcode4 dc = $&level4
  op
  let tap_v = v(vtap)
  print tap_v
end
.endc

.end
