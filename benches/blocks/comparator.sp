Wescal block run: comparator flip points at trim codes 0, 32 and 63, and decision delay
* The cells and the corner come from the header and netlist that the driver includes.

.param code = 32

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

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
xcomparator inp inn clkc vss trim5 trim4 trim3 trim2 trim1 trim0 comp vdd vss outp outn latchp latchn comparator
ccomp comp vss 30f $ wire: route to the controller bridge

* SIMULATOR SETTINGS
* As the trim bench (Convergence studies, section Comparator benches).
.options reltol=1e-4

.control
option noinit

* BOOKKEEPING
* Vectors made before the first analysis live in the const plot and survive every run.
let codes = vector(3)
compose codes values 32 0 63
let offsets = vector(3)
let window_misses = 0
let window_low = 0
let window_high = 0
let low = 0
let high = 0
let halvings = 0
let halving = 0
let overdrives = vector(3)
compose overdrives values 0.01 0.001 0.0001
let delays = vector(3)
let clock_edge = 0
let decided = 0
save v(comp) v(vdd) v(clk) v(latchn)

* FLIP POINTS
* The trim bench's method: each run is one evaluation from the operating point, read as
* the clock falls, with the input moved by alter. Code 32 is searched over 40 mV in twelve
* halvings (0.01 mV), because mismatch draws reach 12 mV there, and codes 0 and 63 over
* 30 mV beyond it in nine (0.06 mV). A higher code lowers the flip point. A result at a
* window edge counts as a miss.
let index = 0
repeat 3
  let code_now = codes[index]
  alterparam code = $&code_now
  reset
  if code_now = 32
    let window_low = -20m
    let window_high = 20m
    let halvings = 12
  end
  if code_now = 0
    let window_low = offsets[0] + 8m
    let window_high = offsets[0] + 38m
    let halvings = 9
  end
  if code_now = 63
    let window_low = offsets[0] - 38m
    let window_high = offsets[0] - 8m
    let halvings = 9
  end
  let low = window_low
  let high = window_high
  let halving = 0
  repeat 12
    if halving < halvings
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
    let halving = halving + 1
  end
  let offsets[index] = (low + high)/2
  if offsets[index] - window_low < 0.05m | window_high - offsets[index] < 0.05m
    let window_misses = window_misses + 1
  end
  let index = index + 1
end
let offset_code_32_mv = offsets[0]*1e3
let offset_code_0_mv = offsets[1]*1e3
let offset_code_63_mv = offsets[2]*1e3
echo "offset_code_32_mv = $&offset_code_32_mv"
echo "offset_code_0_mv = $&offset_code_0_mv"
echo "offset_code_63_mv = $&offset_code_63_mv"
echo "search_misses = $&window_misses"

* DECISION DELAY
* Code 32, one evaluation from the operating point with the input 10, 1 and 0.1 mV above
* the flip point, timed from the clock pin to the StrongARM output crossing half the supply.
alterparam code = 32
reset
let index = 0
repeat 3
  let positive_level = 0.6 + (offsets[0] + overdrives[index])/2
  let negative_level = 0.6 - (offsets[0] + overdrives[index])/2
  alter vpositive dc = $&positive_level
  alter vnegative dc = $&negative_level
  tran 0.05n 31.5n 0 0.05n
  let half_supply = v(vdd)[0]/2
  let clock_edge = 0
  let decided = 0
  meas tran clock_edge when v(clk)=$&half_supply rise=1
  meas tran decided when v(latchn)=$&half_supply fall=1 from=$&clock_edge
  let delays[index] = (decided - clock_edge)*1e9
  let index = index + 1
end
let delay_10mv_ns = delays[0]
let delay_1mv_ns = delays[1]
let delay_100uv_ns = delays[2]
echo "delay_10mv_ns = $&delay_10mv_ns"
echo "delay_1mv_ns = $&delay_1mv_ns"
echo "delay_100uv_ns = $&delay_100uv_ns"
.endc
.end
