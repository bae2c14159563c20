Stavra comparator alone: input-referred offset from a slow ramp at 100 kHz
.include ../../cells/stavra_bias.spice
.include ../../cells/stavra_comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vcm=0.6
.param span=5m
.param steps=40
.param period=10u
.param t_settle=60u
.param t_stop={t_settle+steps*period}
.csparam t_stop={t_stop}
.csparam t_settle={t_settle}
.csparam period={period}
.csparam steps={steps}
.csparam vdd={vdd}

* The latch alone lands in the wrong state under trapezoidal integration (its tail floats
* below VSS in reset), so the bench integrates with gear.
.option method=gear

VDD vdd 0 {vdd}
ren vdd pin_en 50

* BIAS AND REFERENCE LOADS
XBIAS vdd 0 ib_core ib_buf ib_comp vdd_filtered pin_en stavra_bias
XLCORE ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLBUF ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWCOMP ib_comp 0 20f $ wire estimate, bias line across the macro

* INPUTS
* VFORCE comes from the tester behind 1 kOhm and 2 pF. It ramps up by twice the span over
* steps clock periods, so each decision sees a fresh level. A ramp back down found the same
* trip point to within one step, so the bench ramps one way only.
VFORCE force_src 0 pwl(0 {vcm-span} {t_settle} {vcm-span} {t_stop} {vcm+span})
RFORCE force_src inp 1k
CFORCE inp 0 2p
* VREF is the buffer's output: about 2 kOhm of closed-loop output impedance near 1 MHz at tt
* (stability bench, 1 pF) and the 10 pF load of the trim bench.
VREF vref_src 0 {vcm}
RVREF vref_src inn 2k
CVREF inn 0 10p

* CLOCK AND ENABLE
* Both come through the drivers that feed them in the macro.
VCLK clk_src 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
RCLK clk_src clk_in 50
XDRVC clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
VCEN cen_src 0 {vdd}
RCEN cen_src cen_in 50
XDRVE cen_in 0 0 vdd vdd comp_en sky130_fd_sc_hd__buf_2

* COMPARATOR
XDUT vdd 0 ib_comp inp inn clk comp_en comp pin_en stavra_comparator
XLOAD comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1

.control
save v(inp) v(inn) v(comp)
tran 5n $&t_stop 0 50n
let diff = v(inp) - v(inn)
wrdata comparator_alone.dat diff v(comp)
echo "settle_s = $&t_settle"
echo "period_s = $&period"
echo "steps = $&steps"
echo "vdd_v = $&vdd"
.endc

.end
