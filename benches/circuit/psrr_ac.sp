Stavra supply rejection from 10 Hz to 10 MHz at mid code

.include ../../cells/stavra_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vforce=0.6
.param cload=20p

* SUPPLY AND PINS
* The ripple rides on the supply source behind 1 Ohm, and the fused TRIM bits carry it too.
* d_cosim does not evaluate in an operating point, so the code drivers take TRIM from the pins.
vsupply vdd_src 0 dc {vdd} ac 1
rsupply vdd_src vdd 1
ren vdd_src pin_en 50
vforce_src force_src 0 {vforce}
rforce force_src vforce 1k
vlow low_src 0 0
rlow low_src pin_low 50
rhigh vdd_src pin_high 50

* DEVICE UNDER TEST
xanalog vdd 0 vref vforce pin_low pin_low pin_high pin_low pin_low pin_low pin_low
+ pin_low comp pin_en stavra_analog

* The soft-start ramp and the hold charge from current sources, so the operating point
* starts the solver with both at VDD, where every transient leaves them.
.nodeset v(xanalog.xbuffer.ramp)={vdd} v(xanalog.xbuffer.hold)={vdd}
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1
cload vref 0 {cload}

.control
save v(vref) v(vdd_src)

* OPERATING POINT
* The end of 200 us of transient after a 20 us supply ramp, the state that a power-up
* reaches. At ss_cold the DC iterations fail, and the default fallback (10 us of transient)
* stops before the monitor's delayed check has charged, which leaves the buffer held off;
* with the DC iterations tried first, gmin stepping ends in a state with 27 dB of loop gain.
optran 0 0 0 50n 200u 20u
op
let vref_mv = v(vref) * 1000
echo "vref_mv = $&vref_mv"
ac dec 20 10 10meg
let psrr_db = -db(v(vref) / v(vdd_src))
wrdata psrr_ac.dat psrr_db
.endc
.end
