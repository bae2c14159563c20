Stavra core_alone: VX of the drawn core over temperature, fed by the bias and loaded by the ladder's resistance

* The bias is not a drawn block, so its schematic comes in here and only the core is extracted.
.include ../../cells/stavra_bias.spice
.include ../../cells/stavra_core.spice

.param vdd=1.8

* LADDER LOAD
* The ladder holds 272.67 units of 1.41/16 from VX to VSS: 63 top units, the 2/3 unit top
* segment, 63 half units (31.5) and 177.5 bottom units. Here 17 strings of 16 units and the
* same 2/3 unit segment, from the same unit.
.subckt ladder_string16 top bottom sub
xr1 top n1 sub sky130_fd_pr__res_high_po w=1.41 l=16
xr2 n1 n2 sub sky130_fd_pr__res_high_po w=1.41 l=16
xr3 n2 n3 sub sky130_fd_pr__res_high_po w=1.41 l=16
xr4 n3 n4 sub sky130_fd_pr__res_high_po w=1.41 l=16
xr5 n4 n5 sub sky130_fd_pr__res_high_po w=1.41 l=16
xr6 n5 n6 sub sky130_fd_pr__res_high_po w=1.41 l=16
xr7 n6 n7 sub sky130_fd_pr__res_high_po w=1.41 l=16
xr8 n7 n8 sub sky130_fd_pr__res_high_po w=1.41 l=16
xr9 n8 n9 sub sky130_fd_pr__res_high_po w=1.41 l=16
xr10 n9 n10 sub sky130_fd_pr__res_high_po w=1.41 l=16
xr11 n10 n11 sub sky130_fd_pr__res_high_po w=1.41 l=16
xr12 n11 n12 sub sky130_fd_pr__res_high_po w=1.41 l=16
xr13 n12 n13 sub sky130_fd_pr__res_high_po w=1.41 l=16
xr14 n13 n14 sub sky130_fd_pr__res_high_po w=1.41 l=16
xr15 n14 n15 sub sky130_fd_pr__res_high_po w=1.41 l=16
xr16 n15 bottom sub sky130_fd_pr__res_high_po w=1.41 l=16
.ends ladder_string16

* SUPPLY
vsupply vdd 0 {vdd}
ren vdd pin_en 50

* DEVICE UNDER TEST
xbias vdd 0 ib_core ib_buf ib_comp vdd_filtered pin_en stavra_bias
xcore vdd 0 ib_core vx vx stavra_core

* LADDER RESISTANCE
xseg1 vx s1 0 sky130_fd_pr__res_high_po w=1.41 l=16
xseg2 s1 seg 0 sky130_fd_pr__res_high_po w=1.41 l=16
xseg3 vx seg 0 sky130_fd_pr__res_high_po w=1.41 l=16
xload1 seg l1 0 ladder_string16
xload2 l1 l2 0 ladder_string16
xload3 l2 l3 0 ladder_string16
xload4 l3 l4 0 ladder_string16
xload5 l4 l5 0 ladder_string16
xload6 l5 l6 0 ladder_string16
xload7 l6 l7 0 ladder_string16
xload8 l7 l8 0 ladder_string16
xload9 l8 l9 0 ladder_string16
xload10 l9 l10 0 ladder_string16
xload11 l10 l11 0 ladder_string16
xload12 l11 l12 0 ladder_string16
xload13 l12 l13 0 ladder_string16
xload14 l13 l14 0 ladder_string16
xload15 l14 l15 0 ladder_string16
xload16 l15 l16 0 ladder_string16
xload17 l16 0 0 ladder_string16

* NEIGHBOUR LOADS
* Reference diodes of the buffer and comparator on the other bias lines
xref_buf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_comp ib_comp ib_comp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save vx
foreach temperature -20 -10 0 10 20 27 30 40 50 60 70 80 85
  option temp=$temperature
  op
  let vx_at_temp = v(vx)
  echo "sweep_temp = $temperature"
  echo "vx_at_temp = $&vx_at_temp"
end
.endc

.end
