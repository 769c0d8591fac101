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
  script moves the registers onto one inverted clock first, and ``opt_clean`` must run
  before ``clockgate`` sees them.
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
  is more than a single evaluation from rest shows, and it is where the search goes next.
- **The calibration bench started from zero.** Its calibration began 0.6 us after a
  start with every node at 0 V, while the chip's reset lasts at least 2 us after the
  supplies settle. It now starts from the operating point. Sample 9 at ss_hot was
  unchanged by this.
- **The calibration bench took 3.4 CPU minutes a sample.** Its transient had no maximum
  step, and each offset search ran three clocks. With a 1 ns maximum step and one
  evaluation per search step a sample takes 45 to 67 s.
