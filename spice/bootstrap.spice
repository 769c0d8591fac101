.subckt bootstrap_inverter a y vdd vss wn=0.42 wp=0.84 l=0.15
XMN y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the caller
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the caller
.ends bootstrap_inverter

.subckt bootstrap_nand2 a b y vdd vss
XMN1 y a mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the minimum
XMN2 mid b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the minimum
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ kit-sized
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ kit-sized
.ends bootstrap_nand2

.subckt bootstrap_nor2 a b y vdd vss
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kit minimum
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kit minimum
XMP1 y a mid vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
XMP2 mid b vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
.ends bootstrap_nor2

.subckt bootstrap vin track boost track_off convert vdd vss

* INPUT
Xtrack track track_b vdd vss bootstrap_inverter

* HOLD DELAY
* Long devices slow these two stages, so the gate line falls only after the top switch,
* which sees the same controller edge through two stages, has opened.
Xdelay1 track_b hold_b vdd vss bootstrap_inverter wn=0.42 wp=0.84 l=0.5
Xdelay2 hold_b hold vdd vss bootstrap_inverter wn=0.42 wp=0.84 l=0.5

* MAKE DELAY
* The line rises two slow stages after convert falls, once every bit has opened its
* reference and vss switches (four fast stages in each dac_switch).
Xmake1 hold make_b vdd vss bootstrap_inverter wn=0.42 wp=0.84 l=0.5
Xmake2 make_b hold_late vdd vss bootstrap_inverter wn=0.42 wp=0.84 l=0.5

* SEQUENCE
* track_pre and four delays of it (steps 1 to 4, the last two slow) order the bootstrap's switches.
* At track start track_off stops discharging the line (step 0), track_on puts the
* charged capacitor on the line while boot_bottom is still grounded (step 2), boot_bottom
* lets go of vss (step 3), and follow connects it to vin (step 4). At track end follow
* cuts boot_bottom from vin first (step 0), track_on lets go of the line (step 1), and
* boot_bottom is grounded and the line discharged (step 2). So vin never sees vss
* through the bootstrap, and boot_bottom never floats while the line moves.
Xtrack_enable hold hold_late track_pre vdd vss bootstrap_nor2
Xstep1_a track_pre step1_b vdd vss bootstrap_inverter
Xstep1_b step1_b step1 vdd vss bootstrap_inverter
Xstep2_a step1 step2_b vdd vss bootstrap_inverter
Xstep2_b step2_b step2 vdd vss bootstrap_inverter
Xstep3_a step2 step3_b vdd vss bootstrap_inverter wn=0.42 wp=0.84 l=0.5
Xstep3_b step3_b step3 vdd vss bootstrap_inverter wn=0.42 wp=0.84 l=0.5
Xstep4_a step3 step4_b vdd vss bootstrap_inverter wn=0.42 wp=0.84 l=0.5
Xstep4_b step4_b step4 vdd vss bootstrap_inverter wn=0.42 wp=0.84 l=0.5

* SWITCH DRIVERS
Xfollow_gate track_pre step4 follow_b vdd vss bootstrap_nand2
Xfollow_driver follow_b follow vdd vss bootstrap_inverter wn=1 wp=2
Xtrack_on_gate step1 step2 track_on_b vdd vss bootstrap_nand2
Xtrack_on_driver track_on_b track_on vdd vss bootstrap_inverter wn=0.84 wp=1.68
Xbottom_gate step2 step3 bottom_gate vdd vss bootstrap_nand2
Xtrack_off_gate track_pre step2 track_off_pre vdd vss bootstrap_nor2
Xtrack_off_predriver track_off_pre track_off_b vdd vss bootstrap_inverter wn=2 wp=4
Xtrack_off_driver track_off_b track_off vdd vss bootstrap_inverter wn=8 wp=16

* REFERENCE ENABLE
* The boosted line cannot be sensed with a thin-oxide gate, so the enable waits two
* more slow stages for it to fall.
Xsettle1 track_off off_b vdd vss bootstrap_inverter wn=0.42 wp=0.84 l=0.5
Xsettle2 off_b off_late vdd vss bootstrap_inverter wn=0.42 wp=0.84 l=0.5
Xenable hold off_late convert_b vdd vss bootstrap_nand2
Xenable_buffer convert_b convert vdd vss bootstrap_inverter wn=2 wp=4

* BOOTSTRAP
* While the line is low the capacitor is charged to vdd. While it is high the capacitor
* sits between vin and the line, so every sampling gate keeps about vdd of overdrive
* over the whole input range. boot_bottom reaches vin through a plain transmission
* gate, not a boosted one, so that it can be cut from vin before the line falls.
XCboot boot_top boot_bottom sky130_fd_pr__cap_mim_m3_1 W=24.35 L=24.35 $ 1.2 pF, about eight times the line's 150 fF
XMcharge boot_top boost vdd boot_top sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tops up a tenth of the charge in the 750 ns hold
XMbottom boot_bottom bottom_gate vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ grounds the bottom plate while open, and sinks the line's charging current at track start
XMconnect boost pass_gate boot_top boot_top sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ puts the charged top plate on the line, twice the old MSB's device for twice its load
XMfollow_n boot_bottom follow vin vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the capacitor to vin, settles 1.2 pF in a few ns
XMfollow_p boot_bottom follow_b vin vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ covers the top of the input range
XMhold pass_gate boost boot_bottom vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the pass gate at vin, kit minimum
XMstart pass_gate track_on boot_bottom vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starts the boost, kit minimum
XMrelease pass_gate track_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns the pass gate off while open
XMcascode boost vdd discharge vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps the boosted line off XMdischarge, line falls in under 0.5 ns
XMdischarge discharge track_off vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ opens the sampling gates

* WIRE LOADS
Cboost boost vss 40f $ wire: gate line along the switch row
Ctrack_off track_off vss 40f $ wire: helper gate line along the switch row
Cconvert convert vss 40f $ wire: enable line along the switch row
.ends bootstrap
