* SUPPLY AND CODE
* The ladder sits at code 16 with the full tap selected. VX does not depend on the code.
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
ren vdd_src pin_en 50
vhigh high_src 0 {vdd}
rhigh high_src code_high 50
vlow low_src 0 0
rlow low_src code_low 50
vforce_src force_src 0 0.6
rforce force_src vforce 1k

* BIAS, CORE AND LADDER
xbias vdd 0 ib_core ib_buf ib_comp vdd_filtered pin_en stavra_bias
xcore vdd 0 ib_core vx vx stavra_core
xladder vdd_filtered 0 vx vtap code_high code_low code_low code_low code_low code_low stavra_ladder

* NEXT STAGES
xbuffer vdd 0 ib_buf vtap vref vref vx pin_en vdd_ok stavra_buffer

* The soft-start ramp and the hold charge from current sources, so the operating point
* starts the solver with both at VDD, where every transient leaves them.
.nodeset v(xbuffer.ramp)={vdd} v(xbuffer.hold)={vdd}
xcomp vdd 0 ib_comp vforce vref code_low code_low comp pin_en stavra_comparator
cload vref 0 10p

.control
save vx
foreach temperature @TEMPERATURES@
  option temp=$temperature
  op
  let vx_at_temp = v(vx)
  echo "vx_at_temp = $&vx_at_temp"
end

* SUPPLY SENSITIVITY AT 27 C
option temp=27
alter vsupply dc = @VDD_OTHER@
alter vhigh dc = @VDD_OTHER@
op
let vx_at_other_vdd = v(vx)
echo "vx_at_other_vdd = $&vx_at_other_vdd"
.endc
