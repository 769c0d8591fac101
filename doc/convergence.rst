Convergence studies
===================

A figure from a long transient counts only once it is converged. It must move by less
than 0.1 mV (0.1 LSB for a converter figure), or by less than a tenth of its margin to the
limit, when the maximum step is quartered and reltol is tightened tenfold. Each bench sets
its settings once, in the deck, and the study that chose them is kept here.

Comparator benches
------------------

The comparator is a clocked circuit whose decisions are sensitive to the integration
error of the preamp ramp. With ngspice's default reltol (1e-3) and a 1 ns maximum step,
the first circuit's calibration at ss_hot sample 9 stopped on code 38 and left -1.96 mV.
Probed alone, that sample's flip at code 40 was 0.45, 0.05, 0.15 and 0.15 mV for the
decisions of clocks 1, 2, 5 and 20 of a continuous run with a 0.1 ns step, and 0.45,
-0.55, -0.75 and -0.85 mV with a 1 ns step and the default reltol.

We chose the settings below. The calibration bench runs the controller for 2.9 us, so it
takes the larger step with the tighter reltol. A mismatch sample then runs for 99 to 138 s
on one core (ss_hot and ff_cold, 20 samples each). The trim, recovery and kickback benches
are short and keep a 0.05 ns step with the default reltol, written out in each deck.

.. list-table::
   :header-rows: 1

   * - Bench
     - Maximum step
     - reltol
   * - calibration
     - 1 ns, every transient
     - 1e-4
   * - trim
     - 0.05 ns
     - 1e-3
   * - recovery
     - 0.05 ns
     - 1e-3
   * - kickback
     - 0.05 ns
     - 1e-3

Each row of the study below compares a figure at the chosen settings with the same run at
a quarter of the maximum step and a tenth of reltol. The circuit is that of commit 974d5ea
and the calibration bench that of commit 296d522. Runs without a sample number have no
mismatch.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Sample
     - Settings, then tighter
     - Figure
     - Value
     - Tighter
     - Difference
   * - calibration
     - ss_hot
     - 9
     - 1 ns, 1e-4; 0.25 ns, 1e-5
     - trim code
     - 34
     - 34
     - 0
   * - calibration
     - ss_hot
     - 9
     - 1 ns, 1e-4; 0.25 ns, 1e-5
     - offset_before_mv
     - -1.846
     - -1.846
     - 0
   * - calibration
     - ss_hot
     - 9
     - 1 ns, 1e-4; 0.25 ns, 1e-5
     - offset_after_mv
     - -0.381
     - -0.381
     - 0
   * - calibration
     - ss_hot
     - 9
     - 1 ns, 1e-4; 0.25 ns, 1e-5
     - offset_after_continuous_mv
     - -0.357
     - -0.357
     - 0
   * - calibration
     - ss_hot
     - 9
     - 1 ns, 1e-4; 0.25 ns, 1e-5
     - offset_after_idle_mv
     - -0.357
     - -0.357
     - 0
   * - calibration
     - ss_hot
     - 9
     - 1 ns, 1e-4; 0.25 ns, 1e-5
     - range_margin_mv
     - 20.889
     - 20.889
     - 0
   * - calibration
     - ff_cold
     - 18
     - 1 ns, 1e-4; 0.25 ns, 1e-5
     - trim code
     - 31
     - 31
     - 0
   * - calibration
     - ff_cold
     - 18
     - 1 ns, 1e-4; 0.25 ns, 1e-5
     - offset_after_mv
     - -0.381
     - -0.381
     - 0
   * - calibration
     - ff_cold
     - 18
     - 1 ns, 1e-4; 0.25 ns, 1e-5
     - offset_after_continuous_mv
     - -0.123
     - -0.123
     - 0
   * - calibration
     - ff_cold
     - 18
     - 1 ns, 1e-4; 0.25 ns, 1e-5
     - offset_after_idle_mv
     - -0.357
     - -0.357
     - 0
   * - trim
     - ss_cold
     -
     - 0.05 ns, 1e-3; 0.0125 ns, 1e-4
     - span_mv
     - 21.377
     - 21.387
     - 0.010 mV
   * - trim
     - ss_cold
     -
     - 0.05 ns, 1e-3; 0.0125 ns, 1e-4
     - step_mv
     - 0.6944
     - 0.6947
     - 0.0003 mV
   * - trim
     - ff_cold
     -
     - 0.05 ns, 1e-3; 0.0125 ns, 1e-4
     - span_mv
     - 23.198
     - 23.184
     - 0.014 mV
   * - trim
     - ff_cold
     -
     - 0.05 ns, 1e-3; 0.0125 ns, 1e-4
     - step_mv
     - 0.7557
     - 0.7527
     - 0.0029 mV (margin 0.044 mV)
   * - recovery
     - ss_hot
     -
     - 0.05 ns, 1e-3; 0.0125 ns, 1e-4
     - delay_ns
     - 17.419
     - 17.423
     - 0.004 ns (margin 2.58 ns)
   * - kickback
     - ff_cold
     -
     - 0.05 ns, 1e-3; 0.0125 ns, 1e-4
     - kickback_lsb
     - 8.4e-5
     - 4.3e-5
     - 4e-5 LSB (margin 0.25 LSB)

Two earlier runs of ss_hot sample 9, at 0.1 ns with reltol 1e-3 and at 0.25 ns with
reltol 1e-4, on an earlier version of the bench's as-used searches, stopped on the same
code 34 and gave the same single-evaluation figures.

At ff_cold the third of three continuous clocks can flip up to 0.23 mV away from the
first evaluation after idle clocks (sample 18: -0.123 against -0.357 mV). The tighter run
reproduces it exactly, so it belongs to the circuit and not to the simulator. It stays
well inside the 1.5 mV of the residual offset row.
