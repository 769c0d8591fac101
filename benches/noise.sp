Wescal comparator noise: .noise held mid-integration, window from a transient
.include ../spice/comparator.spice
.include ../spice/clock_buffer.spice
.options sparse

* KLU gives wrong .noise results, so the deck selects the sparse solver.

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* HELD CLOCK
vclock_held clock_held_source 0 {vdd}
rclock_held clock_held_source clock_held 500
venable enable_source 0 {vdd}
renable enable_source enable 500
xclock_held clock_held enable clkc_held clki_held vdd vss clock_buffer
cclki_held clki_held vss 20f $ wire: controller clock pins

* TRIM CODE AND SEARCH PIN
* All three comparators take the code that the clocked comparator's own search finds.
.param c5 = 1 c4 = 0 c3 = 0 c2 = 0 c1 = 0 c0 = 0
vcode5 code5_source 0 {c5*vdd}
vcode4 code4_source 0 {c4*vdd}
vcode3 code3_source 0 {c3*vdd}
vcode2 code2_source 0 {c2*vdd}
vcode1 code1_source 0 {c1*vdd}
vcode0 code0_source 0 {c0*vdd}
rcode5 code5_source trim5 500
rcode4 code4_source trim4 500
rcode3 code3_source trim3 500
rcode2 code2_source trim2 500
rcode1 code1_source trim1 500
rcode0 code0_source trim0 500
vsearch search_source 0 0
rsearch search_source search 500

* HELD PREAMP
* The clock pin sits high, so the tail conducts, and noiseless 10 kohm loads to 0.17 V on the
* comparator's outp and outn ports hold the outputs near 0.3 V, about half the latch trip.
* The latch outputs are held near vdd by noiseless loads, because the tail stops once the
* latch has decided, and at the operating point it would have.
* The loads also set an output pole from which the measurement takes C_out. The 500 ohm
* input resistors are noiseless too, because the DAC capacitance, not a resistor, drives
* the comparator. The inputs stand apart by the clocked comparator's trip point (trip).
.param trip = 0
vpositive_held positive_held_source 0 {vref/2 + trip/2}
vnoise positive_held_source positive_held_bias dc 0 ac 1
vnegative_held negative_held_source 0 {vref/2 - trip/2}
rpositive_held positive_held_bias held_inp 500 noisy=0
rnegative_held negative_held_source held_inn 500 noisy=0
xheld held_inp held_inn clkc_held vss trim5 trim4 trim3 trim2 trim1 trim0 held_comp vdd vss
+ held_outp held_outn held_latchp held_latchn comparator
chold_comp held_comp vss 30f $ wire: route to the controller bridge
vhold hold 0 0.17
rhold_p held_outp hold 10k noisy=0
rhold_n held_outn hold 10k noisy=0
rheld_latch_p held_latchp vdd 1k noisy=0
rheld_latch_n held_latchn vdd 1k noisy=0

* HELD LATCH
* A second comparator with its outp and outn ports driven at the preamp's output level when
* the latch fires (latch_level, set from the transient), and its latch outputs held 1 kohm
* below vdd by noiseless loads. The cross-coupled pfets stay off and the latch's input pair
* integrates, as in the last part of an evaluation. The held preamp's noise goes into the
* stiff sources, so .noise sees the latch alone.
.param latch_level = 0.6
vlatch_positive latch_positive_source 0 {latch_level}
vlatch_noise latch_positive_source latch_outp dc 0 ac 1
vlatch_negative latch_outn 0 {latch_level}
vlatch_inputs latch_inputs_source 0 {vref/2}
rlatch_inp latch_inputs_source latch_inp 500 noisy=0
rlatch_inn latch_inputs_source latch_inn 500 noisy=0
xlatch_held latch_inp latch_inn clkc_held vss trim5 trim4 trim3 trim2 trim1 trim0 latch_comp vdd vss
+ latch_outp latch_outn latch_latchp latch_latchn comparator
clatch_comp latch_comp vss 30f $ wire: route to the controller bridge
rlatch_hold_p latch_latchp vdd 1k noisy=0
rlatch_hold_n latch_latchn vdd 1k noisy=0

