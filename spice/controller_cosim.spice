.subckt controller_cosim clk rst_n comp sample track enable strong
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 data_valid cal_done vdd vss

* INPUT BRIDGES
* Thresholds sit at half the supply. XSPICE would add 1 ns to every event by default.
.model controller_cosim_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(comp vss)] [clk_d rst_n_d comp_d] controller_cosim_input

* CONTROLLER
* The first node of each list is the MSB of the wrapper's vector. delay stands for
* the clock-to-output time of the synthesised registers. ngspice lowers the case of a
* whole .model line that holds an array parameter (sim_args or lib_args), quoted path
* included, so this line carries none and keeps the path in quotes.
.model controller_cosim_logic d_cosim simulation="$ROOT/build/rtl/wescal_cosim.so" delay=0.4n
acontroller [clk_d rst_n_d comp_d]
+ [sample_d track_d enable_d strong_d
+ dacp9_d dacp8_d dacp7_d dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+ data_valid_d cal_done_d] controller_cosim_logic

* OUTPUT BRIDGES
.model controller_cosim_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
aoutputs [sample_d track_d enable_d strong_d
+ dacp9_d dacp8_d dacp7_d dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+ data_valid_d cal_done_d]
+ [sample track enable strong dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 data_valid cal_done]
+ controller_cosim_output

.ends controller_cosim
