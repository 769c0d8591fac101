.subckt bias vbp vdd vss

* THRESHOLD REFERENCE
* The current is V_GS(XM1)/R. XM1 runs near weak inversion, where its V_GS falls faster with
* temperature than the resistor rises, so the current falls with temperature.
XM1 ny nx vss vss sky130_fd_pr__nfet_01v8_lvt W=64 L=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ wide for a steep V_GS slope
XM2 vbp ny nx vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong enough to slew vbp and its decoupling at start-up
XR1 nx nr1 vss sky130_fd_pr__res_high_po W=0.35 L=120 $ three segments, about 340 kohm for 1 uA
XR2 nr1 nr2 vss sky130_fd_pr__res_high_po W=0.35 L=120
XR3 nr2 vss vss sky130_fd_pr__res_high_po W=0.35 L=120

* PMOS MIRROR
XM3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as the preamp tail
XM4 ny vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DECOUPLING
* Every evaluation swings the tail's drain by about 0.6 V, and its channel charge kicks vbp.
* About 3 pF holds the kick to a few mV, where the diode alone would let vbp drop 60 mV.
XC1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ inverted gate, about 0.85 pF
XC2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC4 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* START-UP
* While the loop is off ny is low and nx is at vss, so nstart is high and XM7 draws current
* from the diode XM3 into ny. nstart falls only when the resistor carries current (nx up),
* because sensing ny alone released the loop in weak inversion, where it crept for
* microseconds. Running, XM5 sees ny near 1.2 V and draws only leakage.
XM5 nstart ny vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, off once ny is up
XM6 nstart nx vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, wins once the resistor carries current
XM7 vdd nstart ny vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts ny so that XM2 conducts

.ends bias
