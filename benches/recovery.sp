Wescal comparator recovery: 1.2 mV decisions right after 100 mV of the other sign
.include ../spice/comparator.spice
.include ../spice/clock_buffer.spice
.include ../spice/cdac.spice
.include ../spice/top_switch.spice

* Inputs change just after each falling clock edge and are decided at the next rising edge:
* +100 mV at 72.5 ns, -1.2 mV at 135 ns, -100 mV at 197.5 ns and +1.2 mV at 260 ns.
* Only the 512-unit bottom plates move, so the top plates see about 0.49 of their step.
.param attenuation = 0.49
.param big = 100m small = 1.2m

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* CLOCK
vclock clock_source 0 pulse(0 {vdd} 10n 0.2n 0.2n 31.05n 62.5n)
rclock clock_source clk 500
venable enable_source 0 {vdd}
renable enable_source enable 500
xclock clk enable clkc clki vdd vss clock_buffer
cclki clki vss 20f $ wire: controller clock pins

* TOP PLATES
* Both top plates sit on vtop through their switches until 40 ns and then float.
vtop top_source 0 {vref/2}
rtop top_source vtop 500
vsample sample_source 0 pwl(0 {vdd} 40n {vdd} 40.2n 0)
rsample sample_source sample 500
xswitch_p inp vtop sample vdd vss top_switch
xswitch_n inn vtop sample vdd vss top_switch

* BOTTOM PLATES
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

* TRIM CODE
* Code 32 stands for the calibrated code. The bench has no mismatch, and the trim bench
* shows the nominal offset at code 32 within one step of zero at every corner.
vtrim_high trim_high_source 0 pwl(0 0 1n 0 1.2n {vdd})
rtrim5 trim_high_source trim5 500
vtrim_low trim_low_source 0 0
rtrim4 trim_low_source trim4 500
rtrim3 trim_low_source trim3 500
rtrim2 trim_low_source trim2 500
rtrim1 trim_low_source trim1 500
rtrim0 trim_low_source trim0 500

* COMPARATOR
xcomparator inp inn clkc vss trim5 trim4 trim3 trim2 trim1 trim0 comp vdd vss outp outn latchp latchn comparator
ccomp comp vss 30f $ wire: route to the controller bridge

* SIMULATOR SETTINGS
* Chosen by the study in Convergence studies, section Comparator benches.
.options reltol=1e-3

* MEASURES
* A 1.2 mV decision counts only if comp crosses the other way before clkc falls, so a wrong
* decision leaves its measure failed and the delay unprinted.
.save v(clkc) v(comp) v(inp) v(inn)
.tran 0.05n 292n 0 0.05n
.meas tran input_big_positive_mv find par('(v(inp) - v(inn))*1e3') at=72n
.meas tran input_small_negative_mv find par('(v(inp) - v(inn))*1e3') at=134.5n
.meas tran input_big_negative_mv find par('(v(inp) - v(inn))*1e3') at=197n
.meas tran input_small_positive_mv find par('(v(inp) - v(inn))*1e3') at=259.5n
.meas tran comp_after_big_positive find v(comp) at=103n
.meas tran comp_after_big_negative find v(comp) at=228n
.meas tran edge_negative when v(clkc)={vdd/2} rise=3
.meas tran edge_positive when v(clkc)={vdd/2} rise=5
.meas tran comp_falls when v(comp)={vdd/2} fall=1 from=135n to=166n
.meas tran comp_rises when v(comp)={vdd/2} rise=1 from=260n to=291n
.meas tran delay_negative_ns param='(comp_falls - edge_negative)*1e9'
.meas tran delay_positive_ns param='(comp_rises - edge_positive)*1e9'
.meas tran delay_ns param='max(delay_negative_ns, delay_positive_ns)'
.end
