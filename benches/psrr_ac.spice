* SUPPLY AND PINS
* The ripple rides on the supply source behind the supply resistance, and the
* fused TRIM levels carry it too.
vsupply vdd_src 0 dc {vdd} ac 1
rsupply vdd_src vdd 1
vforce_src force_src 0 0.6
rforce force_src vforce 1k
vlow low_src 0 0
rlow low_src pin_low 50
@CODE_PINS@

* DEVICE UNDER TEST
xanalog vdd 0 vref vforce pin_low pin_low code4 code3 code2 code1 code0 pin_low comp stavra_analog
xcomp_load comp 0 0 vdd vdd comp_load_out sky130_fd_sc_hd__inv_1
cload vref 0 10p

.control
save v(vref) v(vdd_src)
ac dec 20 10 10meg
let psrr_db = -db(v(vref) / v(vdd_src))
wrdata psrr_ac.dat psrr_db
meas ac psrr_10_db find psrr_db at=10
meas ac psrr_1k_db find psrr_db at=1k
meas ac psrr_100k_db find psrr_db at=100k
meas ac psrr_1meg_db find psrr_db at=1meg
meas ac psrr_min_db min psrr_db

* The last point falls a rounding error short of 10 MHz, where a measure would fail.
let psrr_10meg_db = psrr_db[length(psrr_db) - 1]
echo "psrr_10_db = $&psrr_10_db"
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_1meg_db = $&psrr_1meg_db"
echo "psrr_10meg_db = $&psrr_10meg_db"
echo "psrr_min_db = $&psrr_min_db"
.endc
