Comparator offset over 300 samples
==================================

The comparator's untrimmed offset sets how much of the trim range a calibration needs.
We ran the comparator alone over 300 mismatch samples at each of the two corners of the
offset rows, with ``make comparator_300``. The target runs the offset bench
(benches/offset.sp) on the schematic, at seeds 1 to 300, and then measure.offset_spread.
Each sample finds the flip at trim code 32 by single evaluations from rest to 0.08 mV,
and the flips at codes 0 and 63 to 0.38 mV, at reltol 1e-4 and a 1 ns maximum step.

The run was made at commit 7da7291. Its comparator had the 28-unit tail, 12 um pair
fingers and the 2 um StrongARM pair. The comparator was changed after this run (the tail
back to 32 units with 13.7 um pair fingers, a 4 um StrongARM pair), which enlarges both
pairs, and the 300 samples were not run again on it.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
   * - mean offset at code 32 (mV)
     - 0.47
     - 0.46
   * - sigma (mV)
     - 4.11
     - 4.42
   * - largest offset (mV)
     - 11.13
     - 11.21
   * - mean flip at code 0 (mV)
     - 22.58
     - 24.01
   * - mean flip at code 63 (mV)
     - -22.80
     - -24.18
   * - smallest distance inside the trim range (mV)
     - 11.80 (sample 298)
     - 13.18 (sample 134)
   * - trim reach left, in sigma
     - 5.4
     - 5.3

No search ended at a window edge. The reach in sigma is the mean reach toward the nearer
end, less the mean offset, divided by sigma: (22.58 - 0.47)/4.11 at ss_hot and
(24.01 - 0.46)/4.42 at ff_cold. Each sample took about 9 s on one core, 90 CPU minutes for
the 600.

The sigma is about 4.1 to 4.4 mV against the plan's 5.8 mV, so 20 samples fall inside the
trim range with a wide margin. While the bench was built, sample k of the offset bench
gave another offset than sample k of the calibration bench, for a reason not found, so
the two runs are not compared sample by sample.
