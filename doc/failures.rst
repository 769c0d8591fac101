Design failures
===============

Each failure met while building Wescal is kept here with its cause and its fix, so that
the same trap is not met twice.

Controller
----------

- **strong is a keyword.** Verilator rejected the port name, because ``strong`` is a
  keyword of IEEE 1800-2009 and later. Both controller files now select the 1800-2005
  keyword set, so the port keeps its name. Any later SystemVerilog that instantiates the
  controller must do the same or escape the name.
- **vlnggen reports success on a failed build.** It exits with 0 and, for a SystemVerilog
  source, writes a library with no base name. The make rule removes the old library
  first, then checks that the new file exists and prints the build log if it does not.
- **No clock gates were inserted.** Yosys ``clockgate`` found nothing, because every
  register acts on the falling edge and ``dlclkp`` gates rising edges. The synthesis
  script first moved the registers onto one inverted clock, and ``opt_clean`` must run
  before ``clockgate`` sees them. The inverter was later dropped (The routed controller
  put the power row over its limit, below).
- **ABC chose isolation cells.** Logic was mapped onto the kit's ``lpflow`` cells. They are
  now excluded in both ``dfflibmap`` and ``abc``.
- **The load writer failed on a tie cell.** Yosys records pin directions only for
  connected pins, so the unused output of ``conb_1`` had none. Directions now come from
  the library modules in the netlist.
- **The gate-level run was far too slow.** Without a maximum step ngspice held the step at
  the print step (0.1 ns), which projected 80 minutes. The benches now give a maximum step
  and save only the nodes that a measure needs.
- **d_cosim loses a library path with an array parameter.** When a d_cosim ``.model`` line
  holds ``sim_args`` or ``lib_args``, ngspice lowers the case of the whole line, quoted
  path included, and the library does not load under a folder with capitals. The model
  line holds no array parameter.
- **Logic bench failed before the first clock edge.** Verilator starts every register
  at 0, so when rst_n fell the synchroniser's output did not fall and the other
  registers kept 0 until the first falling clock edge, where their reset branch ran.
  The bench reported all controls low at the first rising edge. Icarus starts them
  unknown, and the reset test sees them reset at once. The controller is right, since
  the clock runs during reset. The bench's checks now start at the first falling edge
  in reset.
- **A comment became a Verilator pragma.** A comment that began with the word Verilator
  was read as a directive and stopped the build (BADVLTPRAGMA). It was reworded.
- **The netlist would not convert for the flow.** Yosys refused to read the synthesised
  JSON after the Liberty file, because the JSON already holds the cells' blackboxes.
  The flow script reads the JSON alone.
- **The flow's clock tree drew most of the controller's power.** With the buffers that
  CTS infers by itself (clkbuf_16 at root and sinks, and ten delay buffers that balance
  the gated branches against the free-running one), report_power gave 75.2 uW at 16 MHz,
  56.7 uW of it in the clock network. A tree of clkbuf_2 brought it to 38.3 uW, and
  leaving out the delay buffers (-no_insertion_delay), whose skew hold repair then
  covers, to 33.7 uW. Slack moved by less than 0.06 ns.
- **The routed controller put the power row over its limit.** The power bench first ran
  the synthesised netlist with estimated loads, which leaves out every cell that the flow
  adds. Run as routed at commit c08892f (three clkbuf_2 in the tree, a clkinv_1 before each
  of the six gates, 12 hold buffers), the bench gave 80.65 uW at tt, the controller
  17.98 uW of it. The registers are now falling-edge flip-flops on gates fed by clk
  itself, so the inverters are gone, and the tree is removed after CTS (next note).
- **CTS builds a tree for six sinks.** TritonCTS always makes at least one level of its
  H-tree, here three clkbuf_2 on a net that reaches six clock gates. flow/post_cts.tcl
  removes them, with the hold buffers placed against their skew, and repairs hold again.
- **The set flip-flops came back with inverted clocks.** After the registers were moved
  to falling edges, ``opt`` merged the inverters around each register that resets high
  back into one set flip-flop, and ``dfflibmap``, with no falling-edge set flip-flop in
  the kit, mapped each onto dfstp_1 behind a clock inverter. ``dfflegalize`` now runs
  once more just before ``dfflibmap``.
- **remove_buffers took a list as one name.** Given a Tcl list of instances, it found no
  instance of that name and removed every buffer in the design (25). The list is now
  expanded into separate arguments.

Comparator
----------

- **Input pair in triode.** With the pair's wells on the tail node, only 40 mV was left
  across the pair above the cascodes, and the preamp gain was 3.8. The wells now sit on
  vdd, which lifts the tail node by body effect, and the gain is about 8.
