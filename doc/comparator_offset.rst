Comparator offset over 300 samples
==================================

The comparator's untrimmed offset sets how much of the trim range a calibration needs.
We ran the comparator alone over 300 mismatch samples at each of the two corners of the
offset rows, with ``make comparator_300``. The target runs the offset bench
(benches/offset.sp) on the schematic, at seeds 1 to 300, and then measure.offset_spread.
Each sample finds the flip at trim code 32 by single evaluations from rest to 0.08 mV,
and the flips at codes 0 and 63 to 0.38 mV, at reltol 1e-4 and a 1 ns maximum step.

The run was made on the comparator of commit 4247ded, the schematic of the drawn
comparator: the 32-unit tail with 13.7 um pair fingers, the 4 um StrongARM pair and the
tail gated by the StrongARM's outputs. An earlier run at commit 7da7291, on the 28-unit
tail with 12 um fingers and a 2 um StrongARM pair, gave a sigma of 4.11 mV at ss_hot and
4.42 mV at ff_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
   * - mean offset at code 32 (mV)
     - -0.07
     - -0.02
   * - sigma (mV)
     - 3.72
     - 4.00
   * - largest offset (mV)
     - 11.21
     - 12.23
   * - mean flip at code 0 (mV)
     - 23.04
     - 24.66
   * - mean flip at code 63 (mV)
     - -22.21
     - -23.87
   * - smallest distance inside the trim range (mV)
     - 12.10 (sample 263)
     - 12.96 (sample 263)
   * - trim reach left, in sigma
     - 5.9
     - 6.0

No search ended at a window edge. The reach in sigma is the mean reach toward the nearer
end, code 63, less the mean offset, divided by sigma: (22.21 - 0.07)/3.72 at ss_hot and
(23.87 - 0.02)/4.00 at ff_cold. The means of the flips at codes 0 and 63 were taken from
the 300 run logs of each corner by a short script while writing this page, not by
measure.offset_spread. Each sample took about 14.5 s of wall time, with the runs sharing
the cores with other simulations.

The sigma is about 3.7 to 4.0 mV against the plan's 5.8 mV, so 20 samples fall inside the
trim range with a wide margin. While the bench was built, sample k of the offset bench
gave another offset than sample k of the calibration bench, for a reason not found, so
the two runs are not compared sample by sample.
