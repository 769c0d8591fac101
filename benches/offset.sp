Wescal comparator offset before trim, one mismatch sample, comparator alone
.include ../spice/clock_buffer.spice
.include ../spice/comparator.spice

.param vdiff = 0 c5 = 1 c4 = 0 c3 = 0 c2 = 0 c1 = 0 c0 = 0

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* INPUTS
* As in the calibration bench: both inputs behind one DAC array's capacitance each. Note
* that sample k here does not draw the calibration bench's mismatch for sample k.
vpositive positive_source 0 {vref/2+vdiff/2}
vnegative negative_source 0 {vref/2-vdiff/2}
rpositive positive_source inp 500
rnegative negative_source inn 500
xload_p inp vss sky130_fd_pr__cap_mim_m3_1 W=64 L=64 $ one array, 8.19 pF
xload_n inn vss sky130_fd_pr__cap_mim_m3_1 W=64 L=64 $ one array, 8.19 pF

* CLOCK
vclock clock_source 0 pulse(0 {vdd} 15n 0.2n 0.2n 31.05n 62.5n)
rclock clock_source clk 500
venable enable_source 0 {vdd}
renable enable_source enable 500
xclock clk enable clkc clki vdd vss clock_buffer
cclki clki vss 20f $ wire: controller clock pins

* TRIM CODE
vtrim5 trim5_source 0 {c5*vdd}
vtrim4 trim4_source 0 {c4*vdd}
vtrim3 trim3_source 0 {c3*vdd}
vtrim2 trim2_source 0 {c2*vdd}
vtrim1 trim1_source 0 {c1*vdd}
vtrim0 trim0_source 0 {c0*vdd}
rtrim5 trim5_source trim5 500
rtrim4 trim4_source trim4 500
rtrim3 trim3_source trim3 500
rtrim2 trim2_source trim2 500
rtrim1 trim1_source trim1 500
rtrim0 trim0_source trim0 500

* COMPARATOR
xcomparator inp inn clkc vss trim5 trim4 trim3 trim2 trim1 trim0 comp vdd vss outp outn latchp latchn comparator
ccomp comp vss 30f $ wire: route to the controller bridge

* SIMULATOR SETTINGS
* The calibration bench's, from the study in Convergence studies, section Comparator benches.
.options reltol=1e-4

.save v(vdd) v(comp)

.control
set num_threads=1

* OFFSET SEARCHES
* Single evaluations from rest, read before the clock falls, as in the calibration bench.
* Code 32 searches 80 mV in ten halvings (0.08 mV). Codes 0 and 63 search 24 mV beyond
* 10 mV from code 32's flip in six halvings (0.38 mV), enough for the range margin. A flip
* at a window edge counts as a miss. The inputs move by alter, because a reset costs more
* than the evaluation, and each code change takes one reset.
let vdd_level = 0
let half = 0
let centre = 0
op
let vdd_level = v(vdd)
set half = "$&vdd_level"
let half = $half/2
set half = "$&half"
let centre = @vpositive[dc]
set centre = "$&centre"
set position = 0
set misses = 0
foreach code 32 0 63
  let next = $position + 1
  set position = "$&next"
  let bit5 = floor($code/32) - 2*floor($code/64)
  let bit4 = floor($code/16) - 2*floor($code/32)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alterparam c5 = $&bit5
  alterparam c4 = $&bit4
  alterparam c3 = $&bit3
  alterparam c2 = $&bit2
  alterparam c1 = $&bit1
  alterparam c0 = $&bit0
  reset
  if $position = 1
    set low = -0.04
    set high = 0.04
    set halvings = 10
  end
  if $position = 2
    let low = ($flip_code32 + 10)/1000
    let high = ($flip_code32 + 34)/1000
    set low = "$&low"
    set high = "$&high"
    set halvings = 6
  end
  if $position = 3
    let low = ($flip_code32 - 34)/1000
    let high = ($flip_code32 - 10)/1000
    set low = "$&low"
    set high = "$&high"
    set halvings = 6
  end
  set first = $low
  set last = $high
  set step = 0
  repeat 10
    if $step < $halvings
      let middle = ($low + $high)/2
      set middle = "$&middle"
      let positive_level = $centre + $middle/2
      let negative_level = $centre - $middle/2
      alter vpositive dc = $&positive_level
      alter vnegative dc = $&negative_level
      tran 0.1n 44n 0 1n
      let decision = v(comp)
      let final = length(decision) - 1
      if decision[final] > $half
        set high = $middle
      else
        set low = $middle
      end
    end
    let next = $step + 1
    set step = "$&next"
  end
  let width = ($last - $first)/2^$halvings
  if abs($low - $first) < 1.5*width | abs($high - $last) < 1.5*width
    let more = $misses + 1
    set misses = "$&more"
  end
  let flip = 1000*($low + $high)/2
  if $position = 1
    set flip_code32 = "$&flip"
  end
  if $position = 2
    set flip_code0 = "$&flip"
  end
  if $position = 3
    set flip_code63 = "$&flip"
  end
end

* FIGURES
let offset_before = 0 - ($flip_code32)
let flip_code0 = 0 + ($flip_code0)
let flip_code63 = 0 + ($flip_code63)
let margin = flip_code0
if -flip_code63 < margin
  let margin = -flip_code63
end
echo "search_misses = $misses"
echo "offset_before_mv = $&offset_before"
echo "flip_code0_mv = $&flip_code0"
echo "flip_code63_mv = $&flip_code63"
if $misses = 0
  echo "range_margin_mv = $&margin"
end
.endc
