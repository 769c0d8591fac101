Wescal comparator recovery: 1.2 mV decisions right after 100 mV of the other sign, at the searched trim code
.include ../spice/comparator.spice
.include ../spice/clock_buffer.spice
.include ../spice/cdac.spice
.include ../spice/top_switch.spice
.include ../spice/controller_cosim.spice

.param force = 0 release = 7.5n sample_fall = 3u big = 0 small = 0
.param c5 = 1 c4 = 0 c3 = 0 c2 = 0 c1 = 0 c0 = 0

* COMPARATOR
* The comparator is the first instance that draws mismatch, so that each sample is the same
* comparator here and in the calibration bench.
xcomparator inp inn clkc search_applied trim_applied5 trim_applied4 trim_applied3 trim_applied2 trim_applied1 trim_applied0 comp vdd vss outp outn latchp latchn comparator
ccomp comp vss 30f $ wire: route to the controller bridge

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} 10n 0.2n 0.2n 31.05n 62.5n)
rclock clock_source clk 500
xclock clk enable_applied clkc clki vdd vss clock_buffer
vreset reset_source 0 pwl(0 0 {release} 0 {release+0.2n} {vdd})
rreset reset_source rst_n 500

* TOP PLATES
* Each top plate sits on its own vtop source through its switch until sample_fall and then
* floats. The two sources are equal except while the residual offset is searched.
vtop_p top_source_p 0 {vref/2}
vtop_n top_source_n 0 {vref/2}
rtop_p top_source_p vtop_p 500
rtop_n top_source_n vtop_n 500
vsample sample_source 0 pwl(0 {vdd} {sample_fall} {vdd} {sample_fall+0.2n} 0)
rsample sample_source sample 500
xswitch_p inp vtop_p sample vdd vss top_switch
xswitch_n inn vtop_n sample vdd vss top_switch

* BOTTOM PLATES
* Inputs change just after each falling clock edge and are decided at the next rising edge:
* +100 mV at 72.5 ns, -1.2 mV at 135 ns, -100 mV at 197.5 ns and +1.2 mV at 260 ns.
* Only the 512-unit bottom plates move, so the top plates see about 0.49 of their step.
* big and small are zero while the trim code is searched.
.param attenuation = 0.49
vrest rest_source 0 {vref/2}
rrest rest_source rest 500
vmsb_p msb_p_source 0 pwl(0 {vref/2}
+ 50n {vref/2} 50.2n {vref/2 + big/2/attenuation}
+ 108n {vref/2 + big/2/attenuation} 108.2n {vref/2 - small/2/attenuation}
+ 170n {vref/2 - small/2/attenuation} 170.2n {vref/2 - big/2/attenuation}
+ 233n {vref/2 - big/2/attenuation} 233.2n {vref/2 + small/2/attenuation})
vmsb_n msb_n_source 0 pwl(0 {vref/2}
+ 50n {vref/2} 50.2n {vref/2 - big/2/attenuation}
+ 108n {vref/2 - big/2/attenuation} 108.2n {vref/2 + small/2/attenuation}
+ 170n {vref/2 + small/2/attenuation} 170.2n {vref/2 + big/2/attenuation}
+ 233n {vref/2 + big/2/attenuation} 233.2n {vref/2 - small/2/attenuation})
rmsb_p msb_p_source msb_p 500
rmsb_n msb_n_source msb_n 500
xdac_p inp msb_p rest rest rest rest rest rest rest rest rest rest cdac
xdac_n inn msb_n rest rest rest rest rest rest rest rest rest rest cdac

* CONTROLLER
* The controller's own calibration finds the trim code, with the search pin on its strong
* output as in the analog top. Its sample and track outputs are left open, because the top
* plates stay on vtop until the bench's own sample falls.
xcontroller clki rst_n comp controller_sample controller_track enable strong
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 data_valid cal_done vdd vss controller_cosim

