Wescal comparator kickback onto floating DAC top plates
.include ../spice/comparator.spice
.include ../spice/clock_buffer.spice
.include ../spice/cdac.spice
.include ../spice/top_switch.spice

* The top plates are sampled onto vtop until 40 ns and then float with every bottom plate
* held. The trim code swings between 63 and 0 after each falling clock edge, so the
* decisions at 72.5, 135, 197.5, 260 and 322.5 ns alternate 1, 0, 1, 0, 1.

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
vtop top_source 0 {vref/2}
rtop top_source vtop 500
vsample sample_source 0 pwl(0 {vdd} 40n {vdd} 40.2n 0)
rsample sample_source sample 500
xswitch_p inp vtop sample vdd vss top_switch
xswitch_n inn vtop sample vdd vss top_switch

* BOTTOM PLATES
vbottom bottom_source 0 {vref/2}
rbottom bottom_source bottom 500
xdac_p inp bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom cdac
xdac_n inn bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom cdac

* TRIM CODE
vtrim trim_source 0 pwl(0 0 45n 0 45.2n {vdd} 108n {vdd} 108.2n 0 170n 0 170.2n {vdd}
+ 233n {vdd} 233.2n 0 295n 0 295.2n {vdd})
rtrim5 trim_source trim5 500
rtrim4 trim_source trim4 500
rtrim3 trim_source trim3 500
rtrim2 trim_source trim2 500
rtrim1 trim_source trim1 500
rtrim0 trim_source trim0 500

* COMPARATOR
xcomparator inp inn clkc vss trim5 trim4 trim3 trim2 trim1 trim0 comp vdd vss outp outn latchp latchn comparator
ccomp comp vss 30f $ wire: route to the controller bridge

* SIMULATOR SETTINGS
* Chosen by the study in Convergence studies, section Comparator benches.
.options reltol=1e-3

* MEASURES
* The top-plate difference is read 0.5 ns before each rising clock edge.
.save v(inp) v(inn) v(comp)
.tran 0.05n 340n 0 0.05n
.meas tran comp_first find v(comp) at=100n
.meas tran comp_second find v(comp) at=160n
.meas tran top_before_second find par('v(inp) - v(inn)') at=72n
.meas tran top_before_third find par('v(inp) - v(inn)') at=134.5n
.meas tran top_before_fourth find par('v(inp) - v(inn)') at=197n
.meas tran top_before_fifth find par('v(inp) - v(inn)') at=259.5n
.meas tran top_before_sixth find par('v(inp) - v(inn)') at=322n
.meas tran kickback_lsb param='max(max(abs(top_before_third - top_before_second), abs(top_before_fourth - top_before_third)), max(abs(top_before_fifth - top_before_fourth), abs(top_before_sixth - top_before_fifth)))/2.34375m'
.end
