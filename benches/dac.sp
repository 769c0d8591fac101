* Wescal DAC: both switched arrays, static codes and the worst bit transition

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
Vinp_source vinp_source 0 {vcm}
Rinp vinp_source vinp 500
Vinn_source vinn_source 0 {vcm}
Rinn vinn_source vinn 500
Cvref vref 0 200f $ wire, reference bus along both switch rows

* CONTROLLER OUTPUTS
* The run opens as the controller's reset leaves the DAC, with sample and strong high,
* track low and code 512, which also charges the bootstrap capacitors. Frames start at
* 0.85 us and repeat every 650 ns. sample and track fall together at each frame's start
* and rise 400 ns later. Codes 0, 511, 512 and 1023 are set at the frame starts, and the
* third frame moves from 512 to 256 after 150 ns.
Vstrong strong_source 0 pwl(0 {high} 0.6u {high} 0.6002u 0)
Rstrong strong_source strong 500
Vsample sample_source 0 pwl(0 {high} 0.85u {high} 0.8502u 0 1.25u 0 1.2502u {high}
+ 1.5u {high} 1.5002u 0 1.9u 0 1.9002u {high} 2.15u {high} 2.1502u 0 2.55u 0 2.5502u {high}
+ 2.8u {high} 2.8002u 0 3.2u 0 3.2002u {high})
Rsample sample_source sample 500
Vtrack track_source 0 pwl(0 0 0.5u 0 0.5002u {high} 0.85u {high} 0.8502u 0 1.25u 0 1.2502u {high}
+ 1.5u {high} 1.5002u 0 1.9u 0 1.9002u {high} 2.15u {high} 2.1502u 0 2.55u 0 2.5502u {high}
+ 2.8u {high} 2.8002u 0 3.2u 0 3.2002u {high})
Rtrack track_source track 500
Vbit9 bit9_source 0 pwl(0 {high} 0.5u {high} 0.5002u 0 2.15u 0 2.1502u {high} 2.3u {high} 2.3002u 0 2.8u 0 2.8002u {high})
Rbit9 bit9_source dacp9 500
Vbit8 bit8_source 0 pwl(0 0 1.5u 0 1.5002u {high} 2.15u {high} 2.1502u 0 2.3u 0 2.3002u {high})
Rbit8 bit8_source dacp8 500
Vbit7 bit7_source 0 pwl(0 0 1.5u 0 1.5002u {high} 2.15u {high} 2.1502u 0 2.8u 0 2.8002u {high})
Rbit7 bit7_source dacp7 500
Rbit6 bit7_source dacp6 500
Rbit5 bit7_source dacp5 500
Rbit4 bit7_source dacp4 500
Rbit3 bit7_source dacp3 500
Rbit2 bit7_source dacp2 500
Rbit1 bit7_source dacp1 500
Rbit0 bit7_source dacp0 500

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
Xtop_p topp vtop sample vdd 0 top_switch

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
Xtop_n topn vtop sample vdd 0 top_switch

* TOP BIAS
Xtop_bias vref vtop strong vdd 0 top_bias

* COMPARATOR INPUT LOAD
* One device of the preamplifier's input pair on each top plate, held in inversion.
XMload_p vdd topp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um^2, as the input pair
XMload_n vdd topn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um^2, as the input pair

.options reltol=1e-4

.control
save topp topn
tran 2n 3.2u
* The top plates hold v(topp) - v(topn) = (D - 512) LSB at vd = 0, scaled by the
* array's share of the top-plate capacitance (dac_gain).
let vdiff = v(topp) - v(topn)
let lsb = 2.4/1024
meas tran top_0 find vdiff at=1.2u
meas tran top_511 find vdiff at=1.85u
meas tran top_512 find vdiff at=2.29u
meas tran top_256 find vdiff at=2.5u
meas tran top_1023 find vdiff at=3.15u
let dac_lsb_0 = top_0/lsb
let dac_lsb_511 = top_511/lsb
let dac_lsb_512 = top_512/lsb
let dac_lsb_1023 = top_1023/lsb
let dac_gain = (top_1023 - top_0)/(1023*lsb)
* Settling is timed from the bit edge at the pin to the last exit from half an LSB
* of 11 bits around the final value.
let error = abs(vdiff - top_256)
let tolerance = 2.4/4096
meas tran settled when error=$&tolerance fall=LAST from=2.3u to=2.5u
let settle_ns = (settled - 2.3u)*1e9
let trial_error = abs(vdiff - top_512)
meas tran trial_settled when trial_error=$&tolerance fall=LAST from=2.15u to=2.29u
let trial_settle_ns = (trial_settled - 2.15u)*1e9
echo "dac_lsb_0 = $&dac_lsb_0"
echo "dac_lsb_511 = $&dac_lsb_511"
echo "dac_lsb_512 = $&dac_lsb_512"
echo "dac_lsb_1023 = $&dac_lsb_1023"
echo "dac_gain = $&dac_gain"
echo "settle_ns = $&settle_ns"
echo "trial_settle_ns = $&trial_settle_ns"
.endc

.end
