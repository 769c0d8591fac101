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

We chose the settings below. The calibration bench runs the controller for 2.7 us, so it
takes the larger step with the tighter reltol. A mismatch sample then runs for 99 to 138 s
on one core (ss_hot and ff_cold, 20 samples each). The recovery and kickback benches are
short and keep a 0.05 ns step with the default reltol, written out in each deck. The trim
bench kept them too until its later read made it long (Trim bench after the later read).

.. list-table::
   :header-rows: 1

   * - Bench
     - Maximum step
     - reltol
   * - calibration
     - 1 ns, every transient
     - 1e-4, with trtol kept at 7 (section Calibration bench cost)
   * - trim
     - 0.2 ns (0.05 ns before the study in Trim bench after the later read)
     - 1e-4 (1e-3 before)
   * - recovery
     - 0.05 ns
     - 1e-3
   * - kickback
     - 0.05 ns
     - 1e-3

The settings stayed as chosen, but three benches were later made cheaper without
touching them:

- The calibration bench moves its inputs and the code by alter rather than a reset before
  every evaluation, searches codes 0 and 63 to 0.23 mV (they feed only the range margin)
  and the residual in a 12 mV window to 0.05 mV. Samples 1 and 2 at tt on the extracted
  comparator gave the same figures within each search's resolution, and a sample fell
  from about 137 to 108 CPU s. Later, to keep CI within its CPU budget, codes 0 and 63
  were searched in seven halvings instead of nine (0.94 mV, against a range margin
  above 12 mV in every CI run of the 20 samples).
- The trim bench applies the code from the operating point and clocks 2 ns in. This
  changed its figures on the extracted comparator, for the reason given in Design
  failures (Trim code switched inside each evaluation).
- The offset bench, used only by ``make comparator_300``, moves its inputs by alter and
  places the code 0 and 63 searches from code 32's flip.

The calibration bench was later cut again, this time with trtol and the linear solver
changed as well (section Calibration bench cost).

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

Both decks were set to reltol 1e-4 and a 1 ns maximum step in their own ``.options``
and ``.tran`` lines. The power bench later moved to a 0.5 ns step (section Power
bench). The tighter runs quarter the step to 0.25 ns and set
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
so its settings are not yet shown to be converged. The tighter runs cost 2.3 times as
much; at the other corners they were made later (Converter at the other corners). Note that the known case of D8, a near-Nyquist
sine at ss_cold, converged at exactly these settings (62 dB) and not at a 2 ns step with
the default reltol (49 dB). On the extracted comparator with the standard-threshold top
switch, commit e98e166, the same sine (``make sine``) fits to 0.25 LSB rms at tt
(63.1 dB over sixteen frames) and 0.28 LSB rms at ss_cold (62.2 dB).

Trim bench after the later read
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the trim bench read each decision at 31.5 ns instead of 20 ns, it cost about
3.3 CPU minutes a corner in CI (commit b42af36), and with the planted fault that reruns
it the whole CI came to 208 CPU minutes. The deck that signoff wrote at ss_hot, on the
extracted comparator at commit 4dd284e, was run by hand at three settings on one thread,
with only the ``.options`` line and the transients' maximum step changed:

.. list-table::
   :header-rows: 1

   * - Settings
     - span_mv
     - step_mv
     - CPU minutes
   * - 0.05 ns, reltol 1e-3 (the settings then)
     - 20.667
     - 0.6716
     - about 3.1 (wall time, cores shared)
   * - 0.2 ns, reltol 1e-4 (chosen)
     - 20.675
     - 0.6764
     - 1.58
   * - 0.05 ns, reltol 1e-5 (quarter step, tenth reltol)
     - 20.675
     - 0.6764
     - 3.97

The chosen settings and the tighter run agree in every printed offset and step to the
search's resolution, while the old settings read the largest step 0.005 mV low. The trim
bench now runs at a 0.2 ns maximum step and reltol 1e-4, at half the cost.

The same check was repeated at the two corners that hold the trim rows' smallest margins,
on the circuit of commit b430f34, with the deck changed as above in a copy of the
project and run through ``signoff sim`` on one thread:

