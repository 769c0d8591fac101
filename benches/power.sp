Wescal power at 1 MS/s with the controller as routed transistors
.include ../spice/wescal.spice
.include ../build/rtl/wescal_controller.spice

* STIMULUS
.param lsb = {2*vref/1024} code = 341
.param release = 0.05u
.param window_start = 3.6u window = 1u

* SUPPLIES AND REFERENCE
* The controller has its own supply source, so that its share is measured apart. The run
* starts from the operating point with reset held, because power-up is the converter
* bench's and only a frame after calibration counts here.
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vground vss 0 0
vreference reference_source 0 {vref}
rreference reference_source vref 500

* CLOCK, RESET AND INPUTS
vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n 31.05n 62.5n)
rclock clock_source clk 500
vreset reset_source 0 pwl(0 0 {release} 0 {release+0.2n} {vdd})
rreset reset_source rst_n 500
vpositive positive_source 0 {vcm+(code-511.5)*lsb/2}
vnegative negative_source 0 {vcm-(code-511.5)*lsb/2}
rpositive positive_source vinp 500
rnegative negative_source vinn 500

* CONVERTER AND CONTROLLER
xdut vinp vinn vref clk clki comp sample track enable strong
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ trim5 trim4 trim3 trim2 trim1 trim0 vdd vss wescal
xcontroller clki rst_n comp sample track enable strong
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 data_valid cal_done vdd_logic vss wescal_controller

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

* MEASUREMENT
* Conversions run back to back after calibration, so any whole microsecond holds
* exactly one frame. A run that never finished calibration gives no figure. Device
* bypass skips the idle logic's transistors and takes the run from 26 to 18 CPU
* minutes. A 1 ns step moved the figure by 0.4 uW (Convergence studies, section Power
* bench with device bypass).
.options klu reltol=1e-4 bypass=1
.tran 0.2n {window_start+window+0.02u} 0 0.5n
.save i(vsupply) i(vlogic) i(vreference) v(cal_done)
.meas tran done_level find v(cal_done) at={window_start}
.meas tran analog_charge integ i(vsupply) from={window_start} to={window_start+window}
.meas tran logic_charge integ i(vlogic) from={window_start} to={window_start+window}
.meas tran reference_charge integ i(vreference) from={window_start} to={window_start+window}
.meas tran analog_uw param='-analog_charge*vdd/window*1e6'
.meas tran controller_uw param='-logic_charge*vdd/window*1e6'
.meas tran reference_uw param='-reference_charge*vref/window*1e6'
.meas tran power_uw param='(analog_uw+controller_uw+reference_uw)/(done_level>vdd/2)'
.end
