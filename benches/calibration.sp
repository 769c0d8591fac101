Wescal start-up calibration and comparator offset before and after trim, one mismatch sample
.include ../spice/clock_buffer.spice
.include ../spice/comparator.spice
.include ../spice/controller_cosim.spice

.param vdiff = 0 force = 0 c5 = 1 c4 = 0 c3 = 0 c2 = 0 c1 = 0 c0 = 0
.param release = 12.5n idle_from = 1 idle_to = 2

* COMPARATOR
* The comparator is the first instance that draws mismatch, so that each sample is the same
* comparator here and in the recovery bench.
xcomparator inp inn clkc search_applied trim_applied5 trim_applied4 trim_applied3 trim_applied2 trim_applied1 trim_applied0 comp vdd vss outp outn latchp latchn comparator

* SUPPLY, CLOCK AND RESET
vsupply vdd 0 {vdd}
vground vss 0 0
vclock clock_source 0 pulse(0 {vdd} 15n 0.2n 0.2n 31.05n 62.5n)
rclock clock_source clk 500
vreset reset_source 0 pwl(0 0 {release} 0 {release+0.2n} {vdd})
rreset reset_source rst_n 500

* INPUTS
* Both inputs sit at vtop behind the DAC's capacitance, as the top switches hold them
* during calibration. vdiff is zero while the controller searches.
vpositive positive_source 0 {vref/2+vdiff/2}
vnegative negative_source 0 {vref/2-vdiff/2}
rpositive positive_source inp 500
rnegative negative_source inn 500
xload_p inp vss sky130_fd_pr__cap_mim_m3_1 W=64 L=64 $ one array, 8.19 pF
xload_n inn vss sky130_fd_pr__cap_mim_m3_1 W=64 L=64 $ one array, 8.19 pF

* CLOCK AND CONTROLLER
xclock clk enable_applied clkc clki vdd vss clock_buffer
xcontroller clki rst_n comp sample track enable strong
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 data_valid cal_done vdd vss controller_cosim

* TRIM OVERRIDE
* Bench logic only. With force high the trim code comes from c5..c0, the search pin is
* held low as in conversion, and the comparator clock runs freely, so that the offset can
* be searched at any code. The controller sits in reset meanwhile, and its strong output,
* which drives the search pin during calibration, stays high. The window stops the free
* clock between idle_from and idle_to, as a frame's idle clocks do.
vforce force_source 0 {force*vdd}
vwindow window_source 0 pwl(0 {vdd} {idle_from} {vdd} {idle_from+0.2n} 0 {idle_to} 0 {idle_to+0.2n} {vdd})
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
asense [force_source window_source enable strong trim5 trim4 trim3 trim2 trim1 trim0 code5 code4 code3 code2 code1 code0]
+ [d_force d_window d_enable d_strong d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] sense
anot d_force d_keep gate_not
afree [d_force d_window] d_free gate_and
aenable [d_enable d_free] d_enable_applied gate_or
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
* Chosen by the studies in Convergence studies, sections Comparator benches and
* Calibration bench cost. Every transient in the control block passes the same maximum step.
.options klu reltol=1e-4

.save v(vdd) v(comp) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

.control
set num_threads=1
set max_step = 1n

* ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE device,
* which cost half as many Newton iterations again here. xtrtol keeps the analog default.
set xtrtol=7

* CONTROLLER'S CALIBRATION
* The run starts from the operating point, because the chip's reset is held at least
* 2 us after the supplies settle, long after the bias has started. Reset is released
* 2.5 ns before the first rising clock edge, and cal_done rises near 2.61 us.
tran 0.1n 2.7u 0 $max_step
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

