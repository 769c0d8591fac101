.subckt trim_array outp outn search t5 t4 t3 t2 t1 t0 vdd vss

* BIT DRIVERS
* A unit is on (inverted) when its source and drain sit at vdd and off (depleted) at vss.
* A set bit turns its outn units on and its outp units off, so outp rises faster and a
* higher code acts like a positive input.
* The channel charge of a group flows through its driver while the outputs ramp. Drivers
* scale with the group, because a kit inverter on 32 units lagged enough to cost the
* 31 to 32 carry a third of a step.
Xdrive5 t5 sp5 sn5 vdd vss trim_array_driver size=8
Xdrive4 t4 sp4 sn4 vdd vss trim_array_driver size=4
Xdrive3 t3 sp3 sn3 vdd vss trim_array_driver size=2
Xdrive2 t2 sp2 sn2 vdd vss trim_array_driver
Xdrive1 t1 sp1 sn1 vdd vss trim_array_driver
Xdrive0 t0 sp0 sn0 vdd vss trim_array_driver

* OUTP UNITS
Xp5 outp sp5 vdd trim_array_x32
Xp4 outp sp4 vdd trim_array_x16
Xp3 outp sp3 vdd trim_array_x8
Xp2 outp sp2 vdd trim_array_x4
Xp1 outp sp1 vdd trim_array_x2
Xp0 outp sp0 vdd trim_array_x1

* OUTN UNITS
Xn5 outn sn5 vdd trim_array_x32
Xn4 outn sn4 vdd trim_array_x16
Xn3 outn sn3 vdd trim_array_x8
Xn2 outn sn2 vdd trim_array_x4
Xn1 outn sn1 vdd trim_array_x2
Xn0 outn sn0 vdd trim_array_x1

* SEARCH OFFSET
* The controller's search truncates, so the code it keeps leaves the comparator leaning
* negative by up to a step. One unit switched on outp during the search only leans the
* comparator half a step negative while it is trimmed, which centres the residual in
* conversion. Its twin on outn is always off, so the two outputs keep equal loads.
Xdrive_search search search_off search_on vdd vss trim_array_driver
Xp_search outp search_on vdd trim_array_x1
Xn_search outn vss vdd trim_array_x1

.ends trim_array

.subckt trim_array_driver bit sp sn vdd vss size=1
XM1 bitb bit vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kit inverter
XM2 bitb bit vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ kit inverter
XM3 sn bitb vdd vdd sky130_fd_pr__pfet_01v8 W={size} L=0.15 ad={0.29*size} as={0.29*size} pd={2*(size+0.29)} ps={2*(size+0.29)} $ scaled with the group
XM4 sn bitb vss vss sky130_fd_pr__nfet_01v8 W={0.65*size} L=0.15 ad={0.1885*size} as={0.1885*size} pd={2*(0.65*size+0.29)} ps={2*(0.65*size+0.29)}
XM5 sp sn vdd vdd sky130_fd_pr__pfet_01v8 W={size} L=0.15 ad={0.29*size} as={0.29*size} pd={2*(size+0.29)} ps={2*(size+0.29)} $ scaled with the group
XM6 sp sn vss vss sky130_fd_pr__nfet_01v8 W={0.65*size} L=0.15 ad={0.1885*size} as={0.1885*size} pd={2*(0.65*size+0.29)} ps={2*(0.65*size+0.29)}
.ends trim_array_driver

* UNIT AND BINARY GROUPS
.subckt trim_array_x1 gate control vdd
XM1 control gate control vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest lvt gate, about 1.0 fF between on and off
.ends trim_array_x1

.subckt trim_array_x2 gate control vdd
X1 gate control vdd trim_array_x1
X2 gate control vdd trim_array_x1
.ends trim_array_x2

.subckt trim_array_x4 gate control vdd
X1 gate control vdd trim_array_x2
X2 gate control vdd trim_array_x2
.ends trim_array_x4

.subckt trim_array_x8 gate control vdd
X1 gate control vdd trim_array_x4
X2 gate control vdd trim_array_x4
.ends trim_array_x8

.subckt trim_array_x16 gate control vdd
X1 gate control vdd trim_array_x8
X2 gate control vdd trim_array_x8
.ends trim_array_x16

.subckt trim_array_x32 gate control vdd
X1 gate control vdd trim_array_x16
X2 gate control vdd trim_array_x16
.ends trim_array_x32
