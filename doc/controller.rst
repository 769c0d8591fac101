Controller
==========

The controller is one synchronous SystemVerilog module, rtl/wescal_controller.sv. Every
register acts on the falling edge of the 16 MHz bit clock, and the comparator decides
while the clock is high, so each decision is captured half a period after the
comparator's clock edge. rtl/synth.tcl maps it onto sky130_fd_sc_hd with its register
groups behind dlclkp clock gates, and the stock OpenROAD flow places and routes that
netlist. The power bench runs the routed netlist as transistors, each net loaded with
the capacitance of the flow's extraction.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 16 MHz bit clock, which must run during reset
   * - rst_n
     - input
     - asynchronous active-low reset, released through a two-stage synchroniser
   * - comp
     - input
     - SR latch output of the comparator, high when the trimmed comparator leans positive
   * - sample
     - output
     - closes the top switches, held high through reset and calibration
   * - track
     - output
     - connects the bottom plates to the input
   * - enable
     - output
     - gates the comparator clock in the clock buffer
   * - strong
     - output
     - selects the fast path of the top-plate bias during reset and calibration
   * - dacp[9:0]
     - output
     - P-side DAC code, 512 through reset and calibration
   * - trim[5:0]
     - output
     - trim code, 32 at reset
   * - data[9:0]
     - output
     - offset-binary result of the last frame
   * - data_valid
     - output
     - high for one clock in every frame
   * - cal_done
     - output
     - high once the trim code is found

Timing
------

Edges are counted as falling edges of clk after reset release. The two synchroniser
stages take edges 1 and 2, and edges 3 to 10 settle the top plates. enable rises at edge
10, so the comparator fires 30 times for the six trim bits of five votes each, and
falls at edge 40. Edge 41 raises cal_done and track and drops strong, which makes it
clock 15 of a frame that does not exist. Conversions then follow the frame table of the
architecture without a gap.

.. list-table::
   :header-rows: 1

   * - Frame clock (falling edge)
     - sample, track
     - enable
     - data_valid
   * - 15
     - rise
     -
     - falls
   * - 3
     - fall
     - rises
     -
   * - 4 to 12
     -
     - high
     -
   * - 13
     -
     - falls
     -
   * - 14
     -
     -
     - rises, data updated

The comparator therefore evaluates on the rising edges of clocks 4 to 13, ten times a
frame, and never between frames.

Clock gates and clock tree
--------------------------

Every register is a falling-edge flip-flop with an asynchronous reset (dfrtn_1) behind
one of six dlclkp gates, and every gate takes clk itself on its CLK pin. The gate's
latch is open while clk is low and holds from the rising edge, so an enable that moves
on falling edges passes or blocks the next falling edge whole, and a closed gate holds
its output low. The kit has no falling-edge flip-flop with a set, so the five registers
that reset high (sample, strong, trim[5], trial[5] and dacp[9]) are reset flip-flops
between inverters.

.. list-table::
   :header-rows: 1

   * - Gate enable
     - Registers
     - Clocks a frame in conversion
   * - control_clock_enable
     - sample, track, enable, strong, data_valid, cal_done, searching, reset_sync[1:0]
     - 4
   * - count_clock_enable (reset_n)
     - count[3:0]
     - 16
   * - trim_clock_enable (searching)
     - trim, trial, ones
     - 0
   * - sar_upper_clock_enable
     - dacp[9:5]
     - 6
   * - sar_lower_clock_enable
     - dacp[4:0]
     - 7
   * - data_clock_enable
     - data[9:0]
     - 1

So 175 register clock edges pass in a frame, and the six gates see all 16 clocks. clk
reaches the six gate pins and nothing else. CTS builds a tree of at least one level,
which for these six sinks was three clkbuf_2 that switch on every clock, so
flow/post_cts.tcl removes them after CTS and repairs hold again without them. The clock
buffer of the analog top drives the gates directly.

Hold repair (HOLD_SLACK_MARGIN of 0.05 ns) leaves 15 dlygate4sd3_1, all on direct
register-to-register paths between two gates: dacp to data (10), the reset synchroniser
(2), trial[5] (2) and count[0] (1). On these paths the flip-flop's clock-to-output
delay at the fast corner (about 0.26 ns) is shorter than the 0.25 ns clock uncertainty,
the margin and the skew between two gates of different load (up to about 0.07 ns) taken
together, so they come from the constraints and not from a tree. They switch only with
their data.

Benches
-------

reset_test (``make reset-test``) runs the controller alone in Icarus. rst_n and comp
start unknown, and comp stays unknown until the first enabled rising edge, as the SR
latch would. The test asserts reset away from any edge, releases it, and runs through
calibration and two frames. It does this again for a reset held during a frame and for a
reset pulse of 9 ns, shorter than a clock phase. From the first edge after the first
reset, every output bit is examined at every clock edge, rising and falling. The test
prints unknown_outputs (bits that were X or Z) and checked_outputs (bits examined), and
stops with an error if cal_done does not come within 52 clocks.

logic_bench (``make logic-bench``) is a Verilator bench around the real-number model of
the analog side (wescal_analog_model), with the parameters of
tests/cases/logic_bench.params: an ideal DAC, no comparator noise, and a trim step of
0.70 mV. A C++ driver runs the bench once for each of nine comparator offsets, each
placed halfway between the flip points of trim codes 0, 1, 15, 31, 32, 33, 47, 62 and 63
and of the code above. Each run checks the following.

