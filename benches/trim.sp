Wescal comparator trim: offset against trim code by binary search
.include ../spice/comparator.spice
.include ../spice/clock_buffer.spice

.param code = 32

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0
vsense vdd comparator_vdd 0
vsense_ground comparator_vss vss 0

* CLOCK
vclock clock_source 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 31.05n 62.5n)
rclock clock_source clk 500
venable enable_source 0 {vdd}
renable enable_source enable 500
xclock clk enable clkc clki vdd vss clock_buffer
cclki clki vss 20f $ wire: controller clock pins

* INPUTS
vpositive positive_source 0 {vref/2}
vnegative negative_source 0 {vref/2}
rpositive positive_source inp 500
rnegative negative_source inn 500

* TRIM CODE
vtrim5 trim5_source 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vtrim4 trim4_source 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim3 trim3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim2 trim2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim1 trim1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim0 trim0_source 0 {vdd*(code - 2*floor(code/2))}
rtrim5 trim5_source trim5 500
rtrim4 trim4_source trim4 500
rtrim3 trim3_source trim3 500
rtrim2 trim2_source trim2 500
rtrim1 trim1_source trim1 500
rtrim0 trim0_source trim0 500

* COMPARATOR
xcomparator inp inn clkc comparator_vss trim5 trim4 trim3 trim2 trim1 trim0 comp comparator_vdd comparator_vss outp outn latchp latchn comparator
ccomp comp vss 30f $ wire: route to the controller bridge

* HOLD
* Open during the searches. The held point closes them to 1 ohm.
rhold_p outp hold_p 1e12
rhold_n outn hold_n 1e12
vhold_p hold_p 0 dc 0.3 ac 0
vhold_n hold_n 0 dc 0.3 ac 0
* The latch outputs are held near vdd at the held point too, because the tail stops once the
* latch has decided, and at the operating point it would have.
rhold_latch_p latchp vdd 1e12
rhold_latch_n latchn vdd 1e12

* UNIT CAPACITANCE
* One trim unit in each state, swept by a small signal at mid-ramp, gives C_unit for the ratio.
vunit_on gate_on 0 dc 0.3 ac 1
vunit_off gate_off 0 dc 0.3 ac 1
xunit_on gate_on vdd vdd trim_array_x1
xunit_off gate_off vss vdd trim_array_x1

* SIMULATOR SETTINGS
* Chosen by the study in Convergence studies, section Comparator benches.
.options reltol=1e-4

.control
set num_threads=1
option noinit

* BOOKKEEPING
* Vectors made before the first analysis live in the const plot and survive every run.
let codes = vector(13)
compose codes values 0 1 2 3 4 7 8 15 16 31 32 62 63
let offsets = vector(13)
let window_misses = 0
let coarse_misses = 0
let window_low = 0
let window_high = 0
let low = 0
let high = 0
let centre = 0
let tail_ua = 0
let c_out_ff = 0
let c_out_p = 0
let c_out_n = 0
let latch_delay_ns = 0
let cascode_drain_v = 0
let offset_mv = 0
let offset_code_0_mv = 0
let offset_code_63_mv = 0
let reach_up_mv = 0
let reach_down_mv = 0
let span_mv = 0
let step_mv = 0
let step_0_1_mv = 0
let step_1_2_mv = 0
let step_3_4_mv = 0
let step_7_8_mv = 0
let step_15_16_mv = 0
let step_31_32_mv = 0
let step_62_63_mv = 0
let c_unit_ff = 0
let unit_ratio_pct = 0
save v(comp) v(vdd)

