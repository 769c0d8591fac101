.include bias.spice
.include preamp.spice
.include trim_array.spice
.include strongarm.spice
.include sr_latch.spice

.subckt comparator inp inn clkc search t5 t4 t3 t2 t1 t0 comp vdd vss outp outn latchp latchn

* The last four ports reach the preamp and latch outputs, so that the noise and trim
* benches hold the comparator itself at their operating points. They are left open in use.
Xbias vbp vdd vss bias
Xpreamp inp inn outp outn clkc latchp latchn vbp vdd vss preamp
Xtrim outp outn search t5 t4 t3 t2 t1 t0 vdd vss trim_array
Xlatch outp outn clkc latchp latchn vdd vss strongarm
Xsr latchn latchp comp vdd vss sr_latch
.ends comparator
