* Wescal sampler: on-resistance of the k = 512 input gate over the input range

.include ../spice/dac_switch.spice
.include ../spice/cdac.spice

.param high={vdd}

* SUPPLIES AND PINS
Vdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 500
Vin_source vin_source 0 pwl(0 0 0.4u 0 2.4u 1.2)
Rin vin_source vin 500
Vtrack track_source 0 pwl(0 0 0.3u 0 0.3002u {high})
Rtrack track_source track 500

* SWITCHES AND ARRAYS
* The gate is bootstrapped, so its resistance exists only in a transient. Two equal
* switches follow the same slow ramp, and the test current through one of them gives
* its resistance from the difference of the two bottom plates. The top plates sit on
* vcm as the closed top switch holds them.
Xswitch_test bottom_test vin vref track 0 vdd 0 dac_switch k=512
Xarray_test top bottom_test 0 0 0 0 0 0 0 0 0 0 cdac
Xswitch_reference bottom_reference vin vref track 0 vdd 0 dac_switch k=512
Xarray_reference top bottom_reference 0 0 0 0 0 0 0 0 0 0 cdac
Vtop top 0 {vcm}
Itest 0 bottom_test 20u

.options reltol=1e-5

.control
save vin bottom_test bottom_reference
tran 2n 2.4u
let ron = (v(bottom_test) - v(bottom_reference))/20u
meas tran ron_max max ron from=0.4u to=2.4u
meas tran ron_min min ron from=0.4u to=2.4u
let ron_max_ohm = ron_max
let ron_swing_ohm = ron_max - ron_min
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_swing_ohm = $&ron_swing_ohm"
.endc

.end