- **Tail kick on vbp.** The tail drain swings about 0.6 V every clock, and its channel
  charge pulled vbp down by 57 mV, so the tail ran at about twice its current. A smaller
  tail unit and MOS decoupling on vbp cut the kick to about 10 mV.
- **Bias start-up stuck.** Pulling vbp to vss held the diode device in triode, and a
  start-up inverter that sensed the mirror let go while the loop was still in weak
  inversion. The start-up path now senses the resistor's current.
- **Bias start-up took 2 us.** The vbp decoupling was tied to vdd, so vbp rode up with the
  supply and the loop's 1 to 2 uA needed about 2 us to pull 3.4 pF down. In the whole
  converter the preamp then integrated ten times too slowly, the latch never fired during
  calibration, the SR latch kept a stale decision, and the trim search ended on code 15
  with every conversion 5 LSB low. The decoupling is now a MIM capacitor to vss, which the
  diode charges from below with a large current, and the bias settles in 0.24 to 0.56 us.
- **Decision memory of about 0.5 mV.** The NAND latch loaded the StrongARM by an amount
  that depended on the stored state. Kit inverters in front of a NOR latch removed it.
- **Carry 31 to 32 was only 0.45 mV.** One kit inverter driving 32 trim units lagged the
  output ramp. The trim drivers are now scaled with their group.
- **Trim span 19.6 mV at ss_cold.** The step is I_D/g_m times a capacitance ratio, and
  both are lowest cold at 1.62 V. The bias's reference device runs at a quarter of its
  former current density, which steepens the current's fall with temperature, and C_out
  was cut by 1.5 %. The span is now 20.3 mV at ss_cold, with steps of 0.66 to 0.79 mV.
- **First decision after idle clocks.** While the comparator reset, the preamp's tail and
  the pair's drains floated and leaked down for microseconds, so the first evaluation after
  a frame's six idle clocks started from a lower tail than a decision in a continuous run,
  and its flip moved by 0.2 to 0.3 mV. Three minimum nfets now ground the tail, both drains
  and, through the degeneration resistors, both sources during reset. Charging the tail
  from ground costs about 3 ns of decision time at ss_hot (recovery 14.5 to 17.4 ns).
- **Trim step spread 1.16 times over the corners.** With the drains defined, the step ran
  from 0.633 mV (ss_cold, average) to 0.766 mV (tt, largest), and no capacitance ratio could hold it inside
  both 0.76 mV and 21 mV of reach. I_D/g_m of the pair is lowest at the slow corners, where
  the high resistor corner lowers the bias current, and cold. A 1.4 kohm res_high_po in each
  source adds I_D*R, which follows V_GS of the bias block's reference device and is largest
  at exactly those corners, and the spread fell to 1.09. A tail of 28 units and about 20 %
  more C_out bring the step back to 0.69 to 0.76 mV. A pfet in triode as the degeneration
  was too strong and too sensitive to the corner, and precharging the tail to vdd with the
  cascodes off made the preamp much faster but moved the trim step out of range.
- **C_out from the reset charge.** The trim bench took C_out from the charge that the reset
  switches dump into vss. Once the tail and drains were grounded in reset too, that charge
  counted them and C_out read 255 fF instead of about 195 fF. C_out and the tail current
  now come from a held point through the comparator's outp and outn ports.
- **The tail gate did not set the offset at code 32.** With the latch-driven devices
  above the clkc device in each stack of the preamp's tail gate, their channels drew
  charge from the latch nodes at every clock edge, and the nominal offset at code 32 was
  -0.535 mV at ss_hot. With the clkc device at the top of each stack it is -0.496 mV
  (trim bench at ss_hot, commits 2693e79 and 3d64c82). Half a step of it comes from the
  code itself, because at code 32 the outn side has 32 units on and the outp side 31,
  which places the flip one unit (about 0.34 mV) below zero. The new order also costs
  about 0.03 pJ a decision, since the stack nodes under the clkc device are charged when
  the latch decides.
- **The StrongARM's layout moved the offset at code 32.** At ss_hot the trim bench gave
  -0.081 mV with the wider pair drawn A B B A (commit ab3f4f3), -0.627 mV once it was
  drawn A B A B with the input pair's B groups apart (commit 1bff3fc) and -0.710 mV at
  commit 77e288d. Drawing the StrongARM's pair A B B A again brought it to -0.427 mV
  (commit b430f34). The rest of the move since commit ab3f4f3 was not split further.
- **The wider StrongARM pair cost trim span.** Two 6 um fingers a side at L 0.35 um, in
  place of one 4 um finger at L 0.5 um, fire the latch at a lower output level, but their
  gates added about 15 fF to C_out, and the span at ss_hot fell to 19.30 mV (trim bench,
  commit ab3f4f3). The integration capacitors were shortened from 2 to 1.8 um and the
  fine pair from 1.45 to 0.45 um, which takes C_out down about 11 %.
