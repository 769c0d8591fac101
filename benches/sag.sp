* Wescal reference sag: lowest top plate and charge lost through the top switches while converting code 0

.include ../spice/bootstrap.spice
.include ../spice/dac_switch.spice
.include ../spice/cdac.spice
.include ../spice/top_switch.spice
.include ../spice/top_bias.spice

.subckt dac_bench_inverter a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the analog top's bit inverter
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the n width
.ends dac_bench_inverter

.param high={vdd}

* SUPPLIES AND PINS
Vdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 500
Vinp_source vinp_source 0 0
Rinp vinp_source vinp 500
Vinn_source vinn_source 0 {vref}
Rinn vinn_source vinn 500
Cvref vref 0 200f $ wire, reference bus along both switch rows

* CONTROLLER OUTPUTS
* Reset state first (sample and strong high, track low, code 512), then one frame whose
* samples vinp = 0 and vinn = vref, the input of code 0. Each trial bit is set for one
* clock and cleared, as the controller does for code 0, so every N bit in turn switches
* onto vref while the reference sags.
Vstrong strong_source 0 pwl(0 {high} 0.6u {high} 0.6002u 0)
Rstrong strong_source strong 500
Vsample sample_source 0 pwl(0 {high} 0.85u {high} 0.8502u 0)
Rsample sample_source sample 500
Vtrack track_source 0 pwl(0 0 0.5u 0 0.5002u {high} 0.85u {high} 0.8502u 0)
Rtrack track_source track 500
Vbit9 bit9_source 0 pwl(0 {high} 0.9125u {high} 0.9127u 0)
Rbit9 bit9_source dacp9 500
Vbit8 bit8_source 0 pwl(0 0 0.9125u 0 0.9127u {high} 0.9750u {high} 0.9752u 0)
Rbit8 bit8_source dacp8 500
Vbit7 bit7_source 0 pwl(0 0 0.9750u 0 0.9752u {high} 1.0375u {high} 1.0377u 0)
Rbit7 bit7_source dacp7 500
Vbit6 bit6_source 0 pwl(0 0 1.0375u 0 1.0377u {high} 1.1000u {high} 1.1002u 0)
Rbit6 bit6_source dacp6 500
Vbit5 bit5_source 0 pwl(0 0 1.1000u 0 1.1002u {high} 1.1625u {high} 1.1627u 0)
Rbit5 bit5_source dacp5 500
Vbit4 bit4_source 0 pwl(0 0 1.1625u 0 1.1627u {high} 1.2250u {high} 1.2252u 0)
Rbit4 bit4_source dacp4 500
Vbit3 bit3_source 0 pwl(0 0 1.2250u 0 1.2252u {high} 1.2875u {high} 1.2877u 0)
Rbit3 bit3_source dacp3 500
Vbit2 bit2_source 0 pwl(0 0 1.2875u 0 1.2877u {high} 1.3500u {high} 1.3502u 0)
Rbit2 bit2_source dacp2 500
Vbit1 bit1_source 0 pwl(0 0 1.3500u 0 1.3502u {high} 1.4125u {high} 1.4127u 0)
Rbit1 bit1_source dacp1 500
Vbit0 bit0_source 0 pwl(0 0 1.4125u 0 1.4127u {high} 1.4750u {high} 1.4752u 0)
Rbit0 bit0_source dacp0 500