* COARSE SEARCH
* Code 32 over 20 mV, then codes 0 and 63 over 30 mV beyond it, each in twelve halvings
* (0.005 and 0.007 mV). A result at a window edge counts as a miss.
* Each run is one evaluation, read at 31.5 ns, as the clock falls, when the controller reads
* it. A decision near the flip point takes most of the half clock at ss_hot, and a read before
* it settles biases the flip point. The input moves by alter, because a reset costs more than
* the run. The code is applied from the operating point, because a code switched on inside
* the run left its kick on the drawn comparator's outputs at the first clock.
* The inputs straddle 0.6 V, which is vref/2 at every corner.
let coarse_index = vector(3)
compose coarse_index values 10 0 12
let step_index = 0
repeat 3
  let index = coarse_index[step_index]
  let code_now = codes[index]
  alterparam code = $&code_now
  reset
  if code_now = 32
    let window_low = -10m
    let window_high = 10m
  end
  if code_now = 0
    let window_low = offsets[10] + 8m
    let window_high = offsets[10] + 38m
  end
  if code_now = 63
    let window_low = offsets[10] - 38m
    let window_high = offsets[10] - 8m
  end
  let low = window_low
  let high = window_high
  repeat 12
    let middle = (low + high)/2
    let positive_level = 0.6 + middle/2
    let negative_level = 0.6 - middle/2
    alter vpositive dc = $&positive_level
    alter vnegative dc = $&negative_level
    tran 0.05n 31.5n 0 0.2n
    let decision = v(comp)[length(v(comp)) - 1]
    if decision > v(vdd)[0]/2
      let high = middle
    else
      let low = middle
    end
  end
  let offsets[index] = (low + high)/2
  if offsets[index] - window_low < 0.05m | window_high - offsets[index] < 0.05m
    let window_misses = window_misses + 1
    let coarse_misses = coarse_misses + 1
  end
  let step_index = step_index + 1
end

* FINE SEARCH
* The other codes start from a straight line through the coarse points and search
* 5 mV in nine halvings (0.01 mV). A result at a window edge counts as a miss.
let index = 0
repeat 13
  let code_now = codes[index]
  if code_now > 0 & code_now < 32
    let centre = offsets[0] + (offsets[10] - offsets[0])*code_now/32
  end
  if code_now > 32 & code_now < 63
    let centre = offsets[10] + (offsets[12] - offsets[10])*(code_now - 32)/31
  end
  if code_now > 0 & code_now < 63 & code_now <> 32
    alterparam code = $&code_now
    reset
    let low = centre - 2.5m
    let high = centre + 2.5m
    repeat 9
      let middle = (low + high)/2
      let positive_level = 0.6 + middle/2
      let negative_level = 0.6 - middle/2
      alter vpositive dc = $&positive_level
      alter vnegative dc = $&negative_level
      tran 0.05n 31.5n 0 0.2n
      let decision = v(comp)[length(v(comp)) - 1]
      if decision > v(vdd)[0]/2
        let high = middle
      else
        let low = middle
      end
    end
    let offsets[index] = (low + high)/2
    if abs(offsets[index] - centre) > 2.49m
      let window_misses = window_misses + 1
    end
  end
  let index = index + 1
end

* REACH AND STEPS
* A higher code lowers the flip point. Reaches and steps are signed so that a trim wired
* backwards prints negative values.
let offset_mv = offsets[10]*1e3
let offset_code_0_mv = offsets[0]*1e3
let offset_code_63_mv = offsets[12]*1e3
let reach_up_mv = (offsets[10] - offsets[12])*1e3
let reach_down_mv = (offsets[0] - offsets[10])*1e3
let span_mv = reach_up_mv
if reach_down_mv < span_mv
  let span_mv = reach_down_mv
end
let step_0_1_mv = (offsets[0] - offsets[1])*1e3
let step_1_2_mv = (offsets[1] - offsets[2])*1e3
let step_3_4_mv = (offsets[3] - offsets[4])*1e3
let step_7_8_mv = (offsets[5] - offsets[6])*1e3
let step_15_16_mv = (offsets[7] - offsets[8])*1e3
let step_31_32_mv = (offsets[9] - offsets[10])*1e3
let step_62_63_mv = (offsets[11] - offsets[12])*1e3
* A step against the code's direction counts by its size, so a trim that turns back
* on itself fails the step row too.
let step_mv = abs(step_0_1_mv)
foreach carry step_1_2_mv step_3_4_mv step_7_8_mv step_15_16_mv step_31_32_mv step_62_63_mv
  if abs($carry) > step_mv
    let step_mv = abs($carry)
  end