.. list-table::
   :header-rows: 1

   * - Corner and settings
     - span_mv
     - step_mv
     - offset_mv
   * - ss_cold, 0.2 ns, reltol 1e-4
     - 21.041
     - 0.6836
     - -0.393
   * - ss_cold, 0.05 ns, reltol 1e-5
     - 21.041
     - 0.6836
     - -0.393
   * - ff_cold, 0.2 ns, reltol 1e-4
     - 22.506
     - 0.7450
     - -0.437
   * - ff_cold, 0.05 ns, reltol 1e-5
     - 22.513
     - 0.7355
     - -0.437

At ff_cold the tighter run reads the largest step 0.0095 mV lower, about one resolution
of the fine search, and far under a tenth of an LSB. The chosen settings err toward a
larger step.

Converter at the other corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tighter converter runs at ss_hot, ss_cold and ff_cold were made on the extracted
comparator at commit 82579b1, whose converter and comparator are those of the final CI
run, in the same way: the deck that signoff wrote, with reltol 1e-5 and a 0.25 ns maximum
step, on one thread. The cores were shared with other runs, so the CPU minutes are user
time and the wall time was longer. The figures at the chosen settings are those of the
CI run at commit b42af36, whose converter is the same. At every corner the converter's
figures hold at the tighter settings, so its settings are converged at all four.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figures at reltol 1e-4, 1 ns (CI run)
     - Figures at reltol 1e-5, 0.25 ns
     - Difference
     - CPU minutes, tighter run
   * - ss_hot
     - codes 0, 205, 410, 614, 819, 1023 (error 0 LSB), 41 clocks, start-up 0.58819 us,
       trim code 31
     - codes 0, 205, 410, 614, 819, 1023 (error 0 LSB), 41 clocks, start-up 0.58745 us,
       trim code 31
     - codes identical, start-up 0.7 ns against a margin of 0.41 us
     - 63.2
   * - ss_cold
     - codes as at ss_hot (error 0 LSB), 41 clocks, start-up 0.33500 us, trim code 31
     - codes as at ss_hot (error 0 LSB), 41 clocks, start-up 0.33458 us, trim code 31
     - codes identical, start-up 0.4 ns against a margin of 0.66 us
     - 65.5
   * - ff_cold
     - codes as at ss_hot (error 0 LSB), 41 clocks, start-up 0.25872 us, trim code 31
     - codes as at ss_hot (error 0 LSB), 41 clocks, start-up 0.25850 us, trim code 31
     - codes identical, start-up 0.2 ns against a margin of 0.74 us
     - 68.4

Power bench
~~~~~~~~~~~

The power bench's settings were studied on the deck of the CI run at commit bf234ee
(extracted comparator, code 341, tt), rerun by hand with only the ``.options`` and
``.tran`` lines changed, one thread a run. The first tighter run was made on the deck of
commit 7bc5aa0, whose circuit is the same. CPU minutes are user time of the ngspice
process, with other runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - reltol
     - Maximum step
     - vdd (uW)
     - Controller (uW)
     - vref (uW)
     - Total (uW)
     - CPU minutes
   * - 1e-4
     - 1 ns
     - 42.754
     - 14.768
     - 19.414
     - 76.936
     - 20.2 (in CI)
   * - 1e-5
     - 1 ns
     - 43.006
     - 14.834
     - 19.432
     - 77.272
     - 56.1
   * - 1e-4
     - 0.5 ns
     - 43.069
     - 14.856
     - 19.424
     - 77.349
     - 32.0
   * - 1e-4
     - 0.25 ns
     - 43.022
     - 14.830
     - 19.433
     - 77.286
     - 39.5
   * - 1e-5
     - 0.25 ns
     - 43.001
     - 14.815
     - 19.435
     - 77.250
     - 45.7
   * - 1e-5
     - 0.125 ns
     - 43.001
     - 14.814
     - 19.437
     - 77.253
     - 87.0

At reltol 1e-4 and a 1 ns step the total read 0.31 uW low, just over a tenth of its
3.06 uW margin, so those settings were not converged. Tightening either the step or
reltol alone brings the total within 0.1 uW of the tightest run. The bench now runs at
reltol 1e-4 with a 0.5 ns step. Against its check, reltol 1e-5 with a 0.125 ns step, the
total moves by 0.096 uW, below a tenth of the 2.65 uW margin (0.265 uW), so these
settings are converged.