* P SIDE
Xbootstrap_p vinp track boost_p track_off_p convert_p vdd 0 bootstrap
Xswitch_p9 bottom_p9 vinp vref boost_p track_off_p convert_p dacp9 vdd 0 dac_switch k=512
Xswitch_p8 bottom_p8 vinp vref boost_p track_off_p convert_p dacp8 vdd 0 dac_switch k=256
Xswitch_p7 bottom_p7 vinp vref boost_p track_off_p convert_p dacp7 vdd 0 dac_switch k=128
Xswitch_p6 bottom_p6 vinp vref boost_p track_off_p convert_p dacp6 vdd 0 dac_switch k=64
Xswitch_p5 bottom_p5 vinp vref boost_p track_off_p convert_p dacp5 vdd 0 dac_switch k=32
Xswitch_p4 bottom_p4 vinp vref boost_p track_off_p convert_p dacp4 vdd 0 dac_switch k=16
Xswitch_p3 bottom_p3 vinp vref boost_p track_off_p convert_p dacp3 vdd 0 dac_switch k=8
Xswitch_p2 bottom_p2 vinp vref boost_p track_off_p convert_p dacp2 vdd 0 dac_switch k=4
Xswitch_p1 bottom_p1 vinp vref boost_p track_off_p convert_p dacp1 vdd 0 dac_switch k=2
Xswitch_p0 bottom_p0 vinp vref boost_p track_off_p convert_p dacp0 vdd 0 dac_switch k=1
Xswitch_pd bottom_pd vinp vref boost_p track_off_p convert_p 0 vdd 0 dac_switch k=1
Xarray_p topp bottom_p9 bottom_p8 bottom_p7 bottom_p6 bottom_p5 bottom_p4 bottom_p3 bottom_p2 bottom_p1 bottom_p0 bottom_pd cdac
* The top switch's pin current (channel, junction and overlaps together) is read through a
* 0 V source, because the device's own current vectors leave out the junction and
* capacitive parts and signoff renumbers the devices.
Vsense_p topp topp_switch 0
Xtop_p topp_switch vtop sample vdd 0 top_switch

* N SIDE
Xinvert9 dacp9 dacn9 vdd 0 dac_bench_inverter
Xinvert8 dacp8 dacn8 vdd 0 dac_bench_inverter
Xinvert7 dacp7 dacn7 vdd 0 dac_bench_inverter
Xinvert6 dacp6 dacn6 vdd 0 dac_bench_inverter
Xinvert5 dacp5 dacn5 vdd 0 dac_bench_inverter
Xinvert4 dacp4 dacn4 vdd 0 dac_bench_inverter
Xinvert3 dacp3 dacn3 vdd 0 dac_bench_inverter
Xinvert2 dacp2 dacn2 vdd 0 dac_bench_inverter
Xinvert1 dacp1 dacn1 vdd 0 dac_bench_inverter
Xinvert0 dacp0 dacn0 vdd 0 dac_bench_inverter
Xbootstrap_n vinn track boost_n track_off_n convert_n vdd 0 bootstrap
Xswitch_n9 bottom_n9 vinn vref boost_n track_off_n convert_n dacn9 vdd 0 dac_switch k=512
Xswitch_n8 bottom_n8 vinn vref boost_n track_off_n convert_n dacn8 vdd 0 dac_switch k=256
Xswitch_n7 bottom_n7 vinn vref boost_n track_off_n convert_n dacn7 vdd 0 dac_switch k=128
Xswitch_n6 bottom_n6 vinn vref boost_n track_off_n convert_n dacn6 vdd 0 dac_switch k=64
Xswitch_n5 bottom_n5 vinn vref boost_n track_off_n convert_n dacn5 vdd 0 dac_switch k=32
Xswitch_n4 bottom_n4 vinn vref boost_n track_off_n convert_n dacn4 vdd 0 dac_switch k=16
Xswitch_n3 bottom_n3 vinn vref boost_n track_off_n convert_n dacn3 vdd 0 dac_switch k=8
Xswitch_n2 bottom_n2 vinn vref boost_n track_off_n convert_n dacn2 vdd 0 dac_switch k=4
Xswitch_n1 bottom_n1 vinn vref boost_n track_off_n convert_n dacn1 vdd 0 dac_switch k=2
Xswitch_n0 bottom_n0 vinn vref boost_n track_off_n convert_n dacn0 vdd 0 dac_switch k=1
Xswitch_nd bottom_nd vinn vref boost_n track_off_n convert_n vdd vdd 0 dac_switch k=1
Xarray_n topn bottom_n9 bottom_n8 bottom_n7 bottom_n6 bottom_n5 bottom_n4 bottom_n3 bottom_n2 bottom_n1 bottom_n0 bottom_nd cdac
Vsense_n topn topn_switch 0
Xtop_n topn_switch vtop sample vdd 0 top_switch

* CHARGE INTEGRATORS
* The sense currents ring from one time point to the next under the trapezoidal rule, so
* a window edge read from the current alone can be off by up to 1e-16 C. Each current is
* integrated on a 1 fF capacitor outside the converter instead, whose voltage (1 V per
* fC) is smooth, and the window reads its two ends. The sampling charge leaves each
* integrator near 5 kV, so the current lost in its 1e15 ohm resistor over the window
* is added back.
Fcharge_p 0 charge_p Vsense_p 1
Ccharge_p charge_p 0 1f
Rcharge_p charge_p 0 1e15
Fcharge_n 0 charge_n Vsense_n 1
Ccharge_n charge_n 0 1f
Rcharge_n charge_n 0 1e15

