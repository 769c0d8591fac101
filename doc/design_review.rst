Design review
=============

The plan was reviewed by reading only, before any circuit existed. Each finding below
came with a failing case, and the plan was changed before design work started. A second
reading of the plan found two more cases (C1 and C2), and the review of the first
circuit found D1 to D8, of which the rows below keep those addressed with the DAC. The
last column names the bench or run that covers each finding now, or the later part that
will carry it. Benches named here run in CI at every corner unless the row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Case
     - Failing case in the first plan
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A 3 um² pfet_01v8_lvt input pair has 8.9 mV of offset sigma, so 20 samples at two
       corners all fit inside the 20 mV trim reach only about half the time.
     - serious
     - Input pair of at least 16 um² per device, built from repeated instances, and a
       latch whose offset referred through the preamp is at most 2.5 mV.
     - calibration bench, 20 samples at ss_hot and ff_cold. ``make comparator_300``, 300
       samples of the comparator alone outside CI, gave a sigma of 4.11 mV at ss_hot and
       4.42 mV at ff_cold at commit 7da7291 (Comparator offset over 300 samples).
   * - R2
     - A resistor-referenced tail current rises with temperature, so the trim step grows
       1.35 to 1.42 times from ss_cold to ss_hot against 1.24 allowed.
     - serious
     - Bias current falls with temperature and ignores the supply. The pair runs in
       moderate inversion. Bias start-up is a row of its own.
     - trim bench (step, both reaches, 2C_unit/C_out, tail current) and the converter
       bench's startup_us.
   * - R3
     - The trim unit must be 0.5 to 0.8 fF, below the smallest MIM capacitor, and MIM
       corners would spread the step 1.39 times. The small vpp capacitor does not
       extract in Magic.
     - serious
     - Trim unit is a MOS gate capacitor switched by its source and drain level, and
       C_out is built mostly from the same device.
     - trim bench at every carry and 62 to 63. DRC and LVS come with the drawn comparator.
   * - R4
     - With gamma near 1, reset kT/C and latch noise counted, the noise estimate was 190
       to 268 uV against 250 uV.
     - serious
     - C_out sized from noise at about 150 fF, target 170 uV.
     - noise and noise_schematic at ss_hot, each term printed.
   * - R5
     - Sixty free-running flip-flops and a comparator fired 16 times a frame put the total
       near 91 uW against 80 uW.
     - serious
     - Registers behind clock gates, comparator clock only in calibration and bit cycles,
       estimated loads on every net of the synthesised controller.
     - power bench at tt with the controller's share apart, and the converter bench's
       comparator clocks per frame. The flow's report_power gave 33.7 uW at 16 MHz
       with its clock tree at commit 4ca5554, against the plan's 15 uW (Controller,
       section Results).
   * - R6
     - vtop from a 120 kohm divider settles in about 2 us, so the first calibration
       decisions see the pair in triode and the trim code can be 16 steps off.
     - serious
     - Strong top_bias path while reset is low and during calibration, eight settling
       clocks, a minimum reset of 2 us.
     - converter bench from a supply ramp with no operating point and reset released 2 us
       later, at every corner.
   * - R7
     - A transmission gate sized for 100 ohm at tt reaches about 400 ohm at ss_cold, which
       limits the tracking SNDR of a near-Nyquist sine to about 56 dB.
     - serious
     - Gates sized for an on-resistance swing under 30 ohm at ss_cold. The model takes a
       sampling-error term from a block run.
     - sampler bench (on-resistance over 0 to 1.2 V, run at ss_cold), and the sndr
       bench's sampling block run at every corner, which fits the tracking time constant
       and its change over the input range for the model (Real-number model).
   * - R8
     - The CI plan summed to about 230 CPU minutes with faults, too long on two cores.
     - serious
     - Model agreement moves into the converter bench, a short sndr bench, faults aimed
       only at short benches.
     - CI timed on eight cores, with CPU minutes per bench read from the run logs.
       The converter bench prints model_diff_lsb beside its own codes, and the sndr
       bench's block runs take 2.4 to 2.7 CPU minutes a corner (Real-number model).
   * - R9
     - Grounded dummies on both sides put every threshold half an LSB high.
     - minor
     - N-side dummy on vref during conversion, ideal code floor(vd/LSB) + 512, bench
       inputs at code centres.
     - dac bench (codes 0, 511, 512, 1023) and the converter bench at every corner.
   * - R10
     - 2.5 uA of divider current through the reference's 500 ohm costs half an LSB of gain
       at the ends.
     - minor
     - Weak top_bias path of at most 0.5 uA during conversion.
     - converter bench, codes 0 and 1023.
   * - R11
     - Moving vtop to 0.45 V at ss_cold would not widen the cascode window and would turn
       the top switch on at full scale.
     - minor
     - vtop stays at vref/2.
     - trim bench prints pair, tail and cascode voltages at the latch's trip.
   * - R12
     - data_valid on a changed code drops a sample when two codes are equal.
     - minor
     - data_valid in every frame.
     - converter bench (six strobes in six frames), and logic_bench, whose last two
       frames convert equal inputs and must give two strobes (0 failures in 6,003
       checks at commit 88e4ff4, Controller, section Results).
   * - R13
     - Switch widths scaled with the bit weight fall below the 0.42 um kit minimum.
     - minor
     - Widths clamped at the kit minimum.
     - converter bench runs with no model error.
   * - R14
     - The reach and settling arithmetic was off (31 steps, 8.3 tau).
     - minor
     - Numbers corrected.
     - trim bench prints both reaches.
   * - C1
     - A full-scale 500 kHz input during calibration pushes up to 15 uA through each top
       switch, so the comparator inputs differ by about 3 mV while they should be shorted.
     - serious
     - The top switches (sample) and the bottom plates (track) are driven apart. During
       reset and calibration the bottom plates hold DAC code 512 and never see vin.
     - converter bench, whose input is a full-scale 500 kHz sine through reset and
       calibration, at every corner.
   * - C2
     - Reference sag while a large bit switches can pull a top plate below ground, where
       the off top switch and its junction lose sampled charge.
     - serious
     - The case held for the first DAC: with vinp = 0 and vinn = 1.2 V the N top plate
       fell to -0.54 V at tt and about 0.9 LSB leaked in through the top switch. The vss
       switch now closes about 1 ns after the vref switches and is current-limited, which
       keeps the plate at -0.19 V (ss_hot) to -0.27 V (ss_cold_high_supply). With an lvt
       top switch the charge conducted over a frame still reached 0.025 LSB at
       ff_hot_low_supply and 0.055 LSB at ff_high_passives, against 0.01 LSB. The top
       switch is now a standard-threshold device, and the sag bench at commit e98e166
       gives 0.0022 LSB at most over the four corners and four crossings (Reference sag,
       section Results). Closed on the charge; the plate still falls below -0.2 V.
     - converter bench with both end codes (0 and 1023), and the sag bench at the four
       corners and four crossings outside CI.
   * - C3
     - A plain transmission gate of nfet_01v8_lvt and pfet_01v8 has a dead zone near
       vin = 0.93 V at ss_cold, where both devices are nearly off (2.5 kohm at 512 units),
       so R7's 30 ohm swing cannot be met at any width.
     - serious
     - The sampling nfets' gates are bootstrapped, now from one bootstrap per side whose
       line serves all eleven bits (sampler bench, ss_cold: 37.9 ohm worst, 4.8 ohm swing,
       0.6 mV of droop over a 250 ns track phase). A nfet_01v8_lvt is placed beside the
       pfet to vref, whose n-well sits on vref, so a sagging reference still switches.
       The first text of this row claimed that no gate-source or gate-drain voltage
       exceeds vdd. That was wrong (finding D4): the first bootstrap put 2.06 to 2.12 V
       across four devices for 10 to 100 ps at ff_cold, and the boosted node reached about
       3 V against the substrate. D4 gives the figures of the present circuit. The shared
       gate line is an architecture change that has not yet had a review of its own.
     - sampler bench at ss_cold, bootstrap bench at ff_cold, converter bench at every
       corner.