- **A second StrongARM clock trunk cost 3 % of the comparator's energy.** A trunk on
  latchn's side evened the latch nodes' coupling to the StrongARM's clock (0.50 and
  0.40 fF against 0.49 and 0.20 fF) but added 15 fF to the clock net. With the wider pair
  and a 6 um tail, the energy of a decision rose from 2.10 pJ (commit 2693e79) to
  2.19 pJ (commit 7482eeb), in a short deck of the comparator alone at tt that was run
  while working and is not kept (1 mV decisions of alternating sign at 16 MHz, less the
  idle current). One trunk and a 4 um tail bring it to 2.12 pJ (commit b430f34). They cost
  0.15 ns of recovery at ss_hot (18.09 against 17.94 ns, commits 77e288d and 8f174ea).

DAC and clock
-------------

- **Dead zone of the plain sampling gate at ss_cold.** Near vin = 0.93 V both the lvt
  nfet and the pfet, whose body sits at vdd, are nearly off, and the 512-unit gate
  measured 2513 ohm. The nfet's gate is now bootstrapped (37.8 ohm worst, 4.3 ohm swing).
- **vref switch starved at ss_cold.** When vref sags, the pfet's source-gate voltage
  collapses, and a bit took 36.5 ns to settle. The pfet's n-well now sits on vref and a
  nfet_01v8_lvt is placed beside it.
- **Top plate driven below ground.** A fast vss switch, closing while vref was still
  sagging through its 500 ohm, pulled the floating N top plate to -0.54 V at tt, and
  about 0.9 LSB of charge leaked in through the off top switch. The vss switch now closes
  about 1 ns after the vref switches and is current-limited (-0.24 V, 0.002 LSB). This
  costs settling time, so ss_cold now settles a bit transition in 26.7 ns of about 27.
- **Bootstrap release tied vin to vss.** Each bit's bootstrap grounded its capacitor's
  bottom plate while the boosted gate still held the follower on, and the pass device
  kept the capacitor on the falling gate line, so the capacitor was dragged down through
  the follower. At ff_cold the input pin fell from 1.2 to 0.51 V at every sample's end.
  The bottom plate now reaches vin through a transmission gate on ordinary logic levels,
  which opens before the line is discharged, and the plate is grounded only after that.
- **Bootstrap bottom plate pulled below ground at track start.** In the first shared
  bootstrap the bottom plate let go of vss while the line was still charging from the
  capacitor, and the plate fell to -0.86 V at ff_cold, which turned on every grounded
  nfet on it, the input gate included. The line's charging current must flow through
  the grounding device, so it is now 16 um wide and lets go two slow steps after the
  line starts to rise.
- **Line discharge fought the boost.** track_on rose one stage before track_off fell, so
  the capacitor's charge drained through the cascode for that stage. The sequence now
  holds the discharge off before the boost starts and releases the line before the
  discharge.
- **A vss switch gated on the reference level oscillated.** The switch closed, vref
  sagged, the switch opened and vref recovered, over and over. It was dropped.
- **No bootstrap charge in the first frame.** A DAC bench that started in track never
  charged the bootstrap capacitors. The benches now start in the reset state (sample
  and strong high, track low, code 512), as the controller does.
- **vtop low during calibration.** Body effect on the strong path's pfet pulled vtop 42 mV
  low. Its n-well is on vref and it is twice as wide, which leaves 20 mV, most of it the
  reference's own drop across its 500 ohm.

- **Charge through the off top switch at ff_hot_low_supply.** Converting code 0
  at ff, 1.62 V and 85 C, the N top plate falls only to -0.194 V, yet 0.025 LSB of
  charge flows onto it through the off top switch over the frame, 0.021 LSB of it in
  the 11 ns below ground. Hot, the lvt switch conducts in subthreshold as soon as its
  plate side sits below its gate. Fixed by a standard-threshold top switch, which
  brings the charge to 4.2e-4 LSB there and 0.0022 LSB at ff_high_passives, the worst
  crossing (Reference sag).

Sag measurement
---------------

- **Capacitive charge counted as lost.** The first charge window opened as soon as the
  top switch's gate was low, while the sampling edge still disturbed the plate, which
  then ended the frame 8 mV higher. The switch's junction and overlap charge did not
  return, and both sides showed about 5e-17 C leaving the plate, the P side included.
  Each side's window now opens when its plate first passes its end level.
- **Trapezoidal ringing at the window edge.** The 0 V sense source's current alternated
  by about 2 uA between time points, so an integral that interpolated the current at a
  window edge moved by up to 1e-16 C with the edge. The current is now integrated on a
  1 fF capacitor by a current-controlled source, and the window reads its voltage.
