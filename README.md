# Wescal

Wescal is a 10-bit, 1 MS/s fully differential successive-approximation ADC macro in
SKY130 for one column of an image sensor's read-out. It runs from a single 1.62 to
1.98 V supply at -20 to 85 C, takes a 16 MHz bit clock and a 1.2 V reference, and
converts 2.4 Vpp differential around a 0.6 V common mode (1 LSB = 2.34 mV). Every reset
release starts a calibration that nulls the comparator's offset with a 6-bit capacitive
trim array before conversions begin.

The converter is hand-written transistor-level SPICE for ngspice 45. The comparator, with
its trim array and bias, is drawn by a klayout.db script, and every bench that holds it
simulates its extracted netlist. The controller is synthesisable SystemVerilog,
co-simulated in ngspice through d_cosim and Verilator, and synthesised to sky130_fd_sc_hd
and routed by the stock OpenROAD flow for the power run.

## Block diagram

```
            vref (500 ohm)                     vtop = vref/2 from top_bias
              |                                   |
 vinp ->[dac_switch x11]->[cdac 8.19 pF]--topp--[top_switch]--+
 vinn ->[dac_switch x11]->[cdac 8.19 pF]--topn--[top_switch]--+
                                            |   |
             +------------------------------+---+--------------------------+
             | comparator: bias, preamp -> trim_array -> strongarm -> sr_latch |--> comp
             +----------------------------------^---------------------------+
 clk (500 ohm) -> clock_buffer --clkc (gated)---+
                        | clki
                        v
       rst_n -> wescal_controller <-- comp
                  | sample, track, enable, strong, dacp[9:0], trim[5:0]  (to the analog blocks)
                  | data[9:0], data_valid, cal_done                      (to the sensor)
```

The input is sampled on the bottom plates of two binary-weighted MIM arrays, and the
arrays are then switched between vref and ground one bit per clock. One bootstrap per
side drives the gates of all eleven sampling switches on that side. The comparator's
first stage is a dynamic integrating preamplifier with a cascoded, source-degenerated
PMOS input pair, whose tail and drains are grounded while it resets. The trim array loads
its outputs with MOS gate capacitors, and a StrongARM latch and an SR latch follow. While
the controller searches the trim code, its strong output holds the comparator's search
pin high, which switches one trim unit (half a step) onto outp, so that the truncating
search leaves a residual centred on zero. The
comparator's last four ports (outp, outn, latchp, latchn) are left open in the analog top
and let the benches hold the comparator itself. The top switches (sample) and the
bottom-plate input switches (track) are
driven apart, so the bottom plates hold DAC code 512 and never see the input during
reset and calibration.

| Block | File |
|---|---|
| Analog top | spice/wescal.spice |
| Clock buffer, bootstrap, DAC switch, DAC array, top switch, top-plate bias | spice/clock_buffer.spice, spice/bootstrap.spice, spice/dac_switch.spice, spice/cdac.spice, spice/top_switch.spice, spice/top_bias.spice |
| Comparator (bias, preamp, trim array, StrongARM, SR latch) | spice/comparator.spice and its five leaf files |
| Controller | rtl/wescal_controller.sv |
| Controller benches and flow | verif/, flow/ |
| Real-number model of the analog side, the converter model, its sine bench | model/wescal_analog_model.sv, model/wescal_model.sv, model/wescal_sine_bench.sv |
| d_cosim wrapper and bridges | rtl/wescal_cosim.sv, spice/controller_cosim.spice |

## Drawn comparator

![Drawn comparator](doc/comparator_layout.png)

The comparator (bias, preamp, trim array, StrongARM and SR latch) is drawn as one cell by
layout/comparator.py, a klayout.db script. `make layout` writes build/gds/comparator.gds,
and `make picture` redraws the picture above, which is generated and committed with its
script. signoff/comparator.toml holds the cell to the kit's KLayout and Magic DRC, to LVS
with Magic and netgen, and runs the recovery bench on the extracted netlist at the four
corners. signoff/wescal.toml lists the comparator as a drawn leaf, so every bench that
holds it simulates the extracted netlist, except noise_schematic.