* CLOCKED COMPARATOR
* The same comparator under a 16 MHz clock gives the integration time, the preamp gain, the
* latch level and the latch's own window, with its inputs about its own trip point.
vclock clock_source 0 pulse(0 {vdd} 10n 0.2n 0.2n 31.05n 62.5n)
rclock clock_source clk 500
xclock clk enable clkc clki vdd vss clock_buffer
cclki clki vss 20f $ wire: controller clock pins
vpositive positive_source 0 {vref/2}
vnegative negative_source 0 {vref/2}
rpositive positive_source inp 500
rnegative negative_source inn 500
xcomparator inp inn clkc search trim5 trim4 trim3 trim2 trim1 trim0 comp vdd vss outp outn latchp latchn comparator
ccomp comp vss 30f $ wire: route to the controller bridge

.control
set num_threads=1
option noinit

* The transients solve with KLU, which takes a third or more off the run. The reset
* before the noise analyses restores the sparse solver from the options line.
option klu

* BOOKKEEPING
* Vectors made before the first analysis live in the const plot and survive every run.
let index = 0
let t_int = 0
let gain = 0
let t_int_ns = 0
let t_latch_ns = 0
let latch_level_v = 0
let difference = vector(2)
let fire = vector(2)
let window = vector(2)
let level = vector(2)
let signs = vector(2)
let signs[0] = 1
let signs[1] = -1
let supply = 0
let centre = 0
let code = 0
let trial = 32
let code_level = 0
let low = -3m
let high = 3m
let middle = 0
let positive_level = 0
let negative_level = 0
let decision = 0
let trip_offset = 0
let moved_low = 0
let moved_high = 0

* TRIM SEARCH
* The controller's rule with the inputs shorted and the search pin high: a high decision
* clears the trial bit. Each bit is one evaluation from rest, read before the clock falls.
save v(comp)
let supply = @vsupply[dc]
let centre = @vpositive[dc]
alter vsearch dc = $&supply
repeat 6
  let code = code + trial
  let code_level = supply*(floor(code/32) - 2*floor(code/64))
  alter vcode5 dc = $&code_level
  let code_level = supply*(floor(code/16) - 2*floor(code/32))
  alter vcode4 dc = $&code_level
  let code_level = supply*(floor(code/8) - 2*floor(code/16))
  alter vcode3 dc = $&code_level
  let code_level = supply*(floor(code/4) - 2*floor(code/8))
  alter vcode2 dc = $&code_level
  let code_level = supply*(floor(code/2) - 2*floor(code/4))
  alter vcode1 dc = $&code_level
  let code_level = supply*(code - 2*floor(code/2))
  alter vcode0 dc = $&code_level
  tran 0.05n 40n
  let decision = v(comp)[length(v(comp)) - 1]
  if decision > supply/2
    let code = code - trial
  end
  let trial = trial/2
end
alter vsearch dc = 0

* TRIP POINT
* The input at which the first evaluation flips, at the searched code with the search pin
* low: -3 to 3 mV in six halvings. The second evaluation flipped at the same input at tt,
* so each run stops after the first. A flip outside stops the run, because the decisions
* about it would both go one way.
repeat 6
  let middle = (low + high)/2
  let positive_level = centre + middle/2
  let negative_level = centre - middle/2
  alter vpositive dc = $&positive_level
  alter vnegative dc = $&negative_level
  tran 0.05n 40n
  let decision = v(comp)[length(v(comp)) - 1]
  if decision > supply/2
    let high = middle
    let moved_high = 1
  else
    let low = middle
    let moved_low = 1
  end
end
if moved_low*moved_high = 0
  echo "trip point outside -3 to 3 mV at code $&code"
  quit 1
