.subckt top_bias_leg a b vss
XR1 a n1 vss sky130_fd_pr__res_high_po W=0.35 L=150 $ narrowest poly for the fewest squares of area
XR2 n1 n2 vss sky130_fd_pr__res_high_po W=0.35 L=150 $ ten segments, 1.3 Mohm at ff_cold
XR3 n2 n3 vss sky130_fd_pr__res_high_po W=0.35 L=150 $ segment
XR4 n3 n4 vss sky130_fd_pr__res_high_po W=0.35 L=150 $ segment
XR5 n4 n5 vss sky130_fd_pr__res_high_po W=0.35 L=150 $ segment
XR6 n5 n6 vss sky130_fd_pr__res_high_po W=0.35 L=150 $ segment
XR7 n6 n7 vss sky130_fd_pr__res_high_po W=0.35 L=150 $ segment
XR8 n7 n8 vss sky130_fd_pr__res_high_po W=0.35 L=150 $ segment
XR9 n8 n9 vss sky130_fd_pr__res_high_po W=0.35 L=150 $ segment
XR10 n9 b vss sky130_fd_pr__res_high_po W=0.35 L=150 $ segment
.ends top_bias_leg

.subckt top_bias vref vtop strong vdd vss

* INPUTS
XMN1 strong_b strong vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kit-sized input gate
XMP1 strong_b strong vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the n width
XMN2 strong_in strong_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kit minimum
XMP2 strong_in strong_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the n width

* WEAK DIVIDER
Xweak_high vref vtop vss top_bias_leg
Xweak_low vtop vss vss top_bias_leg

* STRONG DIVIDER
XMP3 strong_high strong_b vref vref sky130_fd_pr__pfet_01v8 W=48 L=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ about 300 ohm at ss_cold, n-well on vref against body effect
XRH strong_high vtop vss sky130_fd_pr__res_high_po W=1 L=20 $ about 7 kohm, tau under 100 ns into both arrays
XRL vtop strong_low vss sky130_fd_pr__res_high_po W=1 L=20 $ matches the upper leg
XMN3 strong_low strong_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 250 ohm, roughly balances the p switch at tt

* DECOUPLING
XC1 vtop vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 $ 2 pF holds vtop while the top switches share charge
.ends top_bias