The same two runs also measured windows of one microsecond starting elsewhere after
calibration. They give 76.57 uW (from 2.95 us, the first frame), 77.20 uW (3.1 us) and
77.51 uW (3.5 us) at the tightest settings, against 77.25 uW for the bench's window from
3.85 us. So the frames just after calibration are not yet alike to within about
0.3 uW, and the figure is one frame's, not an average.

Power bench with device bypass
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The routed controller holds 2,278 transistors, 1,344 of them in its 48 flip-flops, and
most of them sit still for most of the frame. One run of the bench with it at the
settings above took 27.7 minutes on one thread (commit c08892f). ngspice's device bypass
(``.options bypass=1``) skips the model evaluation of a device whose terminal voltages
have moved by less than the tolerances, which scale with reltol. On the same deck, the
first 0.8 us of the run took 203 s instead of 315 s of CPU with bypass, and the
controller's charge moved by 0.5 %.

We studied the settings with bypass on the deck of the run at commit fcc7315 (routed
controller without clock tree, extracted comparator, code 341, tt). The 1 ns run is
signoff's own, and the others were rerun by hand with only the ``.options`` and
``.tran`` lines changed, one thread a run, with other runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - reltol
     - Maximum step
     - vdd (uW)
     - Controller (uW)
     - vref (uW)
     - Total (uW)
     - CPU minutes
   * - 1e-4
     - 1 ns
     - 44.519
     - 13.571
     - 19.064
     - 77.154
     - 16.9
   * - 1e-4
     - 0.5 ns
     - 44.088
     - 13.600
     - 19.074
     - 76.762
     - 18.4
   * - 1e-5
     - 0.125 ns
     - 44.186
     - 13.597
     - 19.085
     - 76.869
     - 48.4
   * - 1e-4, no bypass
     - 0.5 ns
     - 44.245
     - 13.651
     - 19.072
     - 76.968
     - 26.0

The bench now runs at reltol 1e-4 and a 0.5 ns step with bypass. Against its check,
reltol 1e-5 with a 0.125 ns step, the total moves by 0.107 uW, below a tenth of the
3.24 uW margin (0.324 uW), so these settings are converged. The check keeps bypass,
whose tolerances tighten with reltol. The same settings without bypass give 0.21 uW
more, 0.10 uW above the check, and take 26.0 CPU minutes instead of 18.4. A 1 ns step saves only 1.5 minutes, because most
steps are set by the local truncation error around the clock edges (16,907 steps for
4.62 us, against 20,740 at 0.5 ns), and it moved the total by 0.39 uW.

Converter bench's trtol
~~~~~~~~~~~~~~~~~~~~~~~

ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE device,
and the converter bench holds the controller's bridges (Calibration bench cost gives
the same finding for that bench). The converter deck now sets ``xtrtol=7``, with
reltol and the maximum step unchanged. We ran it at tt and ss_cold at commit 5b8bb6b
plus that change (``signoff sim signoff/wescal.toml converter --corner tt,ss_cold -j
2``) and compared with the CI run at commit 4866bca, which is the same circuit at trtol
1. Every code, the calibration clocks and the trim code are identical, and the start-up
moves by 0.04 ns (0.37452 against 0.37456 us at tt, 0.33507 against 0.33511 us at
ss_cold). Each run took 10.7 minutes on one thread with four other runs on the machine,
against 22.7 to 25.8 minutes a corner in that CI run. The tighter check with trtol 7
itself (0.25 ns, reltol 1e-5) was not run.

Cost in CI
~~~~~~~~~~

The power bench starts from the operating point with reset held, because the supply
ramp and the bias's start-up are the converter bench's rows. Reset was first held for
0.3 us and is now held for 0.05 us, four clock periods less, so that the clock's phase at
release and the measured frame's place after release stay as they were, and the run
ends 20 ns after the window. At commit e98e166 the shorter run gave 77.21 uW at tt
(``signoff sim signoff/wescal.toml power --corner tt``, 23.1 minutes on one thread with
the machine lightly loaded) against 77.34 uW for the longer one in its CI run.