Review of the first circuit
---------------------------

The first circuit was reviewed by reading its netlists device by device and by probing
the one unmet row in its own mismatch sample.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Case
     - Failing case in the first circuit
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - Calibration at ss_hot sample 9 stopped on trim code 38 and left -1.96 mV. With a
       0.1 ns maximum step the same sample stopped on code 40 and left -0.44 mV. At 1 ns
       and the default reltol the clocked decisions dithered by about 1 mV.
     - serious
     - Settings from a convergence study, set once in each deck: reltol 1e-4 and a 1 ns
       maximum step in every transient of the calibration bench, 0.05 ns and reltol 1e-3
       in the trim, recovery and kickback benches (Convergence studies, section
       Comparator benches). The calibration bench later kept trtol at 7 and moved to
       KLU, which a tighter run confirms (Convergence studies, section Calibration
       bench cost).
     - calibration bench at ss_hot and ff_cold, 20 samples each (residual -0.85 to
       +0.03 mV). Trim, recovery and kickback at every corner.
   * - D2
     - The preamp's tail and drains floated in reset and sat lower after a long rest than
       after 31 ns, which moved the first evaluation's flip by 0.2 to 0.3 mV, and every
       MSB decision follows six idle clocks.
     - minor
     - Three minimum nfets on the preamp's clock inverter ground the tail and both drains
       (and, through the degeneration resistors, both sources) in reset. In all 40
       samples the first evaluation after six idle clocks now flips within 0.03 mV of a
       single evaluation from rest. This costs about 3 ns of recovery at ss_hot.
     - calibration bench, which prints the residual offset as a single evaluation from
       rest (the row's figure), as the third of three continuous clocks, and as the first
       evaluation after six idle clocks, at ss_hot and ff_cold, 20 samples each.
   * - D3
     - At the end of each sample the per-bit bootstrap grounded its capacitor's bottom
       plate while the boosted gate still held the follower on, so vin was tied to vss.
       At ff_cold with vin at 1.2 V the pin fell to 0.51 V at every sample's end, and the
       MSB plate was dragged to 0.86 V about 0.3 ns after the top switch opened.
     - serious
     - The capacitor's bottom plate reaches vin through a transmission gate on logic
       levels, which opens first at the end of a sample. The line is then discharged and
       the bottom plate grounded together, so the plate never floats and vin never sees
       vss. What is left on the pin is the sampling switches' own charge as they open:
       175 mV for 0.2 ns at ff_cold and 88 mV at ss_hot. The first bottom plate moves
       20 mV 0.60 ns after the top switch has opened at ff_cold, and 1.39 ns at ss_hot.
     - bootstrap bench (vin_dip_mv, order_margin_ns) at ff_cold and ss_hot, outside CI.
   * - D4
     - At ff_cold, tracking 1.2 V, the boosted node reached 2.96 to 3.04 V, so XMtn,
       XMfollow and XMhold held about 3 V from gate to body and XMcascode's drain
       junction 3 V to the substrate. For 10 to 100 ps each edge put 2.06 to 2.12 V
       across four devices. C3 claimed that no device exceeded vdd.
     - serious
     - Not closed. In the shared bootstrap the line reaches 2.94 V at ff_cold, and every
       device's gate-source, gate-drain and drain-source voltage stays within the
       capacitor's voltage while the circuit is settled. At commit 5092c69 twenty pairs
       exceed 1.98 V on edges at ff_cold. The largest are 2.102 V (XMhold, gate to
       source, at the end of a sample, case E1) and 2.067 V (XMhold and XMconnect, gate
       to drain), and seventeen more reach 1.997 to 2.044 V. All but XMhold's peak at the
       start of a sample, where the line and the capacitor's bottom plate float and are
       pulled 64 mV below ground, while every pair that holds them against vdd already
       sits at 1.98 V. Each excursion above 1.982 V lasts 0.05 to 0.9 ns. At the crossings
       the largest is 2.148 V (ss_cold_high_supply) and 2.127 V (ff_high_passives). Three
       attempts at a new release and start order, recorded in Design failures (section
       Bootstrap device voltages), did not meet 1.98 V, and none was kept. With the
       maximum step quartered and reltol tightened tenfold, XMhold's gate-source figure
       moves by 0.5 mV at ff_cold and 0.8 mV at ss_cold_high_supply, but XMconnect's
       gate-drain figure at the start of a sample rises by 7.6 and 6.9 mV, so the
       start-of-sample figures are not converged at the bench's settings and read low.
       The sampling nfets stay at 1.74 V. Gate to body, 2.94 V
       appears only on devices whose channel is inverted at the time (the sampling nfets,
       XMhold), where the oxide carries the gate-to-channel voltage, at most 1.74 V. The
       kit on this machine gives no oxide limit for the 1.8 V devices, so this rests on
       device physics, not on a kit document. The largest junction reverse bias is 2.94 V
       (XMcascode's drain, and the sampling nfets' drains at 1.44 V), against a breakdown
       voltage of 11.7 V for the n+ to p-well junction of nfet_01v8 in the SKY130
       combined device models (diode models, "NPlus to Pwell normal
       sky130_fd_pr__nfet_01v8 VT Diode Model"). The pfets on the boosted node sit in an
       n-well on boot_top, so their junctions see at most 2.04 V.
     - bootstrap bench (every device's gate-source, gate-drain, drain-source, gate-body
       and junction maximum) at ff_cold and at the crossings ss_cold_high_supply and
       ff_high_passives, at commit 5092c69, outside CI (Crossings, section Bootstrap).
   * - D5
     - Power was 79.0 uW at tt against 80 uW for one frame of code 341, with the analog
       blocks at 44.6 uW against about 29 uW planned, before layout adds wiring. Code 0
       draws 1.4 pJ more from the reference than code 341.
     - serious
     - Not closed. The shared bootstrap brought the total to 74.2 uW on the schematic
       (vdd 40.0 uW, controller 14.8 uW, vref 19.4 uW), which misses the 72 uW aimed
       for. The drawn comparator then raised it to 89.3 uW, and gating the preamp's tail
       (E4) brought it to 76.9 uW, under the 80 uW limit with the comparator extracted.
       Power by block and the choice of code are in the power notes. The run over eight
       codes is not built.
     - power bench at tt in CI; ``make power-blocks`` for the split by block.
   * - D6
     - CI took 32 minutes on 8 cores and 140 to 146 CPU minutes before convergence,
       with the converter at 16 to 19 CPU minutes a corner.
     - serious
     - One bootstrapped gate line per side took 45 % off the cost of each time step, the
       calibration and trim benches search with fewer resets and shorter runs, and the
       power bench starts from the operating point. On converged settings, with the
       comparator extracted, the CI run at commit bf234ee took 23.9 minutes on 8 cores and
       178 CPU minutes (converter 15.8 to 17.2 a corner, power 20.2, calibration 1.6 to
       2.1 a sample, trim 1.4 to 1.7 a corner and as much again for the planted fault
       that reruns it), and the run at commit 7bc5aa0, with the same figures, 26.1 minutes
       and 195 CPU minutes, so the cost varies by about a tenth between runs and the
       200 aimed for leaves little room. The run before it,
       at commit b42af36, took 208 CPU minutes, because the trim bench's later read had
       doubled its cost; its settings were then studied again (Convergence studies,
       section Trim bench after the later read). The calibration bench has since been
       cut to 42 CPU s a sample at ss_hot and 52 at ff_cold, about 31 CPU minutes for
       its 40 runs against 74, in runs of the bench alone at commit c4a5c83
       (Convergence studies, section Calibration bench cost).
     - the whole CI timed once on 8 cores, CPU minutes from the machine's counters and
       each run folder's times.
   * - D7
     - The noise estimate's latch term was a fixed constant, and the noise bench built the
       comparator from its leaf cells, which would stay schematic after drawing.
     - minor
     - The noise bench holds two instances of the comparator itself through its outp,
       outn, latchp and latchn ports. The latch term is .noise at the latch's own held
       point, weighted by its own window from the transient and divided by the preamp
       gain.
     - noise and noise_schematic at ss_hot, each term printed.
   * - D8
     - A near-Nyquist full-scale sine on transistors at ss_cold fitted to 1.24 LSB rms
       (about 49 dB) at the converter bench's old settings, and to 0.28 LSB rms (62 dB)
       at reltol 1e-4 with a 1 ns step. The six static codes in CI did not show it.
     - serious
     - The converter bench runs at reltol 1e-4 with a 1 ns step and the power bench with a
       0.5 ns step, as their studies showed converged (Convergence studies). ``make
       sine`` converts a 437.5 kHz sine at 99 % of full scale for sixteen frames after
       calibration and fits it (measure.sine). On the extracted comparator with the
       standard-threshold top switch, commit e98e166, the residual is 0.25 LSB rms and
       0.42 LSB worst at tt, 63.1 dB, with the effective sampling instant 6.01 ns after
       the controller's track edge, and 0.28 LSB rms and 0.47 LSB worst at ss_cold,
       62.2 dB, with the instant 9.37 ns after it (52 and 46 minutes of wall time on one
       thread, sharing the cores with other runs). The lvt top switch gave 62.3 dB at tt
       (commit d303d8e) and 63.0 dB at ss_cold (commit 82579b1), with the instant 5.68 and
       7.79 ns after the edge.
     - ``make sine``, outside CI, run at tt and ss_cold.
   * - T1
     - The trim step was 0.786 mV at tt against 0.8 mV and the reach 20.27 mV at ss_cold
       against 20 mV, too close for the wiring that the drawn comparator adds on outp and
       outn.
     - serious
     - Source degeneration of the input pair cuts the step's spread over the corners from
       1.16 to 1.09, and the tail current and C_out set the step at 0.69 to 0.76 mV and
       the reach at 21.4 mV or more. Recovery at ss_hot rose to 17.4 ns against 20 ns.
     - trim bench at tt, ss_hot, ss_cold and ff_cold (step, reach, 2C_unit/C_out, tail
       current).

Review of the changed circuit
-----------------------------

Two changes to the plan were reviewed before they landed: one bootstrapped gate line per
side in place of a bootstrap in every bit's switch, and the preamp's reset state, source
degeneration and smaller tail. The reviewer had no part in either and was given only the
specification, the plan and the netlists. Cases were worked by hand and by scratch
ngspice runs at reltol 1e-4 and a 0.2 ns maximum step. The review found no serious fault.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Case
     - Failing case in the changed circuit
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - At the end of tracking the shared bootstrap grounds its capacitor's bottom plate
       0.1 ns before track_off turns the line's discharge on, so the line falls through
       the capacitor first. Before that, XMrelease and XMhold fight while the bottom plate
       floats and lift it from 1.20 to 1.28 V. At ff_cold, vinp at 1.2 V, XMhold sees
       2.10 V gate to source for 92 ps, XMconnect 2.07 V gate to drain, and four more
       bootstrap devices 2.04 to 2.05 V for up to 0.5 ns, every frame. Accuracy is not
       affected, because the top plates are already isolated.
     - minor
     - Not fixed. We tried an order that grounds the bottom plate while track_on still
       ties pass_gate to it, releases pass_gate after that and discharges the line last.
       XMhold's gate-source voltage fell from 2.10 to 2.01 V at ff_cold (2.15 to 2.05 V
       at ss_cold_high_supply), and the fight and the lifted plate were gone. The same
       change raised seven other pairs by 1 to 13 mV and the largest start-of-sample pair
       from 2.068 to 2.074 V in copies of the bench's deck, so it was not kept (Design failures, section Bootstrap
       device voltages). The case stays open with D4 in signoff/pending
       (bootstrap_voltages).
     - bootstrap bench at ff_cold and at the crossings ss_cold_high_supply and
       ff_high_passives, at commit 5092c69, outside CI.
   * - E2
     - Grounding the preamp's tail and drains in reset adds 2 to 3 ns to every decision.
       Recovery on the schematic at ss_hot is 17.61 ns with the grounds and 14.69 ns
       without, against the plan's 15 ns target and the specification's 20 ns, which
       leaves 2.4 ns for the drawn wiring.
     - minor
     - The grounds stay, because they remove the first evaluation's memory (D2). The
       tail went back to 32 units with the pair's fingers (13.7 um) and the degeneration
       resistors widened to keep I_D/g_m and I_D·R, the StrongARM's input pair doubled, and
       the preamp's clock inverter and the SR latch's NOR gates doubled. On the extracted
       comparator recovery is now 13.44, 18.46, 14.23 and 10.26 ns at tt, ss_hot, ss_cold
       and ff_cold (14.83 ns at ss_hot on the schematic). The faster comparator costs
       power, which the power row shows.
     - recovery bench on the extracted comparator at every corner (comparator
       configuration), and the calibration bench's first evaluation after idle clocks.
   * - E3
     - The degeneration resistor's comment gave about 1.4 kohm and said that I_D·R is
       highest at ss and cold. An operating point of one res_high_po (W = 0.5, L = 0.5)
       gives 1037 ohm at tt, 1169 ohm at ss_hot, 1139 ohm at ss_cold and 905 ohm at
       ff_cold, and the transient I_D·R is 15.2 mV at tt, 10.0 mV at ss_cold, 9.7 mV at
       ff_cold and 6.5 mV at ss_hot.
     - minor
     - The comment now gives the reviewer's figures and the reason that holds: I_D·R
       falls with temperature, as the bias current does, while I_D/g_m rises. The
       resistors are 0.52 um long, so that Magic's DRC passes, and 0.57 um wide since the
       tail went back to 32 units.
     - trim bench at every corner, which prints the step and the tail current.
   * - E4
     - The comparator with its bias draws 23.4 uW at tt (2.14 to 2.36 pJ an evaluation,
       0.235 pJ an idle clock), against 15 uW in the plan's budget, because the tail
       conducts for the whole 31 ns high phase.
     - minor
     - The tail switch's gate is now a NAND of clkc, latchp and latchn, so the tail
       stops once the StrongARM has decided. With the drawn comparator the power row
       went from 89.3 to 76.9 uW at tt. It costs recovery: 19.79 ns at ss_hot on the
       extracted comparator, against 18.46 ns before and 20 ns allowed.
     - power bench at tt, recovery bench at every corner (comparator configuration).