* TRIM OVERRIDE
* Bench logic only. With force high the controller sits in reset, the trim code comes from
* c5..c0, the search pin is held low as in conversion, and the comparator clock runs freely.
vforce force_source 0 {force*vdd}
vcode5 code5 0 {c5*vdd}
vcode4 code4 0 {c4*vdd}
vcode3 code3 0 {c3*vdd}
vcode2 code2 0 {c2*vdd}
vcode1 code1 0 {c1*vdd}
vcode0 code0 0 {c0*vdd}
.model sense adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=20p fall_delay=20p)
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n)
.model gate_and d_and(rise_delay=20p fall_delay=20p input_load=1f)
.model gate_or d_or(rise_delay=20p fall_delay=20p input_load=1f)
.model gate_not d_inverter(rise_delay=20p fall_delay=20p input_load=1f)
asense [force_source enable strong trim5 trim4 trim3 trim2 trim1 trim0 code5 code4 code3 code2 code1 code0]
+ [d_force d_enable d_strong d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] sense
anot d_force d_keep gate_not
aenable [d_enable d_force] d_enable_applied gate_or
asearch [d_strong d_keep] d_search_applied gate_and
akeep5 [d_trim5 d_keep] d_kept5 gate_and
akeep4 [d_trim4 d_keep] d_kept4 gate_and
akeep3 [d_trim3 d_keep] d_kept3 gate_and
akeep2 [d_trim2 d_keep] d_kept2 gate_and
akeep1 [d_trim1 d_keep] d_kept1 gate_and
akeep0 [d_trim0 d_keep] d_kept0 gate_and
aforce5 [d_code5 d_force] d_forced5 gate_and
aforce4 [d_code4 d_force] d_forced4 gate_and
aforce3 [d_code3 d_force] d_forced3 gate_and
aforce2 [d_code2 d_force] d_forced2 gate_and
aforce1 [d_code1 d_force] d_forced1 gate_and
aforce0 [d_code0 d_force] d_forced0 gate_and
aapply5 [d_kept5 d_forced5] d_applied5 gate_or
aapply4 [d_kept4 d_forced4] d_applied4 gate_or
aapply3 [d_kept3 d_forced3] d_applied3 gate_or
aapply2 [d_kept2 d_forced2] d_applied2 gate_or
aapply1 [d_kept1 d_forced1] d_applied1 gate_or
aapply0 [d_kept0 d_forced0] d_applied0 gate_or
adrive [d_enable_applied d_search_applied d_applied5 d_applied4 d_applied3 d_applied2 d_applied1 d_applied0]
+ [enable_applied search_applied trim_applied5 trim_applied4 trim_applied3 trim_applied2 trim_applied1 trim_applied0] drive

* SIMULATOR SETTINGS
* The search and the residual take the calibration bench's settings, the recovery run its
* own (Convergence studies, section Comparator benches). Each is set before its runs.
.options reltol=1e-3

.save v(vdd) v(clkc) v(comp) v(inp) v(inn) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

.control
set num_threads=1

* ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE device.
* xtrtol keeps the analog default, as in the calibration bench.
set xtrtol=7

* CONTROLLER'S CALIBRATION
* Reset is released 2.5 ns before the first rising clock edge, and cal_done rises near 2.6 us.
option reltol=1e-4
tran 0.1n 2.7u 0 1n
let supply = v(vdd)
let last = length(supply) - 1
let half = supply[last]/2
set half = "$&half"
let done = v(cal_done)
if done[last] < $half
  echo "calibration did not finish"
  quit 1
end
let found = 0
let weight = 32
foreach bit trim5 trim4 trim3 trim2 trim1 trim0
  let level = v($bit)
  let found = found + weight*(level[last] gt half)
  let weight = weight/2
end
set found = "$&found"
echo "trim_code = $found"

