bias_start
.include ../../cells/stavra_bias.spice
.param vdd=1.8
* Gear integration, because trapezoidal ringing on the diode loads swamps the current figure
.option method=gear

VDD vdd 0 {vdd}
ren vdd pin_en 50
XDUT vdd 0 ib_core ib_buf ib_comp vdd_filtered pin_en stavra_bias

* BLOCK REFERENCE LOADS
VMCORE vdd sc 0
XLCORE ib_core ib_core sc sc sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLBUF ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLCOMP ib_comp ib_comp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWCORE ib_core 0 20f $ wire estimate, bias line across the macro
CWBUF ib_buf 0 20f $ wire estimate
CWCOMP ib_comp 0 20f $ wire estimate

* ZERO-CURRENT STATE
* The loop gates are held at their off rails during the operating point and released at
* t = 0, with VDD already up. Without uic the model's internal nodes start consistent.
.ic v(xdut.vgp)={vdd} v(xdut.vcp)={vdd} v(xdut.vgn)=0 v(xdut.vcn)=0

.control
save i(vmcore) v(xdut.vstart_off)
tran 20n 100u 0 50n
wrdata bias_start.dat i(vmcore) v(xdut.vstart_off)
echo "settle_from_s = 95e-6"
echo "stop_s = 100e-6"
.endc

.end
