Convergence
===========

A figure from a long transient counts only once it is converged: it must move by less
than a tenth of its margin, or by less than 0.1 LSB (0.1 mV for an offset), when the
maximum step is quartered and reltol is tightened tenfold. Each long bench's settings
are set once in its deck, and the study that chose them is kept here.

Converter and power
-------------------

Where the time goes
~~~~~~~~~~~~~~~~~~~

Before the converter was changed, we timed three shortened copies of the converter deck
at tt (stopped at 7.2 us, which covers the supply ramp, reset, calibration and the first
frame), each on one thread with ngspice's ``rusage all``. The settings were those of the
deck at the time (default reltol, 2 ns maximum step).

.. list-table::
   :header-rows: 1

   * - Circuit
     - Transistors
     - CPU s
     - Accepted and rejected steps
     - Newton iterations
     - Parse and expand s
   * - first converter, a bootstrap in every dac_switch
     - 2070
     - 508
     - 13434, 3836
     - 63670
     - 76
   * - the same with the 22 bootstraps removed
     - 1850
     - 433
     - 13351, 3790
     - 63209
     - 62
   * - one bootstrap per side, dac_switch reduced to its switches
     - 1390
     - 278
     - 13390, 3796
     - 62991
     - 25

The step count and the iterations per step hardly change between the three, so the
time step is set by the clock edges and the comparator, not by the bootstraps. The cost
per step follows the number of transistors, because device evaluation (the matrix
load) takes about 95 % of the transient's time and the solve the rest. In the first
converter the 22 dac_switch instances held 1760 of the 2070 transistors. Their
bootstraps alone cost 15 % of the run, and their per-bit timing logic (hold and settle
delays, track gate control, drivers) most of the rest. This supported the shared
gate line. The third row is the first version of it, and the circuit as committed has
the same count within a few transistors.

The counts come from flattening the netlist that signoff wrote for each run. The three
decks were scratch copies and are not kept.

Settings
~~~~~~~~

Both decks now run with reltol 1e-4 and a 1 ns maximum step, set in their own
``.options`` and ``.tran`` lines. The tighter runs quarter the step to 0.25 ns and set
reltol to 1e-5, and were run by hand from the deck that signoff wrote, with only those
two lines changed, on one thread. All runs are on the schematic at commit 1fb6d02, with
no mismatch sample. CPU minutes are user time of the ngspice process.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures at reltol 1e-4, 1 ns
     - Figures at reltol 1e-5, 0.25 ns
     - Difference
     - CPU minutes
   * - converter
     - tt
     - codes 0, 205, 410, 614, 819, 1023 (error 0 LSB), 41 clocks, start-up
       0.35356 us, trim code 31
     - codes 0, 205, 410, 614, 819, 1023, 41 clocks, start-up 0.35362 us, trim code 31
     - codes identical, start-up 0.06 ns against a margin of 0.65 us
     - 17.7 and 40.7
   * - converter
     - ss_hot
     - codes as at tt (error 0 LSB), 41 clocks, start-up 0.56145 us, trim code 31
     - not run
     -
     - 16.9
   * - converter
     - ss_cold
     - codes as at tt (error 0 LSB), 41 clocks, start-up 0.32331 us, trim code 31
     - not run
     -
     - 20.2
   * - converter
     - ff_cold
     - codes as at tt (error 0 LSB), 41 clocks, start-up 0.24325 us, trim code 31
     - not run
     -
     - 21.1
   * - power
     - tt
     - 74.17 uW (vdd 39.95, controller 14.84, vref 19.37)
     - stopped unfinished after 68 CPU minutes
     -
     - 29.0

At tt the converter's figures hold at the tighter settings, so the settings are
converged there. The power bench's tighter run did not finish in the time available,
so its settings are not yet shown to be converged. The tighter runs cost 2.3 times as much, so they were not repeated at
the other corners in the time available. Note that the known case of D8, a near-Nyquist
sine at ss_cold, converged at exactly these settings (62 dB) and not at a 2 ns step with
the default reltol (49 dB). On the shared bootstrap the same sine at tt, ``make sine``,
fits to 0.27 LSB rms (62.3 dB over sixteen frames).

Cost in CI
~~~~~~~~~~

The converter now takes 17 to 21 CPU minutes a corner at converged settings, against 16
to 19 for the first converter at unconverged ones, and the power bench 29 minutes. Both
miss the aims of about 10 and 20 minutes. At these settings the run takes about 2.6
times as many steps as at 2 ns and the default reltol, and sharing the bootstrap took
45 % off the cost of each step. The next saving is in the dac_switch's vss delay chains
and input inverters, which hold about 400 of the remaining 1390 transistors and could be
shared per side like the bootstrap. On one thread the power run takes 29.5 minutes of
wall time and the converter at ff_cold 21.2, both over the 20 minutes that a single
run may take.