- sample, track, enable, strong, data_valid and cal_done against the timing above, just
  after every falling edge and again before the next rising edge, from reset to the end.
- enable changes only while clk is low.
- The comparator clock fires exactly 30 times up to cal_done and exactly 10 times in
  each frame.
- dacp holds 512 until cal_done.
- The trim code at cal_done is the one that the offset was placed for, and it stays there.
- Eleven conversions of inputs at code centres (0, 1, 255, 511, 512, 513, 767, 1022,
  1023, 341, 341) give their codes, data changes only at clock 14, and the two equal
  inputs at the end give two data_valid strobes.

The driver prints failures and checks summed over the nine runs. A run that ends before
its $finish counts as a failure.

flow (``make flow``, flow/run.sh) takes the synthesised netlist through the stock
OpenROAD flow for sky130hd, with CORNERS = slow fast on the kit's ss_100C_1v60 and
ff_n40C_1v95 Liberty (the nearest to 1.62 V at 85 C and 1.98 V at -20 C), a 62.5 ns
clock, a 5 % derate on every delay and the clock tree of the section above. Its outputs
get no port buffers (DONT_BUFFER_PORTS), because they drive gates inside the macro. The
constraints in
flow/constraint.sdc take comp as valid 20 ns after the rising edge (the recovery limit),
require the analog controls within 5 ns of the falling edge so that the DAC keeps its
settling time, and leave rst_n untimed, since it enters through the synchroniser. The
flow's own Yosys script would drop the clock gates, so the netlist enters the flow
through SYNTH_NETLIST_FILES. ``make`` runs the same flow once more for the power bench
(flow/route.sh into build/rtl/routed), because benches share no results, and
rtl/routed_loads.py writes its 6_final.v as a SPICE subcircuit of the kit's cells, with
each net's total extracted capacitance from 6_final.spef plus 1 fF of drain junction per
unit of driver strength. flow/report.tcl then reads the routed design with the
flow's extracted parasitics and prints the figures. The power comes from report_power at
the typical corner with the switching activity of a gate-level Icarus run of the routed
netlist (the kit's functional models, a unit delay on registers and latches only) over
32 frames of a 437.5 kHz full-scale sine after calibration.

The planted fault tests/faults/sar_bit_order.patch makes the SAR decide its bits from
the LSB up, a slip in the shift that picks the bit under decision. It is aimed at
logic_bench. Run by hand on a patched copy at commit 88e4ff4, the bench gave 99 failures
in 5931 checks, every one a wrong code.

Results
-------

Each figure below comes from ``signoff sim signoff/wescal.toml BENCH --corner tt -j 1``.
The benches have no corner of their own, so tt only names the run. The reset test and
the logic bench ran at commit 88e4ff4, the latter with the real-number model at commit
0f9a754. The flow ran at commit 3b0f1a8, whose controller netlist is that of commit
fcc7315.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - CPU time of the run
   * - reset_test: unknown outputs, of bits checked
     - 0 of 19,344
     - 1.3 s
   * - logic_bench: failures, of checks
     - 0 of 6,003
     - 13.7 s, of which about 12 s is the Verilator build
   * - flow: routing and antenna violations
     - 0 and 0
     - 1.5 min
   * - flow: worst setup slack, slow and fast
     - 1.88 ns and 3.69 ns
     -
   * - flow: worst hold slack, slow and fast
     - 0.72 ns and 0.050 ns
     -
   * - flow: cells (fill and tap excluded)
     - 190, with 48 flip-flops and 6 clock gates
     -
   * - flow: power at 16 MHz, typical Liberty
     - 21.24 uW, leakage 0.008 uW
     -

The worst setup path is at the slow corner, against the 5 ns that the analog controls
are given after the falling edge. The worst hold path is at the fast corner, where the
flow repaired to its 0.05 ns margin.

Synthesis gives 169 cells. The flow's report counts the routed design's cells by kind
as follows.

.. list-table::
   :header-rows: 1

   * - Kind
     - Cells
   * - sequential (dfrtn_1)
     - 48
   * - clock gates (dlclkp_1)
     - 6
   * - clock buffers
     - 0
   * - timing repair buffers: hold (dlygate4sd3_1)
     - 15
   * - timing repair buffers: placement (buf_2, buf_4)
     - 6
   * - inverters
     - 6
   * - other combinational cells, tie cell included
     - 109
   * - fill and tap (no devices)
     - 601 and 75

report_power splits its 21.24 uW into 10.9 uW of sequential cells, 5.3 uW of
combinational cells and 5.1 uW of clock network (the six gates). Before the registers
moved to falling edges, the routed netlist of commit c08892f held three clkbuf_2 and a
clkinv_1 before each gate, and report_power gave 26.0 uW, 10.3 uW of it in the clock
network. The first routed netlist (commit 4ca5554) held 257 cells with 35 hold buffers,
34 port buffers and 18 clkbuf_2, and gave 33.7 uW.

The power bench gives the routed controller of commit fcc7315 13.60 uW for one frame of
code 341, and 17.98 uW for that of commit c08892f (Power, section Power by block with the
routed controller). The flow running inside ``make`` takes about 80 s of wall time on
one thread.