Review of the drawn comparator
------------------------------

Found while mending the trim and noise benches for the gated tail, by transient runs of
the noise bench's clocked comparator at ss_hot with 0.5 mV of input, on the schematic
and on the extracted comparator, and once on a schematic copy with the stacks reordered.
These runs were made while working and are not kept in the project. Cases H4 and H5
come from a later review of the comparator drawn at commit 51af77d (Design review of the
Wescal plan, section Review of the drawn comparator), whose case H3 is G1.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Case
     - Failing case in the drawn comparator
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - In each stack of the preamp's tail gate the latch-driven devices sit above the
       clkc device. When clkc rises their sources fall from about vdd less a threshold to
       vss, and their channels take their charge from the latch nodes: both StrongARM
       outputs drop from 1.62 V to 1.45 V on the schematic at ss_hot and to 1.50 V on the
       extracted comparator, where latchp and latchn then differ by 16 to 18 mV before the
       preamp's outputs have risen. With the clkc device at the top of each stack the
       schematic's latch nodes stay at 1.625 V.
     - minor
     - Fixed at commit 3d64c82: the clkc device sits at the top of each stack, in the
       schematic and the drawing alike. The trim bench's offset at code 32 at ss_hot moved
       only from -0.535 to -0.496 mV with it, because half a step of that offset comes from
       code 32 itself (Design failures, section Comparator). The noise bench's latch
       window still starts from the level 1 ns after the clock edge.
     - trim bench's offset at code 32 at every corner, at commit b430f34: -0.442 mV at
       tt, -0.427 mV at ss_hot, -0.393 mV at ss_cold and -0.437 mV at ff_cold, each
       within the step at its corner, and the same in the CI run at commit e44a090.
       Noise and noise_schematic benches.
   * - H4
     - The input pair's row gave sourcep five diffusion terminals and sourcen four:
       junction 15.89 against 11.78 um², wiring 20.42 against 17.71 fF, of which 5.03
       against 2.29 fF to vdd. latchp coupled 0.50 fF to the StrongARM's clock and latchn
       0.20 fF.
     - minor
     - The two B pairs stand apart, so that both sources have four end columns, and a
       third vdd dummy stands between them, so that both face vdd alike. The junctions are
       now equal, the wiring is 21.36 against 21.90 fF and 5.08 against 5.16 fF of it to
       vdd. The clock coupling is left at 0.49 against 0.20 fF, since a second clock trunk
       cost about 3 % of the comparator's energy (Comparator layout, section Imbalances
       that remain).
     - measure/pair_balance.py on the extracted comparator, whose table at commit
       b430f34 is in Comparator layout, section Matched-pair parasitics.
   * - H5
     - The planted trim fault patches spice/trim_array.spice, but every bench that holds
       the comparator simulates its extraction, so the fault is not caught.
     - serious
     - The fault stays in as a listed miss. A second one,
       tests/faults/trim_msb_group_halved.patch, halves the most significant trim group on
       both outputs in the schematic and the layout script alike, so that LVS still
       matches and the trim bench sees the change.
     - trim bench at every corner with the fault applied by hand at commit b221aca: LVS
       matches, and trim_span misses at 11.47 mV (ss_cold) to 12.25 mV (ff_cold). The
       trim bench prints the span whenever its three coarse searches hold, so that the
       misses of its fine searches under the fault withhold only the step. In signoff's
       faults check at the same commit, the fault's own run failed trim_span at the four
       corners with the same figures, and the old fault's run held 21.04 mV at ss_cold.
       That check was stopped before its end, since it first reruns the whole spec
       without faults. In the CI run at commit e44a090 the fault's run failed trim_span
       at 11.47 to 12.25 mV, the old fault's run held 21.04 mV at ss_cold (a listed
       miss in signoff/pending), and the DAC weight and bit order faults were caught.
   * - H1
     - The recovery bench held trim code 32, where the extracted comparator's offset at
       ss_hot was -0.54 mV, so its -1.2 mV decision saw 0.66 mV and took 19.79 ns. The
       search truncates, so the calibration left -0.73 to +0.02 mV over its 40 samples,
       and a calibrated comparator whose residual passed about -0.85 mV would have missed
       the 20 ns limit.
     - serious
     - The comparator's search pin switches one trim unit onto outp while the controller
       searches (its strong output drives the pin), which is half a step, so the residual
       is centred. The recovery bench runs the controller's own calibration through
       d_cosim and applies the code it finds, and prints the residual beside the delay.
       The wider StrongARM pair fires at a lower output level. Over the 40 calibration
       samples the residual lies from -0.40 to +0.35 mV (commit d3c654a). The comparator
       draws 0.47 uW more than before, which is listed in signoff/pending
       (comparator_power).
     - recovery at every corner with the searched code (9.65 to 17.75 ns, slowest at
       ss_hot), and calibration over its 40 samples (residual -0.40 to +0.30 mV), in the
       CI run at commit e44a090. Outside CI, ``make recovery-samples`` ran recovery on
       each of the 20 ss_hot calibration samples with that sample's own code: 16.38 to
       19.03 ns, every code equal to the calibration's (Comparator calibration and
       recovery, commit d3c654a).
   * - H2
     - The power row counted the synthesised controller with estimated net loads and no
       clock tree (14.9 uW). The routed controller had 105 more cells (18 clock buffers,
       35 hold buffers, 34 port buffers), and report_power gave it 33.7 uW, which would
       have put the row near 88 uW against 80 uW.
     - serious
     - ``make`` runs the flow and writes the routed netlist as transistors with each net's
       extracted capacitance, and the power bench runs it. Every register is a
       falling-edge flip-flop behind a clock gate fed by clk itself, so no clock tree is
       built and 15 hold buffers remain (Controller, section Clock gates). The port
       buffers are gone. The row was 76.76 uW at commit 3b0f1a8 with 13.60 uW in the
       controller, against 21.24 uW by the flow's report_power.
     - power at tt, 77.11 uW in the CI run at commit e44a090; power by block in Power.
   * - H6
     - The kickback bench held both top plates at one voltage and forced its decisions
       with the trim code, so the pair's drains hardly differed and its 1.7e-6 LSB could
       not show a kick.
     - minor
     - The bench now decides with the plates 600 mV and 3 mV apart at the searched code
       and prints the largest change of the held difference while each decision is made.
       With the plates far apart the side of the pair that conducts puts its gate charge
       onto its own plate, 1.50 LSB at tt and up to 2.15 LSB at ff_cold (commit 12ff5d0),
       against the 0.25 LSB stretch row. Less than 1e-4 LSB of it is left 0.5 ns before
       the next edge, so conversions are not affected. The stretch row is listed in
       signoff/pending (kickback).
     - kickback at every corner, 0.95 to 2.03 LSB in the CI run at commit e44a090.
   * - H7
     - CI took 37.0 minutes and 185 CPU minutes, because the single 25-minute power run
       set the spec stage.
     - minor
     - Not met. The power run uses device bypass at the same 0.5 ns step and reltol
       1e-4, and measures the same frame in 19.3 CPU minutes (Convergence studies,
       section Power bench with device bypass). CI at commit e44a090 still took
       40.4 minutes and 225 CPU minutes: its spec stage took 27.8 minutes, set by the
       converter command (24.2 minutes at its slowest corner, of which the noise block
       run's code and trip searches take about 3) and the power run (23.7 minutes beside
       the other runs), and the four planted faults then took 10.7 minutes, the DAC
       weight fault rerunning the sndr command at four corners. The 40 calibration samples
       took 43.5 of the CPU minutes. Listed in signoff/pending (ci_wall_time).
     - the whole CI timed on 8 cores (CI run at commit e44a090).
   * - H10
     - The noise block run held code 32 and decided 0.5 mV each way, so a mismatch draw
       whose offset at code 32 exceeded 0.5 mV decided both ways alike, its trip measure
       failed and the command that holds the block run stopped.
     - minor
     - The noise bench's clocked comparator searches its own code with the search pin
       high, as the controller does, then the input at which it flips, and every
       comparator in the deck takes that code with its inputs about that point.
     - noise and noise_schematic at ss_hot (98.3 and 113.4 uV), and the converter and
       sndr block runs at every corner, in the CI run at commit e44a090. Outside CI,
       ``make noise-samples`` on 5 ss_hot mismatch samples gave
       94.07 to 102.1 uV with every trip search inside its window (Comparator calibration
       and recovery, commit 94db781).