end
let trip_offset = (low + high)/2
let trip_offset_mv = trip_offset*1e3
echo "trim_code = $&code"
echo "trip_offset_mv = $&trip_offset_mv"

* INTEGRATION TIME, GAIN AND LATCH WINDOW
* Two runs at 1 mV either side of the trip point. The preamp gain is the change of the
* output difference at the latch trip over 2 mV, and t_int runs from the second clkc edge to
* the trip. The latch window starts when the latch outputs' common mode has fallen 2 % below
* its level 1 ns after the clock edge. At the clock edge the tail gate's latch-driven devices
* form their channels from the latch nodes and pull them down, by 170 mV on the schematic at
* ss_hot and by 115 mV on the extracted comparator (Design review, section Review of the
* drawn comparator). The window is the shortest that can be argued for, so the latch term
* errs high.
save v(clkc) v(vdd) v(outp) v(outn) v(latchp) v(latchn)
let index = 0
repeat 2
  let positive_level = centre + trip_offset/2 + signs[index]*0.5m
  let negative_level = centre - trip_offset/2 - signs[index]*0.5m
  alter vpositive dc = $&positive_level
  alter vnegative dc = $&negative_level
  tran 0.05n 100n
  let half_supply = v(vdd)[0]/2
  let latch_common = (v(latchp) + v(latchn))/2
  meas tran clock_edge when v(clkc)=$&half_supply rise=2
  let settle_time = clock_edge + 1n
  meas tran latch_settled find latch_common at=$&settle_time
  let leave_level = 0.98*latch_settled
  if index = 0
    meas tran trip when v(latchn)=$&half_supply fall=1 from=$&clock_edge
  else
    meas tran trip when v(latchp)=$&half_supply fall=1 from=$&clock_edge
  end
  meas tran leave when latch_common=$&leave_level fall=1 from=$&settle_time
  meas tran output_p find v(outp) at=$&trip
  meas tran output_n find v(outn) at=$&trip
  let difference[index] = output_p - output_n
  let fire[index] = trip - clock_edge
  let window[index] = trip - leave
  let level[index] = (output_p + output_n)/2
  let index = index + 1
end
let t_int = mean(fire)
let gain = (difference[0] - difference[1])/2m
let t_int_ns = t_int*1e9
let t_latch_ns = mean(window)*1e9
let latch_level_v = mean(level)
echo "t_int_ns = $&t_int_ns"
echo "preamp_gain = $&gain"
echo "t_latch_ns = $&t_latch_ns"
echo "latch_level_v = $&latch_level_v"

* NOISE AT THE HELD POINTS
* The reset takes the searched code and the trip point from the parameters.
let code_level = floor(code/32) - 2*floor(code/64)
alterparam c5 = $&code_level
let code_level = floor(code/16) - 2*floor(code/32)
alterparam c4 = $&code_level
let code_level = floor(code/8) - 2*floor(code/16)
alterparam c3 = $&code_level
let code_level = floor(code/4) - 2*floor(code/8)
alterparam c2 = $&code_level
let code_level = floor(code/2) - 2*floor(code/4)
alterparam c1 = $&code_level
let code_level = code - 2*floor(code/2)
alterparam c0 = $&code_level
alterparam latch_level = $&latch_level_v
alterparam trip = $&trip_offset
reset
save all
op
let hold_common_mode = (v(held_outp) + v(held_outn))/2
let latch_hold_common_mode = (v(latch_latchp) + v(latch_latchn))/2
echo "held_output_v = $&hold_common_mode"
echo "held_latch_output_v = $&latch_hold_common_mode"
noise v(held_outp,held_outn) vnoise dec 20 1k 10g
setplot previous
wrdata noise_spectrum.data inoise_spectrum onoise_spectrum
noise v(latch_latchp,latch_latchn) vlatch_noise dec 20 1k 10g
setplot previous
wrdata latch_noise_spectrum.data inoise_spectrum onoise_spectrum
.endc
.end