The converter now takes 17 to 21 CPU minutes a corner at converged settings, against 16
to 19 for the first converter at unconverged ones, and the power bench 29 minutes. Both
miss the aims of about 10 and 20 minutes. At these settings the run takes about 2.6
times as many steps as at 2 ns and the default reltol, and sharing the bootstrap took
45 % off the cost of each step. The next saving is in the dac_switch's vss delay chains
and input inverters, which hold about 400 of the remaining 1390 transistors and could be
shared per side like the bootstrap. On one thread the power run takes 29.5 minutes of
wall time and the converter at ff_cold 21.2, both over the 20 minutes that a single
run may take.

Calibration bench cost
----------------------

The calibration bench runs 40 times in CI, 20 mismatch samples at ss_hot and at ff_cold.
In the CI run at commit bf234ee a sample took 99 to 112 s at ss_hot and 112 to 127 s at
ff_cold, 74 minutes in all, against about one minute a sample in the plan's CI budget.

Where the time went
~~~~~~~~~~~~~~~~~~~

We ran the deck that signoff writes for one sample by hand on one thread, with ngspice's
iteration count printed after every transient (``rusage accept rejected totiter``). Each
run was ``ngspice -b run.sp`` in the run's folder with signoff's ``.spiceinit``, timed by
GNU time. The bench is that of commit 4866bca, whose
netlist for this bench is the same as at bf234ee, and the hand runs reproduced that CI
run's figures for ss_hot sample 9 and ff_cold sample 1 exactly. CPU seconds are user time
of the ngspice process. Other runs shared the machine, so they vary by about a tenth
between runs of equal work, while the iteration counts do not. Every hand run in this
section was such a scratch copy of a deck that signoff wrote, and none is kept.

.. list-table::
   :header-rows: 1

   * - Part of the run
     - Transients
     - Iterations, ss_hot sample 9
     - Iterations, ff_cold sample 1
   * - controller's calibration, 2.9 us
     - 1
     - 50,865 (36 %)
     - 58,551 (34 %)
   * - single evaluations at codes 32, 0, 63 and the controller's code
     - 32
     - 30,166 (22 %)
     - 47,175 (27 %)
   * - third of three continuous clocks
     - 6
     - 23,257 (17 %)
     - 26,522 (15 %)
   * - first evaluation after six idle clocks
     - 6
     - 35,213 (25 %)
     - 42,294 (24 %)
   * - whole sample
     - 45
     - 139,501, 109.1 CPU s
     - 174,542, 121.0 CPU s

Three things stood out:

- The idle clocks were dear. With clkc stopped and the clock buffer and controller still
  clocked, an idle clock took about 550 iterations at ss_hot against about 1,300 for a
  clock that evaluates, because every clock edge is a breakpoint after which ngspice
  restarts the time step small. Each trial of the second case as used spent more on its
  six idle clocks than on its two evaluations.
- Every log carries the line "Reducing trtol to 1 for xspice 'A' devices". ngspice lowers
  trtol from 7 to 1 for the whole circuit once it holds a single XSPICE device, and this
  bench holds the controller's bridges and its own trim override. The truncation error
  allowed per step was therefore seven times tighter than in the benches without them.
- At ff_cold the operating points fell back to dynamic gmin stepping 62 times in the 45
  transients, and each single evaluation cost about half as much again as at ss_hot.

Changes
~~~~~~~

Each change was kept only if ss_hot sample 9 gave the same figures with it:

- Every search first halves a narrow window cut from its full window's own grid, and
  searches the full window only when every decision went one way. A flip inside the
  narrow window therefore ends in exactly the cell that the full search reaches. The
  windows are listed in the deck. This takes the single evaluations from 32 to 23 and
  each search as used from six halvings to three.
- Code 32 is searched to 0.06 mV instead of 0.12 mV, so that its figure moves by less
  than 0.1 mV when a flip crosses a cell edge.
- Reset is released 12.5 ns into the calibration transient instead of 200 ns, still 2.5 ns
  before a rising clock edge, and the transient ends at 2.7 us instead of 2.9 us.