end

* OPERATING POINT AT THE TRIP
* Code 32 with 1.2 mV beyond its flip point, two clocks, measured on the second.
alterparam code = 32
reset
let positive_level = 0.6 + (offsets[10] + 1.2m)/2
let negative_level = 0.6 - (offsets[10] + 1.2m)/2
alter vpositive dc = $&positive_level
alter vnegative dc = $&negative_level
save v(comp) v(vdd) v(clkc) v(outp) v(latchn)
tran 0.05n 116n 0 0.2n
let half_supply = v(vdd)[0]/2
let supply_level = v(vdd)[0]
meas tran clock_edge when v(clkc)=$&half_supply rise=2
meas tran latch_fire when v(latchn)=$&half_supply fall=1 from=$&clock_edge
meas tran cascode_drain find v(outp) at=$&latch_fire
let latch_delay_ns = (latch_fire - clock_edge)*1e9
let cascode_drain_v = cascode_drain

* HELD POINT
* With the clock held high, both outputs held at 0.3 V, mid-ramp, and the latch outputs held
* 1 kohm below vdd, the hold sources carry the tail current, and their admittance gives C_out at code 32.
alter rhold_p = 1
alter rhold_n = 1
alter rhold_latch_p = 1k
alter rhold_latch_n = 1k
alter @vclock[pulse] = [ $&supply_level $&supply_level 0 0.2n 0.2n 1 2 ]
save i(vhold_p) i(vhold_n) i(vunit_on) i(vunit_off)
op
let tail_ua = abs(i(vhold_p) + i(vhold_n))*1e6
alter vhold_p ac = 1
ac lin 1 1meg 1meg
let c_out_p = abs(imag(i(vhold_p)))/(2*pi*1e6)
let c_unit_ff = (abs(imag(i(vunit_on))) - abs(imag(i(vunit_off))))/(2*pi*1e6)*1e15
alter vhold_p ac = 0
alter vhold_n ac = 1
ac lin 1 1meg 1meg
let c_out_n = abs(imag(i(vhold_n)))/(2*pi*1e6)
let c_out_ff = (c_out_p + c_out_n)/2*1e15
let unit_ratio_pct = 2*c_unit_ff/c_out_ff*100

* RESULTS
echo "offset_mv = $&offset_mv"
echo "offset_code_0_mv = $&offset_code_0_mv"
echo "offset_code_63_mv = $&offset_code_63_mv"
echo "reach_up_mv = $&reach_up_mv"
echo "reach_down_mv = $&reach_down_mv"
echo "step_0_1_mv = $&step_0_1_mv"
echo "step_1_2_mv = $&step_1_2_mv"
echo "step_3_4_mv = $&step_3_4_mv"
echo "step_7_8_mv = $&step_7_8_mv"
echo "step_15_16_mv = $&step_15_16_mv"
echo "step_31_32_mv = $&step_31_32_mv"
echo "step_62_63_mv = $&step_62_63_mv"
echo "search_misses = $&window_misses"
* The span rests on the three coarse points alone, so a miss in a fine search withholds
* only the step.
if coarse_misses = 0
  echo "span_mv = $&span_mv"
end
if window_misses = 0
  echo "step_mv = $&step_mv"
end
echo "tail_ua = $&tail_ua"
echo "c_out_ff = $&c_out_ff"
echo "c_unit_ff = $&c_unit_ff"
echo "unit_ratio_pct = $&unit_ratio_pct"
echo "latch_delay_ns = $&latch_delay_ns"
echo "cascode_drain_v = $&cascode_drain_v"
.endc
.end
