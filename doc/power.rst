Power
=====

Wescal draws from two pins: vdd, which feeds every analog block and the controller, and
vref, which charges the DAC arrays. The power bench converts one frame of code 341 at
1 MS/s after calibration, with the controller on its own supply source, and integrates
each source's charge over one microsecond. The controller is the netlist that the stock
flow routes, run as sky130_fd_sc_hd transistors with each net's extracted capacitance
(Controller, section Clock gates and clock tree). The earlier sections below ran the
synthesised netlist with estimated loads.

Power by block with the routed controller
-----------------------------------------

The power row at commit 3b0f1a8 (``signoff sim signoff/wescal.toml power --corner tt
-j 1``, reltol 1e-4, 0.5 ns maximum step, device bypass) is 76.76 uW: vdd 44.09 uW,
controller 13.60 uW and vref 19.07 uW. The run took 19.4 minutes of wall time and
19.3 CPU minutes on one thread, with other runs sharing the machine. In the CI run at
commit e44a090, whose comparator is the redrawn one, the row is 77.11 uW, 0.35 uW more,
which is near the comparator's own rise of about 0.5 uW (section Comparator power after
the layout changes).
benches/power_blocks.py ran on the same deck with the sense sources of the earlier runs,
in 18.9 minutes, and splits it as follows.

.. list-table::
   :header-rows: 1

   * - Block
     - Routed controller, commit 3b0f1a8 (uW)
     - Synthesised controller, commit 7bc5aa0 (uW)
   * - comparator, with its bias
     - 23.24
     - 23.28
   * - DAC switch logic and bootstraps
     - 12.91
     - 12.79
   * - clock buffer
     - 7.84
     - 6.67
   * - top_bias (from vdd)
     - 0.00
     - 0.00
   * - top switches
     - 0.10
     - 0.12
   * - controller
     - 13.62
     - 14.93
   * - reference (vref pin)
     - 19.07
     - 19.41
   * - total
     - 76.78
     - 77.20

The controller's share is set by its clocking. Six dlclkp gates see every clock and pass
175 register clock edges a frame, 64 of them to the frame counter. The controller has no
clock tree and no clock inverter left, so its share fell below that of the synthesised
netlist, whose gates sat behind one shared inverter. The clock buffer draws 1.2 uW more
than before, since clki now drives the six gates' clock pins (25 fF) and the 12 fF of
clk's routing directly.

The transistor run and the flow's report_power measure different things. The bench
integrates one frame of code 341, while report_power takes the kit's typical Liberty
with the switching activity of 32 frames of a near-Nyquist sine (Controller, section
Benches). Both are given below for each netlist that was routed.

.. list-table::
   :header-rows: 1

   * - Controller netlist
     - Commit
     - Cells
     - Power bench (uW)
     - report_power (uW)
   * - routed, tree of 18 clkbuf_2, 35 hold and 34 port buffers
     - 4ca5554
     - 257
     - not run
     - 33.7
   * - routed, clkinv_1 before each gate, 3 clkbuf_2, 12 hold buffers
     - c08892f
     - 182
     - 17.98
     - 25.99
   * - routed, falling-edge flip-flops, no tree, 15 hold buffers
     - fcc7315
     - 190
     - 13.60
     - 21.24

The bench figure of commit c08892f was taken at a 0.5 ns step without device bypass,
and put the row at 80.65 uW, over the specification's 80 uW. That of commit fcc7315 is
the converged run of Convergence studies (section Power bench with device bypass).

The row is now under the specification's 80 uW but misses the 76 uW aimed at by about
0.8 uW. The next savings are in the switch row, where every dac_switch holds four
long-channel delay stages (1 um channels) that switch in every frame, and in the frame
counter's clocking. A copy of the bench's run at commit 3b0f1a8 with two stages of
1.41 um channels in place of the four gave 75.92 uW (vdd 43.13 uW, controller 13.64 uW,
vref 19.16 uW), since the delay of such a chain grows with the square of the channel
length and its gate charge only linearly. The vss switch's delay and the DAC benches were
not run on that copy, so the switch row is unchanged.

Power by block
--------------

The table is from the power bench at tt on the schematic, commit 1fb6d02 (one
bootstrap per side), at the bench's settings (reltol 1e-4, 1 ns maximum step), one run
of 29.0 CPU minutes. The split of the analog supply comes from benches/power_blocks.py
(``make power-blocks``), which reran the same deck with a 0 V sense source in the
supply branches of a copy of the analog top (39.4 CPU minutes, 74.21 uW in all). The
top switches' share is what is left of the vdd pin's 39.94 uW.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (uW)
     - Plan (uW)
   * - comparator, with its bias
     - 22.98
     - 15
   * - DAC switch logic and bootstraps
     - 12.76
     - 6
   * - clock buffer
     - 4.09
     - 6
   * - top_bias (from vdd)
     - 0.00
     - 0
   * - top switches
     - 0.11
     -
   * - controller
     - 14.84
     - 15
   * - reference (vref pin)
     - 19.37
     - 20.6
   * - total
     - 74.17
     - 64