- The circuit is solved with KLU instead of Sparse 1.3.
- ``set xtrtol=7`` keeps trtol at ngspice's analog default.

The fall-back was tried once on ss_hot sample 9, with every narrow window moved off its
flip (code 32 to -60 to 0 mV, codes 0 and 63 by 17 mV, the residual to 1.125 to 2.625 mV
and each case by 1 mV). Every search fell back, the sample took 56 single evaluations
and nine halvings of each case (84.5 CPU s), and every figure was the same as without
the move.

The maximum step stays at 1 ns. The runs below are hand runs of ss_hot sample 9 in the
same way, each with the bench of commit c4a5c83 and only the named settings changed.

.. list-table::
   :header-rows: 1

   * - Bench and settings
     - Iterations (calibration, single, continuous, idle)
     - Total
     - CPU s
     - Figures against the old bench
   * - old bench, 1 ns, trtol 1, Sparse
     - 50,865, 30,166, 23,257, 35,213
     - 139,501
     - 109.1
     -
   * - narrow windows, reset at 200 ns, 1 ns, trtol 1, Sparse
     - 50,865, 22,483, 12,077, 17,802
     - 103,227
     - 85.0
     - the same (offset_before_mv on its finer grid)
   * - with reset at 12.5 ns and KLU
     - 49,168, 22,483, 12,040, 17,810
     - 101,501
     - 66.2
     - the same
   * - with reset at 12.5 ns and trtol 7, Sparse
     - 32,963, 14,364, 7,469, 12,915
     - 67,711
     - 52.6
     - the same
   * - with reset at 12.5 ns, KLU and trtol 7 (chosen)
     - 32,892, 14,364, 7,469, 12,947
     - 67,672
     - 54.9
     - the same
   * - chosen, 2 ns maximum step
     - 31,446, 14,765, 7,346, 11,393
     - 64,950
     - 47.7
     - the same
   * - chosen with Sparse, 2 ns maximum step
     - 31,467, 14,745, 7,356, 11,393
     - 64,961
     - 57.7
     - the same
   * - chosen, 4 ns maximum step
     - 30,188, 14,501, 7,129, 10,586
     - 62,404
     - 46.5
     - offset_after_mv one cell (0.047 mV) higher

KLU needs the same iterations as Sparse 1.3 and did them about a sixth faster, and
trtol 7 takes a third of the iterations away. A 2 ns step
would save another 4 % of the iterations, and at 4 ns the residual already moved by a
cell, so the step was left at 1 ns.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

The new bench ran at commit c4a5c83 through ``signoff sim signoff/wescal.toml calibration
--corner ss_hot --samples 9 -j 1`` and ``--corner ff_cold --samples 20 -j 1``. ss_hot
samples 10 to 20 were run by hand from the decks that the CI run at bf234ee wrote, with
the body of the new bench spliced in, which gives the circuit and control block of the
deck that signoff writes. The old figures are those of the CI run at bf234ee. In all 40 samples the trim code and the
range margin are unchanged, no search fell back to its full window, and no figure moved
by 0.1 mV or more:

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest change, 40 samples
     - Samples with a change of one cell
   * - trim_code
     - 0
     - none
   * - offset_before_mv
     - 0.088 mV (ss_hot sample 2)
     - every sample moves by 0.029 mV onto the finer grid
   * - offset_after_mv
     - 0.047 mV
     - ss_hot 4, ff_cold 4, 5, 9 and 11
   * - offset_after_continuous_mv
     - 0.047 mV
     - ss_hot 1, 2 and 4, ff_cold 2 and 9
   * - offset_after_idle_mv
     - 0.047 mV
     - ff_cold 1, 10 and 16
   * - flip_code0_mv and flip_code63_mv
     - 0.94 mV
     - ff_cold 18 (code 0) and 8 (code 63), neither of which sets that sample's margin
   * - range_margin_mv
     - 0
     - none

A cell is the search's resolution (0.047 mV for the residual and the two cases, 0.94 mV
for codes 0 and 63), so a change of one cell means that a flip lying close to a cell edge
crossed it. The samples named in the specification's rows read as follows, old and
new:

