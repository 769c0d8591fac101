.subckt sr_latch setb resetb q vdd vss

* INPUT INVERTERS
* The StrongARM nodes see these two gates only, whose load does not depend on the stored
* state. Driving the latch gates directly gave a state-dependent offset of about 0.5 mV.
XM1 set setb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kit inverter
XM2 set setb vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ kit inverter
XM3 reset resetb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kit inverter
XM4 reset resetb vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ kit inverter

* NOR LATCH
Xnor1 reset qb qi vdd vss sr_latch_nor
Xnor2 set qi qb vdd vss sr_latch_nor

* OUTPUT BUFFER
XM5 q qb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a bridge and about 50 fF of wire
XM6 q qb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XM5, for about equal rise and fall
XM7 qdummy qi vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal load on both latch nodes
XM8 qdummy qi vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM6

.ends sr_latch

.subckt sr_latch_nor a b y vdd vss
XM1 mid a vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pair at four times the kit width, 0.2 ns of recovery at ss_hot
XM2 y b mid vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pair at four times the kit width
XM3 y a vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the kit width, as the pfets
XM4 y b vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the kit width, as the pfets
.ends sr_latch_nor