The limit is the specification's 80 uW. The first circuit drew 79.0 uW in the same bench
(analog blocks 44.6 uW, controller 15.0 uW, reference 19.4 uW). Sharing the bootstrap
removed 4.6 uW from the analog supply, and the total is now 74.2 uW. The aim of 72 uW on
the schematic, which leaves room for the wiring that layout adds, is not reached yet.

The comparator draws 8 uW more than planned and the DAC switch logic with the bootstraps
6.8 uW more. In the switch row the shared lines (the boosted line, the helper pfets'
gate line and the reference enable, 0.1 to 0.2 pF each) and the bootstrap capacitor's
recharge cost about 5 uW together by charge arithmetic, and each dac_switch's slow vss
delay chain (four long inverters) switches once a frame. The next savings are a release
that keeps the bootstrap capacitor's charge (in the bootstrap bench at ff_cold its top
plate falls from 1.98 to about 1.75 V at each release and is recharged from vdd) and a
vss delay shared per side.

With the drawn comparator
-------------------------

The table above is from the schematic comparator. Once the comparator was drawn, the
power bench simulates its extracted netlist, and it also starts from the operating point
with reset held for 0.3 us (the frame it measures lies as far after reset release as
before). Both runs below are at tt, on one thread.

.. list-table::
   :header-rows: 1

   * - Comparator
     - Commit
     - vdd (uW)
     - controller (uW)
     - vref (uW)
     - total (uW)
   * - schematic, 32-unit tail (table above)
     - 1fb6d02
     - 39.94
     - 14.84
     - 19.37
     - 74.17
   * - first drawing, 28-unit tail
     - 7b429f3
     - 48.20
     - 14.75
     - 19.41
     - 82.36
   * - final drawing, 32-unit tail, wider StrongARM pair, doubled clock inverter and SR
       latch gates
     - 57b9542 with the bench of 7b429f3
     - 55.02
     - 14.83
     - 19.43
     - 89.28