* TOP BIAS
Xtop_bias vref vtop strong vdd 0 top_bias

* COMPARATOR INPUT LOAD
* One device of the preamplifier's input pair on each top plate, held in inversion.
XMload_p vdd topp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um^2, as the input pair
XMload_n vdd topn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um^2, as the input pair

* CHARGE OF ONE LSB
* One LSB at the input moves the sampled charge by 2 vref C_unit, so a lone unit
* outside the converter is ramped through 2 vref and its charge integrated at the corner.
Vlsb_drive lsb_bottom 0 pwl(0 0 0.1u {2*vref})
Xlsb_unit lsb_top lsb_bottom cdac_unit
Vlsb_sense lsb_top 0 0

.options reltol=1e-4

.control
save topp topn vtop charge_p charge_n i(vlsb_sense) xtop_p.gate xtop_n.gate
tran 0.2n 1.55u 0 0.5n
meas tran topp_min min v(topp) from=0.852u to=1.5u
meas tran topn_min min v(topn) from=0.852u to=1.5u
let top_min_v = min(topp_min, topn_min)

* CHARGE WINDOW
* Each side's window opens when its plate, once the switch gate is within 5 mV of vss,
* first passes the level at which it ends the frame, and closes 65 ns after the last bit
* is cleared. The plate, gate and body then stand at the same levels at both ends, so
* the charge that only moves in and out of the junction and overlap capacitances cancels
* and what is left is the charge conducted away. vtop recovers slowly through the weak
* path, so its shift over the window is printed as well.
let window_end = 1.54u
meas tran open_p when v(xtop_p.gate)=5m fall=1 from=0.85u
meas tran open_n when v(xtop_n.gate)=5m fall=1 from=0.85u
meas tran topp_end find v(topp) at=$&window_end
meas tran topn_end find v(topn) at=$&window_end
meas tran start_p when v(topp)=$&topp_end cross=1 from=$&open_p
meas tran start_n when v(topn)=$&topn_end cross=1 from=$&open_n
meas tran early_p min v(topp) from=$&open_p to=$&start_p
meas tran early_n min v(topn) from=$&open_n to=$&start_n
meas tran vtop_start find v(vtop) at=$&start_n
meas tran vtop_end find v(vtop) at=$&window_end
meas tran charge_p_start find v(charge_p) at=$&start_p
meas tran charge_p_end find v(charge_p) at=$&window_end
meas tran charge_n_start find v(charge_n) at=$&start_n
meas tran charge_n_end find v(charge_n) at=$&window_end
meas tran drain_p integ v(charge_p) from=$&start_p to=$&window_end
meas tran drain_n integ v(charge_n) from=$&start_n to=$&window_end
meas tran lsb_charge integ i(vlsb_sense) from=0 to=0.2u

let lsb_charge_c = abs(lsb_charge)
let loss_p_lsb = ((charge_p_end - charge_p_start)*1f + drain_p/1e15)/lsb_charge_c
let loss_n_lsb = ((charge_n_end - charge_n_start)*1f + drain_n/1e15)/lsb_charge_c
let loss_lsb = abs(loss_p_lsb) + abs(loss_n_lsb)
let window_open_ns = (max(start_p, start_n) - 0.85u)*1e9
let vtop_shift_mv = (vtop_end - vtop_start)*1e3
let early_min_v = min(early_p, early_n)

* Refuse the figures unless both plates are well above ground at both ends of the window.
if (early_min_v > 0.3) & (topp_end > 0.3) & (topn_end > 0.3) & (lsb_charge_c > 1e-14) & (lsb_charge_c < 3e-14)
echo "top_min_v = $&top_min_v"
echo "lsb_charge_c = $&lsb_charge_c"
echo "window_open_ns = $&window_open_ns"
echo "vtop_shift_mv = $&vtop_shift_mv"
echo "loss_p_lsb = $&loss_p_lsb"
echo "loss_n_lsb = $&loss_n_lsb"
echo "loss_lsb = $&loss_lsb"
else
echo "sag: charge window not valid, plates at $&early_min_v V before it opens and $&topp_end, $&topn_end V at its end, LSB charge $&lsb_charge_c C"
end
.endc

.end
