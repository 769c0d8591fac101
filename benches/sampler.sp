* Wescal sampler: on-resistance of the k = 512 input gate over the input range

.include ../spice/bootstrap.spice
.include ../spice/dac_switch.spice
.include ../spice/cdac.spice

.param high={vdd}

* SUPPLIES AND PINS
Vdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 500
Vin_source vin_source 0 pwl(0 0 0.6u 0 2.6u 1.2)
Rin vin_source vin 500
Vtrack track_source 0 pwl(0 0 0.3u 0 0.3002u {high})
Rtrack track_source track 500

* SWITCH ROWS AND ARRAYS
* The gate is bootstrapped, so its resistance exists only in a transient. Two equal
* rows, each with its own bootstrap and the full gate load, follow the same slow ramp,
* and the test current through the MSB of one of them gives its resistance from the
* difference of the two MSB plates. The top plates sit on vcm as the closed top switch
* holds them.
Xboot_test vin track boost_test track_off_test convert_test vdd 0 bootstrap
Xswitch_test9 bottom_test9 vin vref boost_test track_off_test convert_test 0 vdd 0 dac_switch k=512
Xswitch_test8 bottom_test8 vin vref boost_test track_off_test convert_test 0 vdd 0 dac_switch k=256
Xswitch_test7 bottom_test7 vin vref boost_test track_off_test convert_test 0 vdd 0 dac_switch k=128
Xswitch_test6 bottom_test6 vin vref boost_test track_off_test convert_test 0 vdd 0 dac_switch k=64
Xswitch_test5 bottom_test5 vin vref boost_test track_off_test convert_test 0 vdd 0 dac_switch k=32
Xswitch_test4 bottom_test4 vin vref boost_test track_off_test convert_test 0 vdd 0 dac_switch k=16
Xswitch_test3 bottom_test3 vin vref boost_test track_off_test convert_test 0 vdd 0 dac_switch k=8
Xswitch_test2 bottom_test2 vin vref boost_test track_off_test convert_test 0 vdd 0 dac_switch k=4
Xswitch_test1 bottom_test1 vin vref boost_test track_off_test convert_test 0 vdd 0 dac_switch k=2
Xswitch_test0 bottom_test0 vin vref boost_test track_off_test convert_test 0 vdd 0 dac_switch k=1
Xswitch_testd bottom_testd vin vref boost_test track_off_test convert_test 0 vdd 0 dac_switch k=1
Xarray_test top bottom_test9 bottom_test8 bottom_test7 bottom_test6 bottom_test5 bottom_test4 bottom_test3 bottom_test2 bottom_test1 bottom_test0 bottom_testd cdac
Xboot_reference vin track boost_reference track_off_reference convert_reference vdd 0 bootstrap
Xswitch_reference9 bottom_reference9 vin vref boost_reference track_off_reference convert_reference 0 vdd 0 dac_switch k=512
Xswitch_reference8 bottom_reference8 vin vref boost_reference track_off_reference convert_reference 0 vdd 0 dac_switch k=256
Xswitch_reference7 bottom_reference7 vin vref boost_reference track_off_reference convert_reference 0 vdd 0 dac_switch k=128
Xswitch_reference6 bottom_reference6 vin vref boost_reference track_off_reference convert_reference 0 vdd 0 dac_switch k=64
Xswitch_reference5 bottom_reference5 vin vref boost_reference track_off_reference convert_reference 0 vdd 0 dac_switch k=32
Xswitch_reference4 bottom_reference4 vin vref boost_reference track_off_reference convert_reference 0 vdd 0 dac_switch k=16
Xswitch_reference3 bottom_reference3 vin vref boost_reference track_off_reference convert_reference 0 vdd 0 dac_switch k=8
Xswitch_reference2 bottom_reference2 vin vref boost_reference track_off_reference convert_reference 0 vdd 0 dac_switch k=4
Xswitch_reference1 bottom_reference1 vin vref boost_reference track_off_reference convert_reference 0 vdd 0 dac_switch k=2
Xswitch_reference0 bottom_reference0 vin vref boost_reference track_off_reference convert_reference 0 vdd 0 dac_switch k=1
Xswitch_referenced bottom_referenced vin vref boost_reference track_off_reference convert_reference 0 vdd 0 dac_switch k=1
Xarray_reference top bottom_reference9 bottom_reference8 bottom_reference7 bottom_reference6 bottom_reference5 bottom_reference4 bottom_reference3 bottom_reference2 bottom_reference1 bottom_reference0 bottom_referenced cdac
Vtop top 0 {vcm}
Itest 0 bottom_test9 20u

.options reltol=1e-5

.control
save vin bottom_test9 bottom_reference9 boost_test
tran 2n 2.6u
let ron = (v(bottom_test9) - v(bottom_reference9))/20u
meas tran ron_max max ron from=0.6u to=2.6u
meas tran ron_min min ron from=0.6u to=2.6u
let ron_max_ohm = ron_max
let ron_swing_ohm = ron_max - ron_min

* DROOP
* Gate overdrive 20 ns and 270 ns after track rises, with vin still at 0, so the
* difference is the line's droop over a 250 ns track phase.
let overdrive = v(boost_test) - v(vin)
meas tran overdrive_early find overdrive at=0.32u
meas tran overdrive_late find overdrive at=0.57u
meas tran overdrive_min min overdrive from=0.32u to=2.6u
let droop_mv = (overdrive_early - overdrive_late)*1e3
let overdrive_min_v = overdrive_min
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_swing_ohm = $&ron_swing_ohm"
echo "droop_mv = $&droop_mv"
echo "overdrive_min_v = $&overdrive_min_v"
.endc

.end
