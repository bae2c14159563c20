Stavra buffer loop gain with Tian's probe
.include ../../cells/stavra_bias.spice
.include ../../cells/stavra_buffer.spice
.param vdd=1.8
.param iload=0 cload=20p vtap=0.6
* A bypass capacitor above 100 pF needs a series resistor. The datasheet's case runs with
* --at cload=1n --at rser=1k.
.param rser=1m
.param t_step=20u t_stop=60u
.csparam t_step={t_step}
.csparam t_stop={t_stop}

VDD vdd 0 {vdd}
ren vdd pin_en 50
vvx vx_src 0 0.845
rvx vx_src vx 10k

* BIAS AND REFERENCE LOADS
XBIAS vdd 0 ib_core ib_buf ib_comp vdd_filtered pin_en stavra_bias
XLCORE ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLCOMP ib_comp ib_comp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWBUF ib_buf 0 20f $ wire estimate, bias line across the macro

* LADDER TAP
* The tap sees the string and the transmission-gate tree, tens of kOhm in all. In the
* transient it steps by 10 mV with a 100 ns edge for the small-step response.
VTAP tap_src 0 dc {vtap} pwl(0 {vtap} {t_step} {vtap} {t_step+100n} {vtap+0.01})
RTAP tap_src inp 50k
CWTAP inp 0 10f $ wire estimate

* BUFFER AND PROBE
* VPROBE and IPROBE carry no DC, so they leave the operating point untouched.
XDUT vdd 0 ib_buf inp inn out vx pin_en vdd_ok stavra_buffer

* The soft-start ramp and the hold charge from current sources, so the operating point
* starts the solver with both at VDD, where every transient leaves them.
.nodeset v(xdut.ramp)={vdd} v(xdut.hold)={vdd}
VPROBE inn out 0 ac 1
IPROBE 0 out 0 ac 0

* LOAD
RSER out load_cap {rser}
CLOAD load_cap 0 {cload}
* optran leaves out a current source that has a DC value alone, so the load has a flat PWL too.
ILOAD out 0 dc {iload} pwl(0 {iload} 1 {iload})

.control
save v(out) v(inn) vprobe#branch

* OPERATING POINT
* The end of 200 us of transient after a 20 us supply ramp, the state that a power-up
* reaches. At ss_cold the DC iterations fail, and the default fallback (10 us of transient)
* stops before the monitor's delayed check has charged, which leaves the buffer held off;
* with the DC iterations tried first, gmin stepping ends in a state with 27 dB of loop gain.
optran 0 0 0 50n 200u 20u

* VOLTAGE AND CURRENT INJECTION
ac dec 40 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g

* LOOP GAIN
let tv = -ac1.v(out)/ac1.v(inn)
let ix = -ac2.vprobe#branch
let ti = (1 - ix)/ix
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
wrdata loop_gain.dat loop_db loop_deg

* SMALL STEP
tran 5n $&t_stop 0 10n
wrdata small_step.dat v(out)
echo "step_s = $&t_step"
echo "stop_s = $&t_stop"
.endc

.end