Review of the search port and the redrawn comparator
----------------------------------------------------

The search port, the reordered tail gate, the wider StrongARM pair, the shorter
integration capacitors and the controller's clock gates without a tree were reviewed
before they landed, by a reviewer who had no part in them and was given only the
specification, the plan and the changed netlists. Cases were worked by scratch ngspice
runs of the comparator's schematic at nominal models without mismatch, by Icarus runs of
the controller's RTL and synthesised netlist with a behavioural comparator, and by
reading.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Case
     - Failing case in the changed circuit
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - On the comparator's schematic the shorter integration capacitors raise the mean
       trim step by 4.6 to 7.2 %, to 0.809 mV at tt and 0.839 mV at ss_hot (end steps up
       to 0.855 mV), against 0.8 mV. The reviewer's schematic bench already read 0.80 mV
       at ss_hot before the change.
     - minor
     - Not changed. The row holds the extracted comparator, whose wiring adds to the
       output capacitance: its largest step is 0.745 mV at ff_cold and 0.734 mV at tt
       (trim bench, commit b430f34), within the 0.76 mV aimed for. The schematic is not a
       state the macro will be in. The step's spread over corners, not C_out, sets the
       margin, which is 2 % of the window on the extraction and is named as a risk in
       Comparator layout.
     - trim bench at every corner on the extracted comparator, largest step 0.745 mV at
       ff_cold in the CI run at commit e44a090.
   * - R2
     - The flow's port settings said that every output drives gates inside the macro,
       but data, data_valid and cal_done go to the sensor's logic, and with no port
       buffers a flip-flop drives that route directly.
     - minor
     - The comment was wrong and is corrected. Each output is already timed with its
       output delay and 20 fF of load (flow/constraint.sdc), with positive slack at the
       slow and fast corners. The drive of these outputs goes into the datasheet.
     - flow bench in CI (CI run at commit e44a090).
   * - R3
     - The synthesis script said that the kit has no falling-edge flip-flop with a set,
       but dfbbn_1 is one.
     - minor
     - The comment is corrected. A reset flip-flop between two inverters takes the same
       area as dfbbn_1 and keeps every register of one kind, so the mapping is kept. The
       reviewer's gate-level run matched the RTL.
     - logic bench and reset test in CI (CI run at commit e44a090).

Found sound in that review: the search unit moves the trip by half a step in the
intended direction at every corner (-0.419 to +0.009 mV at ss_hot at code 32), codes 31
and 32 trip symmetrically with the pin low, a behavioural search over offsets of -23.5
to +23 mV always left a residual within 0.35 mV, strong is never low during a search
comparison nor high during a conversion, including under repeated resets, and the clock
gates cannot glitch. The reviewer did not run the project's benches, mismatch samples,
the extraction, the flow or a power run.
