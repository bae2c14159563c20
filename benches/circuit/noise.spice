* KLU breaks .noise in this ngspice, so the run keeps Sparse.
.options sparse

* SUPPLY AND PINS
vsupply vdd_src 0 dc {vdd} ac 1
rsupply vdd_src vdd 1
ren vdd_src pin_en 50
vforce_src force_src 0 0.6
rforce force_src vforce 1k
vlow low_src 0 0
rlow low_src pin_low 50
@CODE_PINS@

* DEVICE UNDER TEST
xanalog vdd 0 vref vforce pin_low pin_low code4 code3 code2 code1 code0 pin_low comp pin_en stavra_analog

* The soft-start ramp and the hold charge from current sources, so the operating point
* starts the solver with both at VDD, where every transient leaves them.
.nodeset v(xanalog.xbuffer.ramp)={vdd} v(xanalog.xbuffer.hold)={vdd}
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1
cload vref 0 10p

* Every generator is kept, so nothing is saved by name here. One summary point
* makes ngspice store each device's integrated share in the noise2 plot.
.control
noise v(vref) vsupply dec 20 10 10meg 1
setplot noise1
wrdata noise_density.dat onoise_spectrum
setplot noise2
set width=1000
print all > noise_totals.txt
let noise_total_uv = onoise_total * 1e6
echo "noise_total_uv = $&noise_total_uv"
.endc