Devices stand in rows about a vertical axis. Sources and drains drop on met1 into
channels of met2 tracks, gates rise into the channel above, and nets that leave a channel
climb on met3 trunks placed by hand. Every finger has the width of one schematic device,
because the models are binned by width.

- The input pair is common-centroid, A B B A, each letter two 13.7 um fingers sharing a
  drain, with a dummy finger wholly on vdd at each end of the row and one between the
  B pairs, so that both sources face vdd alike.
- Everything on outp is drawn left and mirrored right for outn: cascode, C_out, the trim
  groups and the output reset.
- The StrongARM's input pair is two 6 um fingers a side, drawn A B B A, and its
  cross-coupled devices, its resets and the SR latch's inputs are mirrored the same way.
- Each channel has supply tracks at its edges, so that no clock runs beside an output.

Comparator layout, section Matched-pair parasitics, gives each matched pair's extracted
capacitance.

| Figure (extracted, comparator configuration in the CI run named under Results) | Value |
|---|---|
| Size | 28,767 um² |
| LVS | match, 141 device instances as netgen counts them, 17 ports |
| Wiring capacitance | 1866 fF |

## Results

The figures below are from the `signoff run` of signoff/wescal.toml and
signoff/comparator.toml inside one run of `.ci/run` on a fresh clone at commit e44a090,
copied from their spec/table.md. The comparator is simulated from its extracted layout in
every bench but noise_schematic, the controller in the power bench from its routed
netlist with each net's extracted capacitance, and every other block from its schematic
with estimated wire loads. The noise figures are estimates from .noise. Mismatch rows hold
20 samples at ss_hot and ff_cold. That run took 40.4 minutes on 8 cores and 225 CPU
minutes, over the 30 minutes and 200 CPU minutes aimed for (signoff/pending, ci_wall_time).
A second clean-clone run at commit a871955, whose routed-loads script writes the same
controller netlist, gave the same tables in 43.5 minutes and 234 CPU minutes.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Conversion at tt, worst code error of six | at most 2 LSB | 0 LSB | tt | transistors, comparator extracted | met |
| Conversion at every corner | at most 2 LSB | 0 LSB | every corner | transistors, comparator extracted | met |
| Calibration time | at most 48 clocks | 41 clocks | every corner | transistors with logic | met |
| Bias start-up | at most 1 us | 0.59 us | ss_hot | transistors | met |
| Power at 1 MS/s | at most 80 uW | 77.11 uW | tt | transistors with the routed controller, comparator extracted | met |
| Recovery, 1.2 mV after 100 mV, at the searched code | at most 20 ns | 17.75 ns | ss_hot | extracted | met |
| Untrimmed offset inside the trim range | at least 0 mV | 8.91 mV | ss_hot sample 1 | extracted | met |
| Residual offset after calibration | within 1.5 mV | -0.40 mV | ff_cold sample 7 | extracted | met |
| Trim reach from code 32 | at least 20 mV | 21.04 mV | ss_cold | extracted | met |
| Trim step | at most 0.8 mV | 0.745 mV | ff_cold | extracted | met |
| Comparator noise (estimate) | at most 250 uV | 98.3 uV | ss_hot | extracted | met |
| Comparator noise (estimate) | at most 250 uV | 113.4 uV | ss_hot | schematic | met |
| Kickback (stretch) | at most 0.25 LSB | 2.03 LSB | ff_cold | extracted | missed |
| SNDR, near-Nyquist sine | at least 56 dB (59 dB stretch) | 61.68 dB | ss_cold | model, parameters from block runs | met |
| Model against transistors, six codes | at most 1 LSB | 0 LSB | every corner | model and transistors | met |
| Logic bench failures, checks | 0, at least 1 | 0, 6003 | once | RTL and model | met |
| Reset test unknown outputs, checked bits | 0, at least 1 | 0, 19344 | once | RTL in Icarus | met |
| Flow violations, setup slack, hold slack | 0, at least 0 ns, at least 0 ns | 0, 1.88 ns, 0.050 ns | slow and fast | routed controller | met |
| Comparator DRC, LVS, extraction and planted layout fault | clean, match, caught | | | drawn | met |