.. list-table::
   :header-rows: 1

   * - Sample
     - trim code
     - offset_before_mv
     - offset_after_mv
     - continuous
     - idle
     - range_margin_mv
   * - ss_hot 1
     - 24, 24
     - 5.098, 5.068
     - -0.258, -0.258
     - -0.281, -0.234
     - -0.281, -0.281
     - 16.41, 16.41
   * - ss_hot 2
     - 35, 35
     - -2.285, -2.197
     - -0.258, -0.258
     - -0.281, -0.234
     - -0.281, -0.281
     - 18.28, 18.28
   * - ss_hot 3
     - 26, 26
     - 3.574, 3.545
     - -0.352, -0.352
     - -0.328, -0.328
     - -0.328, -0.328
     - 17.34, 17.34
   * - ss_hot 4
     - 20, 20
     - 7.207, 7.236
     - -0.727, -0.680
     - -0.703, -0.656
     - -0.703, -0.703
     - 13.59, 13.59
   * - ss_hot 9
     - 45, 45
     - -8.848, -8.877
     - -0.070, -0.070
     - -0.047, -0.047
     - -0.047, -0.047
     - 12.66, 12.66
   * - ff_cold 1
     - 24, 24
     - 5.215, 5.186
     - -0.445, -0.445
     - -0.422, -0.422
     - -0.469, -0.422
     - 17.34, 17.34
   * - ff_cold 2
     - 35, 35
     - -2.168, -2.139
     - -0.070, -0.070
     - -0.141, -0.094
     - -0.094, -0.094
     - 19.22, 19.22
   * - ff_cold 3
     - 26, 26
     - 3.809, 3.838
     - -0.211, -0.211
     - -0.188, -0.188
     - -0.188, -0.188
     - 17.34, 17.34
   * - ff_cold 4
     - 21, 21
     - 6.973, 6.943
     - -0.773, -0.727
     - -0.703, -0.703
     - -0.750, -0.750
     - 15.47, 15.47
   * - ff_cold 9
     - 45, 45
     - -9.434, -9.463
     - 0.023, -0.023
     - -0.094, -0.047
     - 0.000, 0.000
     - 13.59, 13.59

The rows' worst samples are unchanged: the range margin's is ss_hot sample 9 (12.66 mV)
and the residual's is ff_cold sample 4, now -0.727 mV against -0.773 mV.

Convergence of the new settings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tighter runs quarter the maximum step to 0.25 ns and set reltol to 1e-5, with trtol
kept at 7 and KLU, on the bench of commit c4a5c83, by hand in the same way. Besides
ss_hot sample 9 they cover the two samples whose residual moved between the old and new
bench.

.. list-table::
   :header-rows: 1

   * - Sample
     - Settings
     - trim code
     - offset_before_mv
     - offset_after_mv
     - continuous
     - idle
     - range_margin_mv
     - CPU s
   * - ss_hot 9
     - chosen
     - 45
     - -8.877
     - -0.070
     - -0.047
     - -0.047
     - 12.66
     - 54.9
   * - ss_hot 9
     - tighter
     - 45
     - -8.877
     - -0.070
     - -0.047
     - -0.047
     - 12.66
     - 97.9
   * - ss_hot 4
     - chosen
     - 20
     - 7.236
     - -0.680
     - -0.656
     - -0.703
     - 13.59
     -
   * - ss_hot 4
     - tighter
     - 20
     - 7.236
     - -0.680
     - -0.703
     - -0.703
     - 13.59
     - 92.0
   * - ff_cold 9
     - chosen
     - 45
     - -9.463
     - -0.023
     - -0.047
     - 0.000
     - 13.59
     -
   * - ff_cold 9
     - tighter
     - 45
     - -9.463
     - 0.023
     - -0.094
     - 0.000
     - 13.59
     - 105.9

Every figure of the chosen settings lies within one cell (0.047 mV) of the tighter run,
below the 0.1 mV allowed, so the settings are converged. Where a flip sits this close to a
cell edge, the old and tighter runs do not agree with each other any better: at ss_hot
sample 4 the tighter run keeps the new residual and the old continuous figure, and at
ff_cold sample 9 the old residual and continuous figure.

