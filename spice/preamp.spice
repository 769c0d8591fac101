.subckt preamp inp inn outp outn clkc vbp vdd vss

* CLOCK INPUT
XM1 clkb clkc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kit inverter
XM2 clkb clkc vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ kit inverter

* TAIL
* 32 units of the bias diode give about 40 uA at tt, so the outputs reach the latch trip in about 8 ns.
Xtail1 tailsrc vbp vdd preamp_tail_quad
Xtail2 tailsrc vbp vdd preamp_tail_quad
Xtail3 tailsrc vbp vdd preamp_tail_quad
Xtail4 tailsrc vbp vdd preamp_tail_quad
Xtail5 tailsrc vbp vdd preamp_tail_quad
Xtail6 tailsrc vbp vdd preamp_tail_quad
Xtail7 tailsrc vbp vdd preamp_tail_quad
Xtail8 tailsrc vbp vdd preamp_tail_quad
XM3 tail clkb tailsrc vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ clock switch, 30 mV drop at ss_cold

* INPUT PAIR
* Each side is four repeated instances (16.8 um2) so that every finger has its own mismatch draw.
* The wells sit on vdd. Their body effect lifts the tail node enough to keep the pair in
* saturation above the cascodes, where wells on the tail left it 40 mV across and in triode.
XM4 dp inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ W/L 137, moderate inversion, I_D/g_m about 65 mV
XM5 dp inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM6 dp inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM7 dp inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM8 dn inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM9 dn inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM10 dn inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM11 dn inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* CASCODES
XM12 outp vss dp vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide for a low V_SG, holds dp near 1 V
XM13 outn vss dn vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide for a low V_SG, holds dn near 1 V

* RESET
XM14 outp clkb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears C_out in under 1 ns
XM15 outn clkb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears C_out in under 1 ns

* INTEGRATION CAPACITANCE
* Inverted pfet_01v8_lvt gates, the same device as the trim units, so that the process corner
* moves C_out and the trim step together.
XC1 vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 31 fF
XC2 vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3 vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4 vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC5 vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.85 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fine setting of C_out, 0.1 um of L moves the trim step by 0.8 %
XC6 vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 31 fF
XC7 vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC8 vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC9 vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC10 vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.85 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fine setting of C_out, 0.1 um of L moves the trim step by 0.8 %

.ends preamp

.subckt preamp_tail_quad drain gate vdd
XM1 drain gate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as the bias diode
XM2 drain gate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 drain gate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 drain gate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends preamp_tail_quad