The recovery row's figure comes at the code that the comparator's own search finds at
each corner, with the residual printed beside it. Over the 40 calibration samples the
residual lies from -0.40 to +0.30 mV, centred by the search unit. The kickback stretch
row is missed with the plates 600 mV apart, where the conducting side of the input pair
puts its gate charge onto its own plate, and it recovers to below 1e-4 LSB before the
next edge (Design failures, section Comparator layout). The planted faults in the DAC's weights (sndr bench), in the SAR's bit order (logic bench)
and in the most significant trim group, halved in the schematic and the drawing alike so
that LVS still matches (trim bench), are caught, and so is the comparator's layout fault,
by LVS. The older fault that halves a trim group in the schematic alone is not caught,
because every bench simulates the extracted comparator, and it stays in the run as a
listed miss. Outside CI, recovery on each of
the 20 ss_hot calibration samples at its own code took 16.38 to 19.03 ns, and the noise
bench on five ss_hot mismatch samples gave 94.07 to 102.1 uV (Comparator calibration and
recovery, commit d3c654a and 94db781), the transistor sine run (`make sine`) fits to
63.1 dB at tt and 62.2 dB at ss_cold, and the comparator's untrimmed offset over 300
samples has a sigma of 3.72 mV at ss_hot and 4.00 mV at ff_cold, each on the comparator
before the search unit (doc/ names the run of each). The crossings of
crossings/crossings.toml have not been rerun on the redrawn comparator. The open items,
with their reasons, are listed in signoff/pending.

## Set-up

