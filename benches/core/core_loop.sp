Stavra core_loop: loop gain of A1 with its ladder and resistor load

.include ../../cells/stavra_bias.spice
.include ../../cells/stavra_core.spice
.include ../../cells/stavra_ladder.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8

* SUPPLY
vsupply vdd 0 {vdd}
ren vdd pin_en 50

* DEVICE UNDER TEST
xbias vdd 0 ib_core ib_buf ib_comp vdd_filtered pin_en stavra_bias
xcore vdd 0 ib_core vx fb stavra_core
xladder vdd_filtered 0 vx vtap code4 code3 code2 code1 code0 half stavra_ladder

* LOOP PROBE
* Tian's method breaks the loop between A1's output and the top of R2. Neither probe
* carries bias, so VX keeps its operating point and its ladder load.
vprobe fb vx dc 0 ac 0
iprobe 0 vx dc 0 ac 0

* MID CODE
* CODE = 10000 and HALF = 0, held by the drivers that serve the ladder in the full circuit
xdrv4 vdd 0 0 vdd_filtered vdd_filtered code4 sky130_fd_sc_hd__buf_2
xdrv3 0 0 0 vdd_filtered vdd_filtered code3 sky130_fd_sc_hd__buf_2
xdrv2 0 0 0 vdd_filtered vdd_filtered code2 sky130_fd_sc_hd__buf_2
xdrv1 0 0 0 vdd_filtered vdd_filtered code1 sky130_fd_sc_hd__buf_2
xdrv0 0 0 0 vdd_filtered vdd_filtered code0 sky130_fd_sc_hd__buf_2
xdrvh 0 0 0 vdd_filtered vdd_filtered half sky130_fd_sc_hd__buf_2

* NEIGHBOUR LOADS
* The buffer input gate on VTAP (about 100 fF) and the reference diodes of the buffer
* and comparator on their bias lines
xgate vdd vtap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xref_buf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_comp ib_comp ib_comp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save vx fb vprobe#branch
op
let vx_mv = v(vx)*1000

* VOLTAGE INJECTION, THEN CURRENT INJECTION
alter vprobe acmag=1
ac dec 20 1 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg

* LOOP GAIN
let tv = -ac1.v(vx)/ac1.v(fb)
let ix = -ac2.vprobe#branch
let ti = (1 - ix)/ix
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_deg = loop_deg - 360*floor((loop_deg[0] + 180)/360)
wrdata loop_gain.dat loop_db loop_deg
echo "vx_mv = $&op1.vx_mv"
.endc

.end
