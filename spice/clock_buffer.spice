.subckt clock_buffer clk enable clkc clki vdd vss

* INPUTS
XMN1 clk_b clk vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pin inverter, light load on the 500 ohm pin
XMP1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the n width for equal edges
XMN2 enable_b enable vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kit minimum, slow signal
XMP2 enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ kit-sized input gate

* CONTROLLER CLOCK
XMN3 clki clk_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the flip-flop clock pins and bridge
XMP3 clki clk_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the n width for equal edges

* GATED CLOCK
XMN4 clk_and clk_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR of clk_b and enable_b gives clk and enable
XMN5 clk_and enable_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-down
XMP4 clk_and_mid enable_b vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ stacked pair, four times the n width
XMP5 clk_and clk_b clk_and_mid vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ clock on the output side of the stack
XMN6 clkc_b clk_and vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper 1 to 3
XMP6 clkc_b clk_and vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n width for equal edges
XMN7 clkc clkc_b vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sub-0.5 ns edges into about 50 fF at ss_cold
XMP7 clkc clkc_b vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the n width for equal edges

* WIRE LOADS
Cclkc clkc vss 20f $ wire: route to the comparator
Cclki clki vss 20f $ wire: route to the controller
.ends clock_buffer