* OFFSET SEARCHES
* The offset is the differential input at which the decision flips. Codes 32, 0 and 63
* come first, then the controller's own code. Each step is one evaluation from rest,
* read before the clock falls. The inputs and the code move by alter, because a reset
* costs more than the evaluation.
*
* Each search first halves a narrow window and falls back to its full window only when
* every decision went one way, so the flip lay outside. The narrow window is cut from the
* full window's own grid, so a flip inside it ends in exactly the cell that the full search
* would reach. Windows are in mV.
*
* | Code       | Full window, halvings, cell | Narrow window, halvings           |
* | 32         | -60 to 60, 11, 0.06 mV      | -30 to 30, 10                     |
* | 0          | -60 to 60, 7, 0.94 mV       | 15 mV from 17 mV above code 32, 4 |
* | 63         | -60 to 60, 7, 0.94 mV       | 15 mV from 32 mV below code 32, 4 |
* | controller | -6 to 6, 8, 0.05 mV         | -0.75 to 0.75, 5                  |
*
* Codes 0 and 63 feed only the range margin, which stays above 12 mV. The reach of 31 or
* 32 trim steps from code 32 (20 to 26 mV) puts their flips inside the narrow windows. The
* search unit centres the controller's flip within about half a step of zero. Results are
* kept in shell variables, because every run starts a new plot and leaves the earlier vectors
* behind.
alterparam force = 1
alterparam release = 1
reset
let centre = @vpositive[dc]
set centre = "$&centre"
set position = 0
set flip_before = 0
foreach code 32 0 63 $found
  let next = $position + 1
  set position = "$&next"
  let level5 = 2*$half*(floor($code/32) - 2*floor($code/64))
  let level4 = 2*$half*(floor($code/16) - 2*floor($code/32))
  let level3 = 2*$half*(floor($code/8) - 2*floor($code/16))
  let level2 = 2*$half*(floor($code/4) - 2*floor($code/8))
  let level1 = 2*$half*(floor($code/2) - 2*floor($code/4))
  let level0 = 2*$half*($code - 2*floor($code/2))
  alter vcode5 dc = $&level5
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0

  * WINDOWS
  set narrow = 1
  set wide_low = -60
  set wide_high = 60
  set wide_halvings = 7
  if $position = 1
    set low = -30
    set high = 30
    set halvings = 10
    set wide_halvings = 11
  end
  if $position = 2
    let edge = -60 + 0.9375*floor(($flip_before + 77)/0.9375)
    let other = edge + 15
    set low = "$&edge"
    set high = "$&other"
    set halvings = 4
  end
  if $position = 3
    let edge = -60 + 0.9375*floor(($flip_before + 28)/0.9375)
    let other = edge + 15
    set low = "$&edge"
    set high = "$&other"
    set halvings = 4
  end
  if $position = 4
    set low = -0.75
    set high = 0.75
    set halvings = 5
    set wide_low = -6
    set wide_high = 6
    set wide_halvings = 8
  end
  if $low < $wide_low
    set narrow = 0
  end
  if $high > $wide_high
    set narrow = 0
  end
  if $narrow = 0
    set low = $wide_low
    set high = $wide_high
    set halvings = $wide_halvings
  end

  * SEARCH
  set attempt = 1
  repeat 2
    if $attempt < 3
      set moved_low = 0
      set moved_high = 0
      set step = 0
      repeat 11
        if $step < $halvings
          let middle = ($low + $high)/2
          set middle = "$&middle"
          let positive_level = $centre + $middle/2000
          let negative_level = $centre - $middle/2000
          alter vpositive dc = $&positive_level
          alter vnegative dc = $&negative_level
          tran 0.1n 44n 0 $max_step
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
          set low = $wide_low
          set high = $wide_high
          set halvings = $wide_halvings
          set narrow = 0
          set attempt = 2
        end
      end
    end
  end
  let flip = ($low + $high)/2
  if $position = 1
    set flip_before = "$&flip"
  end
  if $position = 2
    set flip_code0 = "$&flip"
  end
  if $position = 3
    set flip_code63 = "$&flip"
  end
  if $position = 4
    set flip_after = "$&flip"
  end
end

* OFFSET AS USED
* At the controller's code, the flip is searched again as the converter uses the comparator:
* the third of three continuous clocks (case 1), and the first evaluation after six idle
* clocks (case 2: clock 1, the clock stopped from 50 to 425 ns, then clock 8). Each case
* keeps the 0.05 mV grid of six halvings of 3 mV around the single-evaluation flip, and
* first halves the middle 0.375 mV in three, falling back to the full 3 mV as above. A
* result at the edge of the full window is a miss. The idle window is a parameter, so each
* case takes one reset, which also restores the code from its parameters.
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
set misses = 0
foreach case 1 2
  if $case = 1
    alterparam idle_from = 1
    alterparam idle_to = 2
    set stop = 169n
  else
    alterparam idle_from = 50n
    alterparam idle_to = 425n
    set stop = 482n
  end
  reset
  let edge = $flip_after - 0.1875
  let other = $flip_after + 0.1875
  set low = "$&edge"
  set high = "$&other"
  set halvings = 3
  set narrow = 1
  set attempt = 1
  repeat 2
    if $attempt < 3
      set moved_low = 0
      set moved_high = 0
      set step = 0
      repeat 6
        if $step < $halvings
          let middle = ($low + $high)/2
          set middle = "$&middle"
          let positive_level = $centre + $middle/2000
          let negative_level = $centre - $middle/2000
          alter vpositive dc = $&positive_level
          alter vnegative dc = $&negative_level
          tran 0.1n $stop 0 $max_step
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
          let edge = $flip_after - 1.5
          let other = $flip_after + 1.5
          set low = "$&edge"
          set high = "$&other"
          set halvings = 6
          set narrow = 0
          set attempt = 2
        end
      end
    end
  end
  let flip = ($low + $high)/2
  if abs(flip - $flip_after) > 1.45
    let more = $misses + 1
    set misses = "$&more"
  end
  if $case = 1
    set flip_continuous = "$&flip"
  else
    set flip_idle = "$&flip"
  end
end

* FIGURES
* A higher code leans the comparator positive, so the flip voltage falls as the code rises,
* and the untrimmed offset lies inside the range while code 0 flips above zero and code 63 below.
let offset_before = 0 - ($flip_before)
let offset_after = 0 - ($flip_after)
let offset_continuous = 0 - ($flip_continuous)
let offset_idle = 0 - ($flip_idle)
let flip_code0 = 0 + ($flip_code0)
let flip_code63 = 0 + ($flip_code63)
let margin = flip_code0
if -flip_code63 < margin
  let margin = -flip_code63
end
echo "trim_code = $found"
echo "offset_before_mv = $&offset_before"
echo "offset_after_mv = $&offset_after"
echo "as_used_misses = $misses"
if $misses = 0
  echo "offset_after_continuous_mv = $&offset_continuous"
  echo "offset_after_idle_mv = $&offset_idle"
end
echo "flip_code0_mv = $&flip_code0"
echo "flip_code63_mv = $&flip_code63"
echo "range_margin_mv = $&margin"
.endc