The project needs ngspice 45, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy,
pytest and the klayout module, Magic and netgen (for signoff's layout checks), the SKY130
PDK under `$PDK_ROOT` (sky130A, with sky130_fd_pr and sky130_fd_sc_hd), and `signoff`, the sign-off command that runs every bench over the
corners and holds each figure to the specification's limits. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the open list in signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make demo` | builds the controller and runs the converter at the typical corner, printing the six codes beside their ideal codes |
| `make test` | what CI runs: the Python tests, then `signoff run signoff/wescal.toml` over every corner and mismatch sample, with `signoff run signoff/comparator.toml` (DRC, LVS, extraction and the recovery row of the drawn comparator) beside it |
| `make layout` | draws the comparator into build/gds/comparator.gds |
| `make picture` | redraws doc/comparator_layout.png from the layout (generated, committed with its script layout/plot.py) |
| `make crossings` | each block's shortest bench, the converter and its calibration at the crossings of crossings/crossings.toml, outside CI |
| `make comparator_300` | the comparator alone over 300 mismatch samples at ss_hot and ff_cold, then the offset's mean and sigma and the smallest distance inside the trim range at each corner |
| `make sine` | the transistor sine run at tt and ss_cold, outside CI |
| `make model` | builds the real-number model (build/model/) and runs the sndr bench at tt: block runs, then the model's sine, printing SNDR, ENOB and SFDR |
| `make power-blocks` | the power bench at tt, then its split by block from a copy of the deck with sense sources |
| `make power-codes` | the power bench at tt for the eight codes of a full-scale sine's midpoint rule and for code 0, then the sine's mean and the worst code, outside CI |
| `make recovery-samples` | the calibration and recovery benches on the 20 ss_hot mismatch samples, each recovery at its own searched code, and the table of delays and residuals in doc/calibration.rst, outside CI |
| `make noise-samples` | the noise bench on five ss_hot mismatch samples, outside CI |
| `make reset-test` | the controller alone in Icarus from an undefined start, counting output bits that are unknown at any clock edge |
| `make logic-bench` | the controller's self-checking Verilator bench around the real-number model |
| `make flow` | the synthesised controller through the stock OpenROAD flow (sky130hd) at the slow and fast corners, with its power at 16 MHz |

`make` alone builds the d_cosim library (build/rtl/wescal_cosim.so), the synthesised
controller netlist (build/rtl/wescal_controller.spice) and the comparator's layout.

## Benches

Each bench is a plain ngspice deck in benches/, fed from `{vdd}`, `{vref}` and `{vcm}`,
with every signal and clock through 500 ohm. Python measurement code is in measure/ and
its tests are in tests/.

| Bench | Rows | Method |
|---|---|---|
| converter | conversion_typical, conversion, calibration_time, bias_startup, model_agreement | a command (measure/converter_model.py) that runs benches/converter.sp: supplies ramp from 0 V, reset released 2 us later with a full-scale 500 kHz sine on the input, calibration, then six conversions at code centres from code 0 to 1023; then the block runs and the real-number model on the same six inputs |
| sndr | sndr, sndr_stretch | a command (measure/sndr.py): the block runs in benches/blocks/ and the noise bench's deck at the corner give the model's parameters, and the model converts 1024 samples of a 499 kHz sine at 99 % of full scale |
| calibration | offset_in_range, residual_offset | per mismatch sample, offsets at trim codes 32, 0 and 63, the controller's calibration, then the offset at the code it found, as a single evaluation from rest (the row's figure), as the third of three continuous clocks and as the first evaluation after six idle clocks |
| trim | trim_span, trim_step | offset at codes 0, 32 and 63 and across every major carry, each code applied from the operating point and each decision read as the clock falls |
| recovery | recovery | the controller's calibration through d_cosim finds the code and the residual at that code is searched, then 1.2 mV decisions right after 100 mV of the other sign at that code, inputs loaded by the DAC, the residual printed beside the delay |
| noise, noise_schematic | noise, noise_schematic | the clocked comparator searches its own code with the search pin high, then the input at which it flips; .noise at two held points of the comparator at that code and input (preamp mid-integration, latch integrating), each weighted by its own window from a transient, plus reset kT/C (an estimate) |
| offset | none | untrimmed offset and the flips at codes 0 and 63 by single evaluations, the comparator alone, for `make comparator_300` |
| power | power | from the operating point with reset held, one frame at 1 MS/s after calibration with the controller as routed transistors, each net loaded with its extracted capacitance, on its own supply |
| kickback | kickback (stretch) | at the searched code, the largest change of the held top-plate difference while a decision is made, with the plates 600 mV and 3 mV apart |
| dac, sampler | none | DAC voltage at codes 0, 511, 512 and 1023, and the sampling switch's on-resistance and gate droop |
| bootstrap | none | input pin dip and release order at the end of a sample, and every bootstrap device's largest terminal voltages, at full scale |
| sag | none | lowest top plate while converting code 0, each trial bit set and cleared in turn, and the charge each off top switch conducts away over the frame in LSB |
| sine | none | sixteen frames of a 437.5 kHz sine at 99 % of full scale, fitted for residual and SNDR (`make sine`, outside CI) |
| reset_test | reset_test, reset_test_checks | the controller in Icarus from unknown reset and comparator inputs, through three resets, each followed by calibration and two frames; every output bit at every clock edge |
| logic_bench | logic_bench, logic_bench_checks | the controller in Verilator around the real-number model, for nine comparator offsets across the trim range: frame table edge by edge, trim code found, eleven conversions at code centres, comparator clocks |
| flow | flow_violations, setup_slack, hold_slack | stock OpenROAD flow of the synthesised controller with slow and fast Liberty and a 5 % derate, then report_power at typical from a gate-level run of 32 frames |

doc/design_review.rst keeps the review findings and the runs that cover them, and
doc/failures.rst keeps the design failures met so far.
