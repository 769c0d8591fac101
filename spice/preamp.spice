.subckt preamp inp inn outp outn clkc latchp latchn vbp vdd vss

* CLOCK INPUT
XM1 clkb clkc vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the kit inverter, for about 50 fF of clkb wire
XM2 clkb clkc vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the kit inverter, opens the tail switch sooner

* TAIL
* 32 units of the bias diode give about 32 uA at tt. The pair's width and the degeneration
* are scaled with the current, so the trim step is kept while the outputs ramp faster.
Xtail1 tailsrc vbp vdd preamp_tail_quad $ four bias units each
Xtail2 tailsrc vbp vdd preamp_tail_quad $ one of eight quads
Xtail3 tailsrc vbp vdd preamp_tail_quad $ one of eight quads
Xtail4 tailsrc vbp vdd preamp_tail_quad $ one of eight quads
Xtail5 tailsrc vbp vdd preamp_tail_quad $ one of eight quads
Xtail6 tailsrc vbp vdd preamp_tail_quad $ one of eight quads
Xtail7 tailsrc vbp vdd preamp_tail_quad $ one of eight quads
Xtail8 tailsrc vbp vdd preamp_tail_quad $ one of eight quads
XM3 tail gate tailsrc vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ clock switch, 30 mV drop at ss_cold

* TAIL GATE
* A NAND of clkc and both StrongARM outputs stops the tail once the latch has decided.
* Left on, the tail charged both C_out to the cascodes' limit every evaluation.
* The pull-down is two mirrored stacks, so that latchp and latchn each drive one middle
* and one bottom device and see the same load. The clkc device sits at the top of each
* stack, so that the latch-driven channels below it are already formed at vss when clkc
* rises. Placed below them, it made them draw charge from the latch nodes at every edge.
XM19 gate clkc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the tail off at reset if the latch has not decided
XM20 gate latchp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the latch node, turn-off is not timed
XM21 gate latchn vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the latch node, turn-off is not timed
XM22 gate clkc stackp1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, since only clkc loads it
XM23 stackp1 latchp stackp2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the latch node
XM24 stackp2 latchn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the latch node
XM25 gate clkc stackn1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the other stack
XM26 stackn1 latchn stackn2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the other stack
XM27 stackn2 latchp vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the other stack

* INPUT PAIR
* Each side is four repeated instances (19.2 um2) so that every finger has its own mismatch draw.
* The wells sit on vdd. Their body effect lifts the tail node enough to keep the pair in
* saturation above the cascodes, where wells on the tail left it 40 mV across and in triode.
XM4 dp inn sourcep vdd sky130_fd_pr__pfet_01v8_lvt W=13.7 L=0.35 ad=3.973 as=3.973 pd=27.98 ps=27.98 $ W/L 157, moderate inversion, I_D/g_m about 75 mV
XM5 dp inn sourcep vdd sky130_fd_pr__pfet_01v8_lvt W=13.7 L=0.35 ad=3.973 as=3.973 pd=27.98 ps=27.98 $ one of four fingers
XM6 dp inn sourcep vdd sky130_fd_pr__pfet_01v8_lvt W=13.7 L=0.35 ad=3.973 as=3.973 pd=27.98 ps=27.98 $ one of four fingers
XM7 dp inn sourcep vdd sky130_fd_pr__pfet_01v8_lvt W=13.7 L=0.35 ad=3.973 as=3.973 pd=27.98 ps=27.98 $ one of four fingers
XM8 dn inp sourcen vdd sky130_fd_pr__pfet_01v8_lvt W=13.7 L=0.35 ad=3.973 as=3.973 pd=27.98 ps=27.98 $ as XM4, the other side of the pair
XM9 dn inp sourcen vdd sky130_fd_pr__pfet_01v8_lvt W=13.7 L=0.35 ad=3.973 as=3.973 pd=27.98 ps=27.98 $ one of four fingers
XM10 dn inp sourcen vdd sky130_fd_pr__pfet_01v8_lvt W=13.7 L=0.35 ad=3.973 as=3.973 pd=27.98 ps=27.98 $ one of four fingers
XM11 dn inp sourcen vdd sky130_fd_pr__pfet_01v8_lvt W=13.7 L=0.35 ad=3.973 as=3.973 pd=27.98 ps=27.98 $ one of four fingers

* SOURCE DEGENERATION
* The trim step is (I_D/g_m + I_D*R)*2C_unit/C_out. I_D*R falls with temperature, as the
* bias current does, while I_D/g_m rises, so the step spreads 1.09 times over the corners
* instead of 1.16 without it. With the 28-unit tail a review run measured I_D*R of 15.2 mV
* at tt, 10.0 mV at ss_cold, 9.7 mV at ff_cold and 6.5 mV at ss_hot.
XR1 sourcep tail vss sky130_fd_pr__res_high_po W=0.57 L=0.52 $ width grown with the tail so that I_D*R stays, 0.52 um long to leave Magic 0.36 um of body
XR2 sourcen tail vss sky130_fd_pr__res_high_po W=0.57 L=0.52 $ width grown with the tail so that I_D*R stays, 0.52 um long to leave Magic 0.36 um of body

* CASCODES
XM12 outp vss dp vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide for a low V_SG, holds dp near 1 V
XM13 outn vss dn vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide for a low V_SG, holds dn near 1 V

* RESET
* The tail and the pair's drains are grounded too. Left floating, they leaked down for
* microseconds and the first decision after the frame's idle clocks started from another state.
XM16 tail clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest nfet, clears the tail and both sources in a few ns
XM17 dp clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest nfet, little load on the drain
XM18 dn clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest nfet, little load on the drain
XM14 outp clkb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears C_out in under 1 ns
XM15 outn clkb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears C_out in under 1 ns

* INTEGRATION CAPACITANCE
* Inverted pfet_01v8_lvt gates, the same device as the trim units, so that the process corner
* moves C_out and the trim step together.
XC1 vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 28 fF each
XC2 vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ part of C_out
XC3 vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ part of C_out
XC4 vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ part of C_out
XC11 vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ part of C_out
XC5 vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fine setting of C_out, 0.1 um of L moves the trim step by about 0.6 %
XC6 vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 28 fF each
XC7 vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ part of C_out
XC8 vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ part of C_out
XC9 vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ part of C_out
XC12 vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ part of C_out
XC10 vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fine setting of C_out, 0.1 um of L moves the trim step by about 0.6 %

.ends preamp

.subckt preamp_tail_quad drain gate vdd
XM1 drain gate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as the bias diode
XM2 drain gate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four units
XM3 drain gate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four units
XM4 drain gate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of four units
.ends preamp_tail_quad
