Wescal comparator kickback onto floating DAC top plates, far apart and close together
.include ../spice/comparator.spice
.include ../spice/clock_buffer.spice
.include ../spice/cdac.spice
.include ../spice/top_switch.spice

* The top plates are sampled onto vtop until 40 ns and then float. All bottom plates of a
* side move together, so that the plates stand 600 mV apart (as in the MSB cycles) or 3 mV
* apart, each way. Every case is one decision between clocks that the enable holds off. Its
* kick is the largest change of the held difference from 0.5 ns before its edge until 0.5 ns
* before the clock falls, and what is left of it 0.5 ns before the next edge.
*
* | Case           | Plates  | Bottom step | Enable     | Edge     |
* | far positive   | +600 mV | 45 ns       | 50 to 110  | 72.5 ns  |
* | close negative | -3 mV   | 140 ns      | 170 to 235 | 197.5 ns |
* | close positive | +3 mV   | 265 ns      | 295 to 360 | 322.5 ns |
* | far negative   | -600 mV | 390 ns      | 420 to 485 | 447.5 ns |
.param far = 600m close = 3m
.param c5 = 1 c4 = 0 c3 = 0 c2 = 0 c1 = 0 c0 = 0

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* CLOCK
vclock clock_source 0 pulse(0 {vdd} 10n 0.2n 0.2n 31.05n 62.5n)
rclock clock_source clk 500
venable enable_source enable_search pwl(0 0 50n 0 50.2n {vdd} 110n {vdd} 110.2n 0
+ 170n 0 170.2n {vdd} 235n {vdd} 235.2n 0
+ 295n 0 295.2n {vdd} 360n {vdd} 360.2n 0
+ 420n 0 420.2n {vdd} 485n {vdd} 485.2n 0)
renable enable_source enable 500
venable_search enable_search 0 0
xclock clk enable clkc clki vdd vss clock_buffer
cclki clki vss 20f $ wire: controller clock pins

* TOP PLATES
vtop top_source 0 {vref/2}
rtop top_source vtop 500
vsample sample_source 0 pwl(0 {vdd} 40n {vdd} 40.2n 0)
rsample sample_source sample 500
xswitch_p inp vtop sample vdd vss top_switch
xswitch_n inn vtop sample vdd vss top_switch

* BOTTOM PLATES
* The top plates follow their bottom plates by about 0.99, so the bench's figures read the
* difference that the plates reach.
vbottom_p bottom_p_source 0 pwl(0 {vref/2}
+ 45n {vref/2} 45.2n {vref/2 + far/2}
+ 140n {vref/2 + far/2} 140.2n {vref/2 - close/2}
+ 265n {vref/2 - close/2} 265.2n {vref/2 + close/2}
+ 390n {vref/2 + close/2} 390.2n {vref/2 - far/2})
vbottom_n bottom_n_source 0 pwl(0 {vref/2}
+ 45n {vref/2} 45.2n {vref/2 - far/2}
+ 140n {vref/2 - far/2} 140.2n {vref/2 + close/2}
+ 265n {vref/2 + close/2} 265.2n {vref/2 - close/2}
+ 390n {vref/2 - close/2} 390.2n {vref/2 + far/2})
rbottom_p bottom_p_source bottom_p 500
rbottom_n bottom_n_source bottom_n 500
xdac_p inp bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p cdac
xdac_n inn bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n cdac

* TRIM CODE AND SEARCH PIN
* The comparator takes the code that its own search finds before the decisions.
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

* COMPARATOR
xcomparator inp inn clkc search trim5 trim4 trim3 trim2 trim1 trim0 comp vdd vss outp outn latchp latchn comparator
ccomp comp vss 30f $ wire: route to the controller bridge

* SIMULATOR SETTINGS
* Chosen by the study in Convergence studies, section Comparator benches.
.options reltol=1e-3

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(comp)

* BOOKKEEPING
* Vectors made before the first analysis live in the const plot and survive every run.
let supply = 0
let code = 0
let trial = 32
let code_level = 0
let decision = 0

* TRIM SEARCH
* The controller's rule with the plates on vtop, the search pin high and the clock enabled
* from the start: a high decision clears the trial bit. Each bit is one evaluation from
* rest, read before the clock falls.
let supply = @vsupply[dc]
alter vsearch dc = $&supply
alter venable_search dc = $&supply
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
  tran 0.05n 40n 0 0.05n
  let decision = v(comp)[length(v(comp)) - 1]
  if decision > supply/2
    let code = code - trial
  end
  let trial = trial/2
end
echo "trim_code = $&code"

* DECISIONS
* The reset takes the searched code from the parameters and undoes every alter, so the
* search pin is low again and the clock is gated as in the table.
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
reset
tran 0.05n 510n 0 0.05n

* MEASURES
* A case counts only if its decision went the way of its plates. A wrong decision leaves
* its own figures and the largest kick unprinted.
let half = v(vdd)[0]/2
let top_mv = (v(inp) - v(inn))*1e3
let lsb_mv = 2.34375
set wrong = 0
set counted = 0
set largest = 0
foreach index 1 2 3 4
  if $index = 1
    set case = far_positive
    set edge = 72.5
    set sign = 1
  end
  if $index = 2
    set case = close_negative
    set edge = 197.5
    set sign = -1
  end
  if $index = 3
    set case = close_positive
    set edge = 322.5
    set sign = 1
  end
  if $index = 4
    set case = far_negative
    set edge = 447.5
    set sign = -1
  end
  let before_time = ($edge - 0.5)*1e-9
  let fall_time = ($edge + 31)*1e-9
  let next_time = ($edge + 62)*1e-9
  meas tran plates_{$case}_mv find top_mv at=$&before_time
  meas tran highest_{$case}_mv max top_mv from=$&before_time to=$&fall_time
  meas tran lowest_{$case}_mv min top_mv from=$&before_time to=$&fall_time
  meas tran next_{$case}_mv find top_mv at=$&next_time
  meas tran comp_{$case} find v(comp) at=$&fall_time
  let before = plates_{$case}_mv
  let highest = highest_{$case}_mv
  let lowest = lowest_{$case}_mv
  let kick = highest - before
  if before - lowest > abs(kick)
    let kick = lowest - before
  end
  let kick = kick/lsb_mv
  let left = (next_{$case}_mv - before)/lsb_mv
  let decision = comp_{$case}
  if $sign*(decision - half) < 0
    let more = $wrong + 1
    set wrong = "$&more"
  else
    let more = $counted + 1
    set counted = "$&more"
    if abs(kick) > $largest
      let larger = abs(kick)
      set largest = "$&larger"
    end
    echo "kick_{$case}_lsb = $&kick"
    echo "left_{$case}_lsb = $&left"
  end
end
echo "wrong_decisions = $wrong"
if $counted = 4
  echo "kickback_lsb = $largest"
end
.endc
.end