- **The integrator leaked.** The sampling phase leaves about 5 pC on each integrator
  (near 5 kV), and a 1e13 ohm resistor across it drained 0.017 LSB over the window.
  The resistor is now 1e15 ohm and the bench adds its current back.

Power measurement
-----------------

- **Power read low at a 1 ns step.** At reltol 1e-4 and a 1 ns maximum step the power
  bench gave 76.94 uW at tt, 0.31 uW below every tighter setting, and the vdd share
  carried most of it. The bench now runs at a 0.5 ns step, which moves by 0.1 uW from
  its quartered and tightened check (Convergence studies, section Power bench).

Calibration
-----------

- **One mismatch sample misses the residual offset.** In sample 9 at ss_hot the
  controller's search stopped on code 38, while single evaluations from rest place the
  null near code 40 or 41, which leaves -1.96 mV. Across all 40 samples the residual
  leans about 0.4 mV negative, so the continuously clocked comparator during calibration
  and the comparator evaluated once from rest do not share exactly one offset. The
  nominal comparator shows no decision memory at 0.5 mV after 6 mV of the other sign at
  ss_hot, so the cause is still open, and the row is listed as unmet. A probe of sample 9
  shows the preamp outputs 5.1 mV apart in favour of a low decision at trim code 40 on
  every one of the five votes, yet the latch decided high each time. It decided low at
  code 38, where they were 10.7 mV apart. So in this sample the latch's own offset, seen
  at the preamp outputs, is near 9 mV while the comparator is clocked continuously. That
  is more than a single evaluation from rest shows.
- **The cause was the simulator's accuracy.** With the default reltol (1e-3) and a 1 ns
  maximum step, the continuously clocked decisions dithered by about 1 mV. The calibration
  bench now runs every transient with reltol 1e-4 and a 1 ns maximum step, which the study
  in Convergence studies (section Comparator benches) found converged. On the present
  circuit, sample 9 at ss_hot stops on code 34 and leaves -0.38 mV, and every one of the
  40 samples lies within -0.85 and +0.03 mV. The residual leans negative by about half a
  step, as a search that truncates to one side of the null would leave it.
- **Residual leaned half a step negative.** The controller's search truncates, so the
  code it kept left the comparator leaning negative by up to one step, and the 40 CI
  samples lay within -0.73 and +0.02 mV. The recovery bench held code 32, where the
  extracted comparator at ss_hot leaves -0.54 mV, and its 1.2 mV decision took 19.79 ns
  against the limit of 20 ns. One trim unit on outp, switched on by the new search pin
  during the search, now leans the comparator half a step negative while it is trimmed,
  and the recovery bench applies the code that its own calibration finds. The 20 ss_hot
  samples leave -0.30 to +0.21 mV (step 0.70 mV) and the 20 ff_cold samples -0.40 to
  +0.35 mV (step 0.74 mV), and the recovery at ss_hot takes
  17.51 ns at code 31 (Comparator calibration and recovery, commit d3c654a). Most of the
  gain came with that commit's comparator, which takes 17.80 ns at code 32.
- **The as-used searches ran the idle case twice.** The bench first selected its two cases
  by comparing a loop word with a string in an ngspice ``if``, which is never true, so
  both searches stopped the clock. The cases are now numbered.
- **The calibration bench started from zero.** Its calibration began 0.6 us after a
  start with every node at 0 V, while the chip's reset lasts at least 2 us after the
  supplies settle. It now starts from the operating point. Sample 9 at ss_hot was
  unchanged by this.
- **The calibration bench took 3.4 CPU minutes a sample.** Its transient had no maximum
  step, and each offset search ran three clocks. With a 1 ns maximum step and one
  evaluation per search step a sample takes 45 to 67 s. With reltol 1e-4 and the two
  searches as used, it takes 99 to 138 s.
- **The calibration bench still took 1.6 to 2.1 CPU minutes a sample.** Its 40 runs came to
  74 minutes in the CI run at commit bf234ee. ngspice had lowered trtol from 7 to 1 for
  the whole circuit, as it does whenever an XSPICE device is present, so every clock edge
  of the controller's calibration and of the idle clocks was held to a truncation error
  seven times tighter than in the analog benches. Every search also halved its full
  window, though almost every flip lies in a small part of it. The bench now keeps trtol at 7
  through ngspice's xtrtol variable, solves with KLU and halves narrow windows cut from
  the full searches' grids first. A sample takes 42 s at ss_hot and 52 s at ff_cold,
  with the same figures within 0.1 mV (Convergence studies, section Calibration bench
  cost).

