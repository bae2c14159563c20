* SUPPLY AND INPUT
* The input comes from a 0.6 V source through about the tap's own source resistance.
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
ren vdd_src pin_en 50
vvx vx_src 0 0.845
rvx vx_src vx 10k
vtap_src tap_src 0 0.6
rtap tap_src vtap 250k
vlow low_src 0 0
rlow low_src pin_low 50
vforce_src force_src 0 0.6
rforce force_src vforce 1k

* BIAS AND BUFFER
xbias vdd 0 ib_core ib_buf ib_comp vdd_filtered pin_en stavra_bias
xbuffer vdd 0 ib_buf vtap vref vref vx pin_en vdd_ok stavra_buffer

* The soft-start ramp and the hold charge from current sources, so the solver starts with both
* at VDD, and every temperature runs a short transient from its operating point and reads its end.
.nodeset v(xbuffer.ramp)={vdd} v(xbuffer.hold)={vdd}

* LOADS
* The core's reference diode on its bias line, and the comparator off on VREF
xref_core ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcomp vdd 0 ib_comp vforce vref pin_low pin_low comp pin_en stavra_comparator
cload vref 0 10p

.control
save vref vtap
foreach temperature @TEMPERATURES@
  option temp=$temperature
  tran 200n 60u 0 200n
  meas tran vref_end avg v(vref) from=55u to=60u
  meas tran vtap_end avg v(vtap) from=55u to=60u
  let offset_at_temp = vref_end - vtap_end
  echo "offset_at_temp = $&offset_at_temp"
end
.endc
