* Wescal analog top

.include clock_buffer.spice
.include top_bias.spice
.include bootstrap.spice
.include dac_switch.spice
.include cdac.spice
.include top_switch.spice
.include comparator.spice

.subckt wescal_inverter a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kit minimum, drives one dac_switch input
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the n width for equal edges
.ends wescal_inverter

.subckt wescal vinp vinn vref clk clki comp sample track enable strong
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* CLOCK AND REFERENCE
xclock clk enable clkc clki vdd vss clock_buffer
xtop_bias vref vtop strong vdd vss top_bias
cvref vref vss 200f $ wire, reference bus along both switch rows

* P SIDE
xbootstrap_p vinp track boost_p track_off_p convert_p vdd vss bootstrap
xswitch_p9 bottom_p9 vinp vref boost_p track_off_p convert_p dacp9 vdd vss dac_switch k=512
xswitch_p8 bottom_p8 vinp vref boost_p track_off_p convert_p dacp8 vdd vss dac_switch k=256
xswitch_p7 bottom_p7 vinp vref boost_p track_off_p convert_p dacp7 vdd vss dac_switch k=128
xswitch_p6 bottom_p6 vinp vref boost_p track_off_p convert_p dacp6 vdd vss dac_switch k=64
xswitch_p5 bottom_p5 vinp vref boost_p track_off_p convert_p dacp5 vdd vss dac_switch k=32
xswitch_p4 bottom_p4 vinp vref boost_p track_off_p convert_p dacp4 vdd vss dac_switch k=16
xswitch_p3 bottom_p3 vinp vref boost_p track_off_p convert_p dacp3 vdd vss dac_switch k=8
xswitch_p2 bottom_p2 vinp vref boost_p track_off_p convert_p dacp2 vdd vss dac_switch k=4
xswitch_p1 bottom_p1 vinp vref boost_p track_off_p convert_p dacp1 vdd vss dac_switch k=2
xswitch_p0 bottom_p0 vinp vref boost_p track_off_p convert_p dacp0 vdd vss dac_switch k=1
xswitch_pd bottom_pd vinp vref boost_p track_off_p convert_p vss vdd vss dac_switch k=1
xarray_p topp bottom_p9 bottom_p8 bottom_p7 bottom_p6 bottom_p5 bottom_p4 bottom_p3 bottom_p2 bottom_p1 bottom_p0 bottom_pd cdac
xtop_p topp vtop sample vdd vss top_switch

* N SIDE
* The N bits are the P bits inverted, and the N dummy sits on vref, so the two
* arrays hold (D - 512) LSB between them and the top plates keep vtop as common mode.
xinvert9 dacp9 dacn9 vdd vss wescal_inverter
xinvert8 dacp8 dacn8 vdd vss wescal_inverter
xinvert7 dacp7 dacn7 vdd vss wescal_inverter
xinvert6 dacp6 dacn6 vdd vss wescal_inverter
xinvert5 dacp5 dacn5 vdd vss wescal_inverter
xinvert4 dacp4 dacn4 vdd vss wescal_inverter
xinvert3 dacp3 dacn3 vdd vss wescal_inverter
xinvert2 dacp2 dacn2 vdd vss wescal_inverter
xinvert1 dacp1 dacn1 vdd vss wescal_inverter
xinvert0 dacp0 dacn0 vdd vss wescal_inverter
xbootstrap_n vinn track boost_n track_off_n convert_n vdd vss bootstrap
xswitch_n9 bottom_n9 vinn vref boost_n track_off_n convert_n dacn9 vdd vss dac_switch k=512
xswitch_n8 bottom_n8 vinn vref boost_n track_off_n convert_n dacn8 vdd vss dac_switch k=256
xswitch_n7 bottom_n7 vinn vref boost_n track_off_n convert_n dacn7 vdd vss dac_switch k=128
xswitch_n6 bottom_n6 vinn vref boost_n track_off_n convert_n dacn6 vdd vss dac_switch k=64
xswitch_n5 bottom_n5 vinn vref boost_n track_off_n convert_n dacn5 vdd vss dac_switch k=32
xswitch_n4 bottom_n4 vinn vref boost_n track_off_n convert_n dacn4 vdd vss dac_switch k=16
xswitch_n3 bottom_n3 vinn vref boost_n track_off_n convert_n dacn3 vdd vss dac_switch k=8
xswitch_n2 bottom_n2 vinn vref boost_n track_off_n convert_n dacn2 vdd vss dac_switch k=4
xswitch_n1 bottom_n1 vinn vref boost_n track_off_n convert_n dacn1 vdd vss dac_switch k=2
xswitch_n0 bottom_n0 vinn vref boost_n track_off_n convert_n dacn0 vdd vss dac_switch k=1
xswitch_nd bottom_nd vinn vref boost_n track_off_n convert_n vdd vdd vss dac_switch k=1
xarray_n topn bottom_n9 bottom_n8 bottom_n7 bottom_n6 bottom_n5 bottom_n4 bottom_n3 bottom_n2 bottom_n1 bottom_n0 bottom_nd cdac
xtop_n topn vtop sample vdd vss top_switch

* COMPARATOR
* inp is the N top plate, so comp is high when the input lies above the trial code.
xcomparator topn topp clkc strong trim5 trim4 trim3 trim2 trim1 trim0 comp vdd vss comparator_outp comparator_outn comparator_latchp comparator_latchn comparator
ccomp comp vss 30f $ wire, comparator output to the controller's capture register

.ends wescal