* RESIDUAL OFFSET
* The flip point at the searched code with the search pin low, one evaluation from rest a
* step, read before the clock falls, in the calibration bench's windows: -0.75 to 0.75 mV
* in five halvings, else -6 to 6 mV in eight (0.05 mV). Both top plates stay on their
* sources, which move by alter. Results are kept in shell variables, because every run
* starts a new plot.
let bit5 = floor($found/32) - 2*floor($found/64)
let bit4 = floor($found/16) - 2*floor($found/32)
let bit3 = floor($found/8) - 2*floor($found/16)
let bit2 = floor($found/4) - 2*floor($found/8)
let bit1 = floor($found/2) - 2*floor($found/4)
let bit0 = $found - 2*floor($found/2)
alterparam c5 = $&bit5
alterparam c4 = $&bit4
alterparam c3 = $&bit3
alterparam c2 = $&bit2
alterparam c1 = $&bit1
alterparam c0 = $&bit0
alterparam force = 1
alterparam release = 1
reset
option reltol=1e-4
let centre = @vtop_p[dc]
set centre = "$&centre"
set low = -0.75
set high = 0.75
set halvings = 5
set narrow = 1
set attempt = 1
repeat 2
  if $attempt < 3
    set moved_low = 0
    set moved_high = 0
    set step = 0
    repeat 8
      if $step < $halvings
        let middle = ($low + $high)/2
        set middle = "$&middle"
        let positive_level = $centre + $middle/2000
        let negative_level = $centre - $middle/2000
        alter vtop_p dc = $&positive_level
        alter vtop_n dc = $&negative_level
        tran 0.1n 39n 0 1n
        let decision = v(comp)
        let final = length(decision) - 1
        if decision[final] > $half
          set high = $middle
          set moved_high = 1
        else
          set low = $middle
          set moved_low = 1
        end
      end
      let next = $step + 1
      set step = "$&next"
    end
    set attempt = 3
    let inside = $moved_low*$moved_high
    if $narrow = 1
      if inside = 0
        set low = -6
        set high = 6
        set halvings = 8
        set narrow = 0
        set attempt = 2
      end
    end
  end
end
let flip = ($low + $high)/2
let offset_after = 0 - flip
if $moved_low = 0
  echo "residual flip above 6 mV"
end
if $moved_high = 0
  echo "residual flip below -6 mV"
end
if $moved_low*$moved_high = 1
  echo "offset_after_mv = $&offset_after"
end

* RECOVERY
* The same code, the search pin low, the plates sampled until 40 ns and then driven by
* their bottom plates. A 1.2 mV decision counts only if comp crosses the other way before
* clkc falls, so a wrong decision leaves the delay unprinted.
alterparam sample_fall = 40n
alterparam big = 100m
alterparam small = 1.2m
reset
alter vtop_p dc = $centre
alter vtop_n dc = $centre
option reltol=1e-3
tran 0.05n 292n 0 0.05n
let input_mv = (v(inp) - v(inn))*1e3
meas tran input_big_positive_mv find input_mv at=72n
meas tran input_small_negative_mv find input_mv at=134.5n
meas tran input_big_negative_mv find input_mv at=197n
meas tran input_small_positive_mv find input_mv at=259.5n
meas tran comp_after_big_positive find v(comp) at=103n
meas tran comp_after_small_negative find v(comp) at=166n
meas tran comp_after_big_negative find v(comp) at=228n
meas tran comp_after_small_positive find v(comp) at=291n
let wrong = (comp_after_big_positive lt $half) + (comp_after_small_negative gt $half)
let wrong = wrong + (comp_after_big_negative gt $half) + (comp_after_small_positive lt $half)
echo "wrong_decisions = $&wrong"
if wrong = 0
  meas tran edge_negative when v(clkc)=$half rise=3
  meas tran edge_positive when v(clkc)=$half rise=5
  meas tran comp_falls when v(comp)=$half fall=1 from=135n to=166n
  meas tran comp_rises when v(comp)=$half rise=1 from=260n to=291n
  let delay_negative = (comp_falls - edge_negative)*1e9
  let delay_positive = (comp_rises - edge_positive)*1e9
  let delay = delay_negative
  if delay_positive > delay
    let delay = delay_positive
  end
  echo "delay_negative_ns = $&delay_negative"
  echo "delay_positive_ns = $&delay_positive"
  echo "delay_ns = $&delay"
end
.endc
.end