Before its tail was gated, the drawn comparator missed the specification's 80 uW. The
first drawing, which also
brought the preamp's reset state, degeneration and smaller tail, raised the vdd share by
8.3 uW. Its wiring (about 26 fF on each preamp output, 13 fF on each latch node, 50 fF on
the preamp's clock and 60 fF on clkc) is charged at every evaluation. The sizing that
brought the extracted recovery row under 20 ns at ss_hot raised the vdd share by 6.8 uW
more. The two steps were not separated further by runs.

The largest single share was the preamp's tail, which conducted for the whole 31 ns
clock-high phase and charged both outputs far past the StrongARM's trip. Its switch is
now driven by a NAND of clkc, latchp and latchn, so the tail stops once the StrongARM has
decided. The power bench then gives 76.87 uW at tt (vdd 42.69 uW, controller 14.76 uW,
vref 19.41 uW) at commit 30fb640, under the 80 uW limit but above the 72 uW aimed for.
The split by block on the drawn comparator follows below.

The same bench on the schematic, with the gated tail and the circuit of commit 82579b1,
gives 65.37 uW at tt (vdd 31.24 uW, controller 14.72 uW, vref 19.42 uW), within the
72 uW aimed for on the schematic:

``signoff sim signoff/wescal.toml power --corner tt --schematic -j 1 --out
build/signoff/power_schematic``

It took 24.5 minutes of wall time on one thread, sharing the cores with other runs. The
extracted comparator, with its wiring, adds about 11.5 uW to the vdd share (76.87 uW at
commit 30fb640, whose circuit is the same).

Power by block with the drawn comparator
----------------------------------------

benches/power_blocks.py ran once more on the power bench's deck of the CI run at commit
7bc5aa0 (extracted comparator, gated tail), with the same sense sources, on one thread
in about 36 minutes of wall time:

``SPICE_USERINIT_DIR=build/signoff/wescal/spice OMP_NUM_THREADS=1 python3
benches/power_blocks.py build/signoff/wescal/spec/power/tt``, run in the clone that the
CI run used.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (uW)
     - On the schematic, commit 1fb6d02 (uW)
   * - comparator, with its bias
     - 23.28
     - 22.98
   * - DAC switch logic and bootstraps
     - 12.79
     - 12.76
   * - clock buffer
     - 6.67
     - 4.09
   * - top_bias (from vdd)
     - 0.00
     - 0.00
   * - top switches
     - 0.12
     - 0.11
   * - controller
     - 14.93
     - 14.84
   * - reference (vref pin)
     - 19.41
     - 19.37
   * - total
     - 77.20
     - 74.17

The copy with sense sources reads 0.26 uW more in all than the power row of the same run
(76.94 uW). The gated tail took the comparator back to about its schematic figure of
before the gating, although it now carries its drawn wiring, and the clock buffer draws
2.6 uW more, since it drives the drawn comparator's clock wiring.

Comparator power after the layout changes
-----------------------------------------

The comparator was changed after the run above: the clkc device moved to the top of each
stack of the preamp's tail gate, the StrongARM's pair widened to two 6 um fingers a side
with a 4 um tail, the integration capacitors shortened, and the input pair redrawn with a
third dummy. ``make power-blocks`` at commit b430f34 gives the split below. Its two
steps ran side by side on one thread each, the power bench in 23.4 CPU minutes and
benches/power_blocks.py in 26.4.

.. list-table::
   :header-rows: 1

   * - Block
     - Commit b430f34 (uW)
     - Commit 7bc5aa0 (uW)
   * - comparator, with its bias
     - 23.75
     - 23.28
   * - DAC switch logic and bootstraps
     - 12.95
     - 12.79
   * - clock buffer
     - 6.62
     - 6.67
   * - top_bias (from vdd)
     - 0.00
     - 0.00
   * - top switches
     - 0.10
     - 0.12
   * - controller
     - 14.78
     - 14.93
   * - reference (vref pin)
     - 19.42
     - 19.41
   * - total
     - 77.62
     - 77.20

The power row of the same run is 77.61 uW (vdd 43.40 uW, controller 14.78 uW, vref
19.42 uW). The comparator draws 0.47 uW (2 %) more than before, so its aim of no rise is
not met. A short deck of the comparator alone at tt (1 mV decisions of alternating sign at
16 MHz, less the idle current), run while working and not kept, puts the energy of one
decision at 2.101 pJ at commit 2693e79 and 2.119 pJ at commit b430f34, which accounts
for about 0.2 uW at 1 MS/s. Split by the gate net of each pfet on vdd (on the drawing of
commit 77e288d), the wider StrongARM pair takes 0.094 pJ more to reset its nodes and
saves 0.076 pJ in the preamp's tail, since the latch fires sooner, and the reordered tail
gate adds about 0.03 pJ (commit 3d64c82). The rest of the rise was not traced. The
search unit, drawn at commit 2693e79, lies between the two runs of the table.

Which code the bench converts
-----------------------------

The reference's share depends most on the code, while the other blocks do nearly the
same work in every frame. By charge arithmetic for this array the reference delivers 18.4 pJ
for code 341, 19.8 pJ for code 0 (the worst code) and 15.3 pJ on average over a
full-scale sine, so the frame that the bench converts draws 3.1 uW more than a sine's
mean and 1.4 uW less than the worst code. The bench measured 19.4 uW from vref for code
341, which includes the top_bias weak path and the reference's 500 ohm source loss.

``make power-codes`` shows it on transistors, with the comparator extracted. It runs the
power bench at tt for the eight codes at which a full-scale sine sampled at eight phases
over its rising half lands (10, 86, 227, 412, 611, 796, 937 and 1013; the falling half
visits the same codes), and for code 0, and measure.power_codes averages the eight, which
is the midpoint rule for the sine's mean over a period. The run was made at commit
b42af36. Codes 227 and 611 were killed by the machine's memory limit when nine runs and
another long simulation shared it (each run holds about 2.5 GB), and were run again
alone at the same commit; the target now runs six at once.

.. list-table::
   :header-rows: 1

   * - Code
     - vdd (uW)
     - controller (uW)
     - vref (uW)
     - total (uW)
   * - 0
     - 41.05
     - 14.32
     - 20.89
     - 76.25
   * - 10
     - 42.16
     - 14.37
     - 20.87
     - 77.40
   * - 86
     - 42.18
     - 14.53
     - 20.75
     - 77.47
   * - 227
     - 41.26
     - 14.33
     - 20.19
     - 75.77
   * - 412
     - 40.89
     - 14.41
     - 18.78
     - 74.08
   * - 611
     - 40.73
     - 14.15
     - 16.70
     - 71.58
   * - 796
     - 40.72
     - 14.21
     - 13.70
     - 68.64
   * - 937
     - 40.81
     - 14.38
     - 10.91
     - 66.10
   * - 1013
     - 39.56
     - 14.31
     - 9.22
     - 63.09
   * - 341, the power row (CI run at commit b42af36)
     - 42.75
     - 14.77
     - 19.41
     - 76.94

A full-scale sine's mean is 71.76 uW, so the frame that the power row converts draws
5.2 uW more than it. The worst code run is 86, at 77.47 uW, 0.5 uW above code 341 and
2.5 uW under the 80 uW limit. Unlike the charge arithmetic above, the vdd share moves
with the code too, by up to 2.6 uW, since the switch logic's work depends on which bits
are set, so the total peaks at code 86 although the reference draws most at code 0.
Only nine codes were run, so a code between them may draw somewhat more than code 86.
