.subckt bias vbp vdd vss

* THRESHOLD REFERENCE
* The current is V_GS(XM1)/R. XM1 runs in weak inversion, where its V_GS falls faster with
* temperature than the resistor rises, so the current falls by about 25 % from -20 to 85 C.
* XM1 is four 64 um fingers to lower its current density, which steepens that fall and
* lifts the trim step at ss_cold into its window.
XM1a ny nx vss vss sky130_fd_pr__nfet_01v8_lvt W=64 L=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 256 um total, low density for a steep V_GS slope
XM1b ny nx vss vss sky130_fd_pr__nfet_01v8_lvt W=64 L=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM1c ny nx vss vss sky130_fd_pr__nfet_01v8_lvt W=64 L=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM1d ny nx vss vss sky130_fd_pr__nfet_01v8_lvt W=64 L=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM2 vbp ny nx vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower that puts V_GS(XM1) across the resistor
XR1 nx nr1 vss sky130_fd_pr__res_high_po W=0.35 L=100 $ three segments, about 300 kohm for 1 uA
XR2 nr1 nr2 vss sky130_fd_pr__res_high_po W=0.35 L=100
XR3 nr2 vss vss sky130_fd_pr__res_high_po W=0.35 L=100

* PMOS MIRROR
XM3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as the preamp tail
XM4 ny vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DECOUPLING
* Every evaluation swings the tail's drain by about 0.6 V, and its channel charge kicks vbp.
* About 3 pF holds the kick to a few mV. The capacitors go to vss, not vdd, so that vbp
* stays low while the supply ramps and the diode XM3 charges it from below with a large
* current. Referred to vdd they held vbp at the supply, and the loop's 1 to 2 uA took 2 us
* to pull it down.
XC1 vbp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ about 0.8 pF
XC2 vbp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC3 vbp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC4 vbp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* START-UP
* While the loop is off ny is low and nx is at vss, so nstart is high and XM7 draws current
* from the diode XM3 into ny. nstart falls only when the resistor carries current (nx up),
* because sensing ny alone released the loop in weak inversion, where it crept for
* microseconds. Running, XM5 sees ny near 1 V and draws only a few nA.
XM5 nstart ny vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, off once ny is up
XM6 nstart nx vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, wins once the resistor carries current
XM7 vdd nstart ny vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts ny so that XM2 conducts

.ends bias
