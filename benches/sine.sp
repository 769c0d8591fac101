Wescal converter on a full-scale near-Nyquist sine: calibration, then sixteen frames
.include ../spice/wescal.spice
.include ../spice/controller_cosim.spice

* STIMULUS
* Seven cycles in sixteen frames, so the sampled phases cover the sine evenly, at 99 %
* of full scale. The sine runs from the start, through reset and calibration.
.param frequency = 437.5k amplitude = {0.99*vref/2}
.param ramp = 1u release = 3.05u

* SUPPLIES AND REFERENCE
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vground vss 0 0
vreference reference_source 0 pwl(0 0 {ramp} {vref})
rreference reference_source vref 500

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} {ramp} 0.2n 0.2n 31.05n 62.5n)
rclock clock_source clk 500
vreset reset_source 0 pwl(0 0 {release} 0 {release+0.2n} {vdd})
rreset reset_source rst_n 500

* INPUTS
bpositive positive_source 0 v = {vcm} + {amplitude}*sin(2*pi*{frequency}*time)
bnegative negative_source 0 v = {vcm} - {amplitude}*sin(2*pi*{frequency}*time)
rpositive positive_source vinp 500
rnegative negative_source vinn 500

* CONVERTER AND CONTROLLER
xdut vinp vinn vref clk clki comp sample track enable strong
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ trim5 trim4 trim3 trim2 trim1 trim0 vdd vss wescal
xcontroller clki rst_n comp sample track enable strong
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 data_valid cal_done vdd vss controller_cosim

* SENSOR-SIDE LOADS
cdata9 data9 0 10f
cdata8 data8 0 10f
cdata7 data7 0 10f
cdata6 data6 0 10f
cdata5 data5 0 10f
cdata4 data4 0 10f
cdata3 data3 0 10f
cdata2 data2 0 10f
cdata1 data1 0 10f
cdata0 data0 0 10f
cvalid data_valid 0 10f
cdone cal_done 0 10f

.options klu reltol=1e-4
.tran 0.2n 22.8u 0 1n uic
.save v(vdd) v(clk) v(rst_n) v(cal_done) v(data_valid) v(track) v(xdut.clkc) v(xdut.xcomparator.vbp)
+ v(positive_source) v(negative_source) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4)
+ v(data3) v(data2) v(data1) v(data0) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

.control
run
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(vdd) v(clk) v(rst_n) v(cal_done) v(data_valid) v(track) v(xdut.clkc) v(xdut.xcomparator.vbp) v(positive_source) v(negative_source) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
