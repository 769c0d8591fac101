.subckt strongarm inp inn clkc outp outn vdd vss

* CLOCK INPUT
XM1 clkb clkc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kit inverter
XM2 clkb clkc vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ kit inverter
XM3 clk clkb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four reset gates
XM4 clk clkb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XM3, for about equal rise and fall

* TAIL AND INPUT PAIR
* The inputs start at vss and rise with the preamp outputs, so the latch fires when
* their common mode passes the lvt threshold. The pair is wide, so that it fires at a
* lower output level and sooner after the clock. L of 0.35 um trips lower than 0.25 or
* 0.5 um at this width.
XM5 tail clk vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 27, since 6 um won only 0.1 ns of recovery for more clock charge
XM6 sp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two fingers of 6 um, 4.2 um2 for a low trip and offset
XM6b sp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ second finger
XM7 sn inn tail vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM6, the other side of the pair
XM7b sn inn tail vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ second finger

* CROSS-COUPLED PAIR
XM8 outn outp sp vss sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ longer than minimum for matching
XM9 outp outn sn vss sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ longer than minimum for matching
XM10 outn outp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nfets, longer than minimum for matching
XM11 outp outn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nfets, longer than minimum for matching

* RESET
XM12 outp clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small: the 31 ns low half clock leaves ample time, and each loads clk
XM13 outn clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small: the 31 ns low half clock leaves ample time, and each loads clk
XM14 sp clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small: the 31 ns low half clock leaves ample time, and each loads clk
XM15 sn clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small: the 31 ns low half clock leaves ample time, and each loads clk

.ends strongarm