- **Trim code switched inside each evaluation.** The trim bench started every evaluation at
  code 0 and applied the code 1.2 ns in, 8.8 ns before the clock. On the extracted
  comparator at tt this left a code-dependent kick at the first clock: step 0 to 1 read
  0.752 mV and every other carry 0.647 to 0.657 mV, while the schematic gave 0.753 to
  0.765 mV for all of them. The code is now a DC level from the operating point and the
  clock comes 2 ns in. On the same extracted netlist at tt (commit 257cf6b's circuit) the
  carries then read 0.682 to 0.706 mV and the span 21.59 mV against 21.52 mV, and a run
  takes 3.2 CPU minutes against 4.2. We did not trace which node held the kick.
- **Converter power of 82 to 90 uW.** The preamp's tail conducted for the whole high phase
  of clkc, so every evaluation charged both C_out (about 260 fF each, extracted) far past
  the StrongARM's trip of about 0.6 V, until the cascodes ran out of headroom. The tail
  switch's gate is now a NAND of clkc, latchp and latchn, so the tail stops once the latch
  has decided, and the drains float until the reset devices on clkb clear them. The
  NAND's pull-down is two mirrored stacks, so that latchp and latchn carry the same load.
  In the power run at tt on the circuit of commit 30fb640 the converter draws 76.87 uW
  (analog supply 42.69 uW, controller 14.76 uW, reference 19.41 uW). The added
  load on the latch nodes and the three-high stack slow the recovery at ss_hot from
  18.46 to 19.79 ns, against a limit of 20 ns (comparator sign-off run, same commit).
- **Noise row without a held preamp (open).** The noise testbench holds one comparator
  with clkc high and its outputs loaded to 0.17 V, and reads the preamp's noise from
  .noise at that operating point. Its latchp and latchn ports are left open, so at DC the
  StrongARM has decided, the gated tail is off and the held outputs sit at the loads'
  0.17 V. The row then read 36300 uV in the noise run at ss_hot on commit 30fb640.
  The held comparator needs its latch ports held near vdd, as the held latch's are. A
  gated tail cannot conduct at DC, so the circuit cannot restore the held point itself.

Comparator layout
-----------------

- **The planted trim fault went blind.** tests/faults/trim_msb_half.patch halves the N-side
  MSB trim group in the schematic. Once the comparator was listed with its layout, every
  bench simulated the extracted netlist, which the patch does not touch, and a run of the
  fault alone at commit 2adce9d left trim_span at 20.15 mV at ss_cold. The configuration
  of kind models extracts the drawn comparator without judging LVS, so the mismatch
  between the patched schematic and the layout is not reported either. The fault stays
  in, listed as a miss, until a trim fault is planted in the layout as well.

- **Offset from one clock track.** The lowest track of one routing channel carried the
  preamp's clkb, and the highest track of the channel below carried outn, so the two ran
  side by side for 25 um across the channel boundary. Magic extracted 1.2 fF between
  them, against 0.03 fF for outp. The same 1.2 fF added to the schematic moved the
  preamp outputs 12 mV apart at the latch trip, about 2.3 mV at the input, and the
  recovery bench on the extracted comparator decided -1.2 mV wrongly at every corner.
  Every channel now has supply tracks at its edges, and beside the mirrored rows every
  unpaired net sits between supply tracks. These figures are from a held-input
  transient at tt and code 32 that was run while drawing and is not kept in the project.
- **Recovery doubled by distant trunks.** The first layout took every climbing net to a
  band of trunks at the block's edge, 30 to 36 um from the devices. The latch nodes
  carried 35 fF of wire and ran beside the clock trunks, and the recovery bench at ss_hot
  gave 19.9 ns on the extracted comparator against 10.5 ns on the schematic (the netlist
  with 32 tail units). The output and latch trunks now sit within 7 um of the axis.
- **Tail current 20 % low from wider fingers.** The 32 tail units were first drawn as
  16 fingers of 4 um. LVS merges them, but the models are binned by width, and the
  4 um fingers mirrored the 2 um bias diode with about 20 % less current. Every finger now
  has the width of one schematic device, except the bias's 64 um devices, which are eight
  8 um fingers each and give the same vbp within 1 mV.
- **Dummies tied to vdd failed LVS.** The pair's end dummies, with their gates on vdd and
  both diffusions on the tail, were extracted as extra pfets. A dummy is dropped only
  when every terminal but the well is on one net.
- **Dummies loaded a source.** Once the pair's sides got their own degenerated sources,
  both end dummies, tied wholly to the outer group's source, put about 70 fF of gate on
  sourcep and none on sourcen. The dummies now have their own diffusion, wholly on vdd.
- **A clock trunk on one side.** A clock trunk placed right of the axis crossed the outn
  tracks of the trim rows and none of the outp tracks, and the extracted comparator
  decided the -1.2 mV step wrongly again. Clocks that pass the trim rows now climb on a
  trunk each side. Two clock trunks of opposite phase 1 um apart coupled 9 fF, which
  doubled in effect, so clock trunks are now kept apart.
- **Stacked pairs unequal.** Where a pair's two nets overlap and are stacked, the one on
  the far track got the longer stubs and trunk, and latchp carried 0.8 fF more than
  latchn. The nearer slot now goes to the net with more stub metal so far, and mirrored
  trunks are drawn over the same height (0.2 fF left).
- **The degeneration resistor was not drawn clean.** Magic's contact heads take 0.08 um
  from each end of a res_high_po's marked body, so a 0.5 um resistor left 0.34 um of
  body against the 0.35 um minimum width. The length Magic reports is the marker's, so
  the marker could not be lengthened alone without failing LVS. Both resistors are now
  0.52 um long in the schematic and the layout, which adds about 1 % to R and leaves the
  step's temperature behaviour as it was.
- **Recovery over its limit at ss_hot.** With the tail cut to 28 units the schematic
  took 17.2 ns at ss_hot, and the drawn wiring added about 5 ns (26 fF on each preamp
  output, 13 fF on each latch node, 50 fF on the preamp's clock). The extracted
  comparator took 22.1 ns against 20 ns. A waveform of the extracted comparator at
  ss_hot showed the drains charging from ground for about 3.5 ns before the cascodes
  conducted, the outputs ramping at about 41 mV/ns until the StrongARM fired near a
  common mode of 0.6 V, and about 3.5 ns more in the two latches. Removing the extracted
  capacitance of the latch nodes, of the outputs or of clkb saved only 1.5, 1.8 and
  0.6 ns, so the ramp was the lever. The tail is now 32 units, and the pair's fingers
  (13.7 um) and the degeneration's width (0.57 um) were scaled with it, so that I_D/g_m
  and I_D*R are kept and the outputs ramp about 14 % faster into the same C_out. The
  StrongARM's input pair is 4 um wide, so that it fires at a lower output level, and the
  preamp's clock inverter is twice the kit size. The SR latch's NOR gates are twice as
  wide as before, which took 0.2 ns off its part. The extracted comparator now takes
  18.5 ns at ss_hot (recovery bench, commit 5f1031d). The waveform and the stripped
  capacitances are from runs made while drawing and not kept in the project.
- **Trim reach under 20 mV on the extracted comparator.** The wider StrongARM pair added
  about 4 fF to each output, and the reach at ss_cold fell from 20.10 to 19.82 mV. The
  fine integration capacitors were shortened from 1.7 to 1.45 um, and the reach is
  20.09 mV at ss_cold with a largest step of 0.793 mV at ff_cold. Little room is left
  between the two rows, because the largest step at ff_cold is 3.95 % of the reach at
  ss_cold on the extracted comparator, against 4 % for 0.8 mV and 20 mV. The largest
  step is always the first (code 0 to 1), 16 to 27 % above the step from 62 to 63 that
  mirrors it, and the reach towards code 0 is about 0.7 mV longer than towards code 63.
  A narrower degeneration resistor (more I_D*R) moved both rows together and did not
  help. The cause of neither asymmetry was found, so a smaller spread is still open.
  These figures are from the trim bench on the extracted comparator at commit 5f1031d.
- **res_high_po 0.16 um long.** Magic takes the resistor's length from the marker layer
  (66/13). The marker is now exactly L, and the heads lie outside it.
- **Latch-up distance.** Rows longer than about 30 um had diffusion more than 15 um from a
  tap (Magic's LU.2 and LU.3). Taps are placed every 13 um along a row.
- **A stale GDS was signed off.** A script error left the old build/gds/comparator.gds in
  place, and signoff judged it. The Makefile deletes a target whose recipe fails.
- **Trim read before the latch settled.** Once the preamp's tail was gated, the trim bench
  at ss_hot read the flip at code 32 as -1.60 mV against -0.3 mV before, and gave a span of
  18.96 mV and a largest step of 1.09 mV (CI run at commit 3ddb8b2). Each search step read
  the comparator 20 ns after the clock edge, and near its flip point the latch took about
  as long, so a decision not yet made was read as the previous one. The bench now reads
  at 33 ns, as the clock falls, when the controller reads it: at ss_hot the flip at code
  32 is -0.54 mV, the span 20.66 mV and the largest step 0.674 mV (trim bench at ss_hot,
  run while working on the extracted comparator). The held point also holds the latch
  outputs near vdd, so that the tail conducts there, and the bench no longer probes the
  preamp's internal nets, which the extracted netlist does not name.
- **Noise window not found on the schematic.** The schematic copy of the noise bench gave
  no value at ss_hot, because its latch window began when the latch's common mode fell
  2 % below vdd, and the clock edge had already pulled it lower (Design review, case G1).
  The window now starts 2 % below the level 1 ns after the clock edge: noise_schematic at
  ss_hot is 118 uV (latch term 56.2 uV over a 1.33 ns window) and the extracted noise
  97.8 uV (latch term 35.2 uV over 2.25 ns), against 250 uV, in a run of both benches
  at ss_hot while working.

- **Noise bench off-centre on a mismatch draw.** The clocked comparator decided at
  code 32 with 0.5 mV each way, so on a draw whose offset at code 32 was beyond 0.5 mV
  both decisions went the same way, the trip measure failed and the block runs stopped
  (Design review, section Review of the drawn comparator). The clocked comparator now
  searches its own code with the search pin high and then its trip point, and the
  decisions and the held comparators are placed about that point.
- **Loop index lost with its plot.** The first noise run with the search printed t_int
  as 5e8 ns. The loop's index was first made after the search's transients, so it lived
  in one of their plots and was gone once the next transient ran, and every measure that
  used it failed. It is now made with the other vectors before the first analysis.
- **Kickback with the plates far apart (open).** With the plates 600 mV apart, only one
  side of the input pair conducts when the tail turns on. In a probe of the far positive
  case at tt the held difference fell 3.1 mV within 1 ns of the clkc edge and came back
  when the latch decided and the gated tail stopped, so the kick is the conducting side's
  gate charge onto its floating plate. The kickback figure is 1.50 LSB at tt,
  0.97 at ss_hot, 1.32 at ss_cold and 2.15 at ff_cold, against the stretch goal of
  0.25 LSB, and every one comes from the far cases. With the plates 3 mV apart the kick is
  0.05 to 0.10 LSB, and 0.5 ns before the next edge less than 1e-4 LSB is left in every
  case (kickback bench at each corner, commit 12ff5d0, at the searched code 31, which
  gave the same figures within 0.001 LSB as code 32 on commit d3c654a). A 600 mV decision cannot be turned by 3 mV, so
  conversions are not affected, but the stretch row is missed. Cancelling the kick would
  need cross-coupled capacitors or a smaller pair, which is a change to the drawn
  comparator.

Bootstrap device voltages
-------------------------

The aim is every bootstrap device's gate-source, gate-drain and drain-source voltage
within 1.98 V (Design review, cases D4 and E1). It is still missed at every 1.98 V
corner. The figures below come from copies of the bootstrap bench's deck that save every
node of the bootstrap, at the deck's own settings (reltol 1e-4, 50 ps maximum step), run
while working on the netlist of commit 5092c69 with each change in place. On the
unchanged netlist they agree with the bench itself at ff_cold within 1.6 mV.

- **XMhold over-driven at the end of a sample (E1, open).** The bottom plate is grounded
  about 0.1 ns before the line's discharge starts, while XMrelease, already released,
  fights XMhold and leaves pass_gate near 1.5 V. XMconnect is then too weak for the line
  to follow the top plate down, and the line stays up to 0.43 V above the top plate. At
  ff_cold XMhold sees 2.101 V gate to source for 52 ps in each frame.
- **Line and bottom plate pulled below ground at the start of a sample (open).** The
  line floats at 0 V from the moment track_off falls until XMconnect conducts. In that
  time the helper pfets join the plates to vin (vinp dips from 1.20 to 1.06 V),
  XMdischarge's channel charge and pass_gate's fall couple into it, and at ff_cold it
  reaches -64 mV. The bottom plate reaches -64 mV as well, first because XMbottom sinks
  the line's charging current, then because XMbottom's channel charge lands on it before
  the follower joins it to vin. With vdd at 1.98 V, every pair that holds either node
  against vdd (XMcharge, XMcascode, XMconnect, XMhold, XMstart, XMfollow_p, XMbottom)
  then exceeds 1.98 V. Nineteen of the twenty pairs above 1.98 V at ff_cold peak on
  this edge.
- **Slower track_off fall drained the capacitor.** Cutting the track_off driver's nfet
  from 8 to 1 um removed the line's undershoot (charge_gs_v 2.044 to 1.990 V at
  ff_cold), but track_off was still at 0.6 to 1.1 V while the line charged, so the
  discharge path drew on the capacitor. The driver's own gate-drain coupling also lifted
  track_off to 2.040 V, and vin_dip_mv rose from 174.9 to 187.4. Not kept.
- **Longer XMstart moved the overshoot.** A 0.6 um XMstart, added to the slower
  track_off, slows the line's rise, and bottom_gd_v fell from 2.035 to 2.006 V. Its
  larger gate, though, coupled track_on's rise into pass_gate, and follow_p_gd_v rose to
  2.066 V. Not kept.

Three attempts followed these two probes. None met the aim, and none was no worse than
the present circuit in every figure, so the netlist is unchanged.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Attempt
     - Change
     - Reason
     - Result at ff_cold
   * - 1
     - A fifth slow step. At the end of a sample the follower opens first, the bottom
       plate is grounded one step later with track_on still high, track_on falls after
       that and the line is discharged last. At the start of a sample the order reverses
       (track_off falls, track_on rises two steps later, then XMbottom lets go, then the
       follower). XMrelease widened from 0.84 to 2 um to win against XMhold.
     - XMstart holds pass_gate on the bottom plate while the plate falls, so the line
       follows the top plate through a fully-on XMconnect.
     - hold_gs_v 2.101 to 2.009 V (2.148 to 2.046 V at ss_cold_high_supply, 2.127 to
       2.036 V at ff_high_passives). Worst pair 2.074 V (connect_gd_v, first track
       start), against 2.068 V before. Seven other pairs rose by 1 to 13 mV (start_gd_v
       and release_gd_v by 13 mV, hold_ds_v and start_ds_v by 11 mV). vin_dip_mv 163.4 (174.9 before), order_margin_ns 0.554
       (0.600). boost_max_v 2.888, because the 2.944 V before was a spike from the
       fight, and the settled boost is unchanged.
   * - 2
     - Attempt 1 with the fifth step on fast inverters, a 0.84 um pfet in the
       track_off predriver and a 0.6 um XMstart.
     - Slower track_off fall for less charge on the floating line, and a slower line
       rise for less current through XMbottom.
     - Worst pair 2.122 V (connect_gd_v, track start), because pass_gate overshot to
       2.035 V. hold_gs_v 2.014 V.
   * - 3
     - Attempt 1 with XMdischarge on its own gate, which falls two steps after
       track_off.
     - The helper pfets' kick on vin lands while the line is still held at ground.
     - Worst pair 2.068 V (connect_gd_v). vin_dip_mv 94.2. XMdischarge's new gate
       overshoots, 2.058 V against its source, and start_gd_v reached 2.051 V at the
       end of a sample. hold_gs_v 2.012 V.

Attempt 1 came closest, but with the maximum step quartered and reltol tightened tenfold
its lead on XMhold shrinks and its losses grow. At ff_cold the largest pair becomes
2.093 V (connect_gd_v) against 2.102 V, while start_gd_v reaches 2.058 V against
2.014 V and hold_ds_v 2.047 V against 2.020 V. At ss_cold_high_supply the largest is
2.109 V against 2.149 V. With it in place the sampler bench gave the same figures at
ss_cold and tt (ron_max_ohm 37.92 and 35.95, ron_swing_ohm 4.80 and 3.15, droop_mv 0.590
and 0.466 against 0.586 and 0.464), and at ff_high_passives vin_dip_mv was 142.0
against 139.3 and order_margin_ns 0.600 against 0.656. What remains in every attempt is
the floating line at the start of a sample. With vdd at 1.98 V a pair that holds a node
at ground against vdd is at exactly 1.98 V when settled, so any edge that pulls the line
or the bottom plate below ground misses the aim. Keeping either node at ground
throughout that edge needs the line held until XMconnect conducts, which the present
order does not allow without draining the capacitor.

Model and block runs
--------------------

- **A cell defined twice stopped the converter command.** Its first version included
  spice/wescal.spice after the bench's netlist, so dac_switch, with its parameters, was
  defined twice, and ngspice stopped on the second definition's parameters ("Mismatch: 8
  formal but 1 actual params"). The command now copies each file that it takes from
  spice/ into the run folder without its includes of the netlist's cells, as a deck
  bench's run drops them.
- **The model sampled early.** On the transistor sine bench's input at ss_cold, the first
  model codes differed from the transistors' by up to 4 LSB, and a fit put the model's
  sampling instant 2.6 ns before theirs. The tracking fit had taken only the bottom
  plates' lag behind the source (5.42 ns), but the sampled charge is set by the plates'
  difference to the top plate, which the array's current lifts through the top switch's
  on-resistance. Counting the top plate's excursion gives 9.58 ns from the same run. The
  remaining difference came from the transistor bench's bridges, which deliver the
  controller's edges 0.745 ns after the clock, so the comparison now starts the model's
  clock that much later, and every one of the 16 frames then agrees within 1 LSB.
- **vtop pushed up by the sampling run itself.** Once the sampling run held both sides
  and the real top_bias, its first fit gave a time constant of 81 ns. The run's bit
  inputs were all on vss, so both arrays held code 0 before tracking, and when track rose
  every plate jumped 0.6 V in common mode. That charge went through the top switches into
  vtop, which rose to about 1 V and stayed there behind the weak divider. The arrays now
  hold code 512 until track rises, as they do after calibration, and the time constant at
  tt is 6.005 ns, as with vtop held.
