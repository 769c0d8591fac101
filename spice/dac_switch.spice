.subckt dac_switch_inverter a y vdd vss wn=0.42 wp=0.84 l=0.15
XMN y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the caller
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the caller
.ends dac_switch_inverter

.subckt dac_switch_nand2 a b y vdd vss
XMN1 y a mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the minimum
XMN2 mid b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the minimum
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ kit-sized
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ kit-sized
.ends dac_switch_nand2

.subckt dac_switch_nand3 a b c y vdd vss
XMN1 y a mid1 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
XMN2 mid1 b mid2 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
XMN3 mid2 c vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ kit-sized
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ kit-sized
XMP3 y c vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ kit-sized
.ends dac_switch_nand3

.subckt dac_switch_nor3 a b c y vdd vss
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kit minimum
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kit minimum
XMN3 y c vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kit minimum
XMP1 y a mid1 vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series
XMP2 mid1 b mid2 vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series
XMP3 mid2 c vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series
.ends dac_switch_nor3

.subckt dac_switch bot vin vref boost track_off convert bit vdd vss k=1
.param scale={k/512}
.param wtn={max(24*scale, 0.42)}
.param wtp={max(24*scale, 0.42)}
.param wref={max(96*scale, 0.42)}
.param wrefn={max(32*scale, 0.42)}
.param wgnd={max(4*scale, 0.42)}
.param wdrv={max(4*scale, 0.42)}

* INPUTS
* boost, track_off and convert are the side's shared lines from its bootstrap block.
Xbit bit bit_b vdd vss dac_switch_inverter
Xbit_buffer bit_b bit_in vdd vss dac_switch_inverter
Xconvert convert convert_b vdd vss dac_switch_inverter

* VREF SWITCH CONTROL
Xref_enable convert bit_in gnd_off ref_pre vdd vss dac_switch_nand3
Xref_predriver ref_pre ref_pre_b vdd vss dac_switch_inverter wn={max(wdrv/4, 0.42)} wp={max(wdrv/2, 0.84)}
Xref_driver ref_pre_b ref_gate vdd vss dac_switch_inverter wn={wdrv} wp={max(2*wdrv, 0.84)}
Xref_n_driver ref_gate ref_on vdd vss dac_switch_inverter wn={max(wdrv/2, 0.42)} wp={max(wdrv, 0.84)}

* VSS SWITCH CONTROL
* The vss switch closes about a nanosecond after the vref switches, and is small, so the
* plates bound for vss fall slowly while vref recovers through its 500 ohm. A fast fall
* drags vref and the floating top plate below ground, where the off top switch conducts.
Xgnd_enable convert_b bit_in ref_on gnd_pre vdd vss dac_switch_nor3
Xgnd_delay1 gnd_pre gnd_wait1 vdd vss dac_switch_inverter wn=0.42 wp=0.84 l=1
Xgnd_delay2 gnd_wait1 gnd_wait2 vdd vss dac_switch_inverter wn=0.42 wp=0.84 l=1
Xgnd_delay3 gnd_wait2 gnd_wait3 vdd vss dac_switch_inverter wn=0.42 wp=0.84 l=1
Xgnd_delay4 gnd_wait3 gnd_wait vdd vss dac_switch_inverter wn=0.42 wp=0.84 l=1
Xgnd_release gnd_pre gnd_wait gnd_pre_b vdd vss dac_switch_nand2
Xgnd_driver gnd_pre_b gnd_gate vdd vss dac_switch_inverter wn={max(wdrv/2, 0.42)} wp=0.84 l=0.15
Xgnd_sense gnd_gate gnd_off vdd vss dac_switch_inverter

* SWITCHES
XMtn bot boost vin vss sky130_fd_pr__nfet_01v8_lvt W={wtn} L=0.15 ad={0.29*wtn} as={0.29*wtn} pd={2*(wtn+0.29)} ps={2*(wtn+0.29)} $ bootstrapped, about 40 ohm at k = 512 over 0 to 1.2 V at ss_cold
XMtp bot track_off vin vdd sky130_fd_pr__pfet_01v8 W={wtp} L=0.15 ad={0.29*wtp} as={0.29*wtp} pd={2*(wtp+0.29)} ps={2*(wtp+0.29)} $ helps near 1.2 V at tt and ff
XMref bot ref_gate vref vref sky130_fd_pr__pfet_01v8 W={wref} L=0.15 ad={0.29*wref} as={0.29*wref} pd={2*(wref+0.29)} ps={2*(wref+0.29)} $ about 100 ohm at k = 512 and ss_cold, n-well on vref against body effect
XMref_n bot ref_on vref vss sky130_fd_pr__nfet_01v8_lvt W={wrefn} L=0.15 ad={0.29*wrefn} as={0.29*wrefn} pd={2*(wrefn+0.29)} ps={2*(wrefn+0.29)} $ carries the plate up while vref sags and the p device starves
XMgnd bot gnd_gate vss vss sky130_fd_pr__nfet_01v8 W={wgnd} L=0.15 ad={0.29*wgnd} as={0.29*wgnd} pd={2*(wgnd+0.29)} ps={2*(wgnd+0.29)} $ current-limited on purpose, slow fall keeps the top plate above about -0.25 V
.ends dac_switch