Cost
~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU s a sample
     - Source
   * - old
     - ss_hot
     - 99 to 112 (109.1 for sample 9 by hand)
     - CI run at bf234ee, wall time of each run on 8 busy cores
   * - old
     - ff_cold
     - 112 to 127 (121.0 for sample 1 by hand)
     - CI run at bf234ee
   * - new
     - ss_hot
     - 42.0 (54.9 for sample 9 by hand, with more runs sharing the machine)
     - 378.2 CPU s for samples 1 to 9, one run at a time
   * - new
     - ff_cold
     - 52.3 (50.2 for sample 1 by hand)
     - 1045.2 CPU s for samples 1 to 20, one run at a time

The CPU seconds of the new bench are user time of the whole ``signoff sim`` command,
signoff's own included, with other runs sharing the machine. The 40 samples should now
cost about 31 CPU minutes against 74. By hand, ff_cold sample 1 took 86,072 iterations
against the old bench's 174,542. ff_cold stays dearer than ss_hot, because its operating
points still fall back to gmin stepping, 44 times in the 30 transients of sample 1
against 62 times in the old bench's 45.

Noise bench solver
------------------

The noise bench's clocked comparator searches its own code and trip point in fourteen
transients before the noise analyses, and the deck's sparse solver, which the noise
analyses need, made a run take 347 CPU s at tt and 255 at ss_hot (commit 214ec05). From
commit 56cf0d9 the transients run on KLU, and the reset before the noise analyses brings
back the sparse solver of the deck's options line. The solver changes neither the maximum
step nor reltol. Both runs below are ``signoff sim signoff/wescal.toml noise`` on one
thread, CPU seconds being user time of the whole command.

.. list-table::
   :header-rows: 1

   * - Corner
     - Solver for the transients
     - Code
     - Trip point (mV)
     - t_int (ns)
     - Preamp gain
     - Noise (uV)
     - CPU s
   * - tt
     - sparse
     - 31
     - 0.047
     - 11.712
     - 8.6037
     - 90.97
     - 347
   * - tt
     - KLU
     - 31
     - 0.047
     - 11.712
     - 8.6037
     - 90.97
     - 199
   * - ss_hot
     - sparse
     - 31
     - 0.047
     - 16.134
     - 8.6258
     - 98.40
     - 255
   * - ss_hot
     - KLU
     - 31
     - 0.047
     - 16.134
     - 8.6257
     - 98.40
     - 170

CI time
-------

The clean-clone run of ``.ci/run`` at commit e44a090 took 40.4 minutes on 8 cores and
225 CPU minutes (user and system time of the whole run). The table gives each bench's
minutes, summed over its runs from the timestamps of each run folder. Each run is one
ngspice or tool process on one thread, but up to ten shared the eight cores, so these
sums read about a tenth above CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - converter (transient and block runs)
     - 4
     - 93.8
   * - calibration
     - 40
     - 43.5
   * - power
     - 1
     - 23.7
   * - sndr
     - 4
     - 22.6
   * - trim
     - 4
     - 8.8
   * - recovery
     - 4
     - 4.5
   * - noise
     - 1
     - 3.2
   * - kickback
     - 4
     - 3.2
   * - noise_schematic
     - 1
     - 2.3
   * - flow
     - 1
     - 1.6
   * - logic_bench and reset_test
     - 2
     - 0.3
   * - fault cdac_group_copied (sndr)
     - 4
     - 21.1
   * - fault trim_msb_half (trim)
     - 4
     - 7.7
   * - fault trim_msb_group_halved (trim)
     - 4
     - 6.8
   * - fault sar_bit_order (logic_bench)
     - 1
     - 0.2
   * - comparator configuration (DRC, LVS, extraction, recovery, layout fault)
     - 8
     - 3.0

The spec stage took 27.8 minutes and the faults 10.7 minutes after it. The converter
command at tt spent 893 CPU s on the converter transient and 353 CPU s on its block runs,
166 of them in the noise deck, whose code and trip searches run beside two held
comparators that make each transient about six times slower (a 40 ns run took 7.1 s
with them and 1.1 s without, on the deck that signoff wrote at tt).
