* Wescal bootstrap: input pin dip and release order at sample end, device voltages

.include ../spice/bootstrap.spice
.include ../spice/dac_switch.spice
.include ../spice/cdac.spice
.include ../spice/top_switch.spice
.include ../spice/top_bias.spice

.param high={vdd}

* SUPPLIES AND PINS
* vinp sits at full scale, where the boosted line is highest.
Vdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 500
Vinp_source vinp_source 0 {vref}
Rinp vinp_source vinp 500
Cvref vref 0 200f $ wire, reference bus along both switch rows

* CONTROLLER OUTPUTS
* Reset state first (sample and strong high, track low, code 512), which charges the
* bootstrap capacitor. Two frames follow, each ending its track phase with sample and
* track falling together and the MSB trial code on the bits.
Vstrong strong_source 0 pwl(0 {high} 0.25u {high} 0.2502u 0)
Rstrong strong_source strong 500
Vsample sample_source 0 pwl(0 {high} 0.55u {high} 0.5502u 0 0.8u 0 0.8002u {high} 1.05u {high} 1.0502u 0)
Rsample sample_source sample 500
Vtrack track_source 0 pwl(0 0 0.3u 0 0.3002u {high} 0.55u {high} 0.5502u 0 0.8u 0 0.8002u {high} 1.05u {high} 1.0502u 0)
Rtrack track_source track 500
Vmsb msb_source 0 {high}
Rmsb msb_source dacp9 500
Rlow 0 dacp_low 500

* P SIDE
Xbootstrap vinp track boost track_off convert vdd 0 bootstrap
Xswitch_p9 bottom_p9 vinp vref boost track_off convert dacp9 vdd 0 dac_switch k=512
Xswitch_p8 bottom_p8 vinp vref boost track_off convert dacp_low vdd 0 dac_switch k=256
Xswitch_p7 bottom_p7 vinp vref boost track_off convert dacp_low vdd 0 dac_switch k=128
Xswitch_p6 bottom_p6 vinp vref boost track_off convert dacp_low vdd 0 dac_switch k=64
Xswitch_p5 bottom_p5 vinp vref boost track_off convert dacp_low vdd 0 dac_switch k=32
Xswitch_p4 bottom_p4 vinp vref boost track_off convert dacp_low vdd 0 dac_switch k=16
Xswitch_p3 bottom_p3 vinp vref boost track_off convert dacp_low vdd 0 dac_switch k=8
Xswitch_p2 bottom_p2 vinp vref boost track_off convert dacp_low vdd 0 dac_switch k=4
Xswitch_p1 bottom_p1 vinp vref boost track_off convert dacp_low vdd 0 dac_switch k=2
Xswitch_p0 bottom_p0 vinp vref boost track_off convert dacp_low vdd 0 dac_switch k=1
Xswitch_pd bottom_pd vinp vref boost track_off convert 0 vdd 0 dac_switch k=1
Xarray_p topp bottom_p9 bottom_p8 bottom_p7 bottom_p6 bottom_p5 bottom_p4 bottom_p3 bottom_p2 bottom_p1 bottom_p0 bottom_pd cdac
Xtop_p topp vtop sample vdd 0 top_switch
Xtop_bias vref vtop strong vdd 0 top_bias

* COMPARATOR INPUT LOAD
XMload_p vdd topp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um^2, as the input pair

.options reltol=1e-4

.control
save vinp boost track_off vdd xtop_p.gate bottom_p9 bottom_p8
+ xbootstrap.boot_top xbootstrap.boot_bottom xbootstrap.pass_gate xbootstrap.discharge
+ xbootstrap.track_on xbootstrap.follow xbootstrap.follow_b xbootstrap.bottom_gate
tran 0.2n 1.2u 0 50p

* RELEASE ORDER
* The top switch counts as open once its gate is below vdd/2, a level at which it is
* off at every corner. A bottom plate counts as disturbed once it has moved 20 mV from
* its value at the controller's edge, well above the 8 mV that the top switch's own
* edge couples through the array.
meas tran pin_before find v(vinp) at=1.05u
meas tran pin_min min v(vinp) from=1.05u to=1.11u
let vin_dip_mv = (pin_before - pin_min)*1e3
let half = vdd/2
meas tran top_open when v(xtop_p.gate)=half fall=1 from=1.05u
meas tran msb_before find v(bottom_p9) at=1.05u
meas tran next_before find v(bottom_p8) at=1.05u
let msb_move = abs(v(bottom_p9) - msb_before)
let next_move = abs(v(bottom_p8) - next_before)
meas tran msb_disturbed when msb_move=20m rise=1 from=1.05u
meas tran next_disturbed when next_move=20m rise=1 from=1.05u
let first_disturbed = min(msb_disturbed, next_disturbed)
let order_margin_ns = (first_disturbed - top_open)*1e9
meas tran msb_at_open find v(bottom_p9) when v(xtop_p.gate)=half fall=1 from=1.05u
let plate_shift_mv = abs(msb_at_open - msb_before)*1e3
echo "vin_dip_mv = $&vin_dip_mv"
echo "order_margin_ns = $&order_margin_ns"
echo "plate_shift_mv = $&plate_shift_mv"

* DEVICE VOLTAGES
* Largest magnitude over both frames of each bootstrap device's terminal pairs. Junction
* is the largest reverse bias of a source or drain against its body.
let top = v(xbootstrap.boot_top)
let bottom = v(xbootstrap.boot_bottom)
let line = v(boost)
let pass = v(xbootstrap.pass_gate)
let discharge = v(xbootstrap.discharge)
let on = v(xbootstrap.track_on)
let follow = v(xbootstrap.follow)
let follow_b = v(xbootstrap.follow_b)
let off = v(track_off)
let ground = v(xbootstrap.bottom_gate)
let supply = v(vdd)
let input = v(vinp)
let plate = v(bottom_p9)

* charge: pfet, drain top, gate line, source vdd, body top
let charge_gs = abs(line - supply)
let charge_gd = abs(line - top)
let charge_ds = abs(top - supply)
let charge_gb = abs(line - top)
let charge_junction = top - supply
* bottom: nfet, drain bottom, gate bottom_gate, source and body vss
let bottom_gs = abs(ground)
let bottom_gd = abs(ground - bottom)
let bottom_ds = abs(bottom)
let bottom_gb = abs(ground)
let bottom_junction = bottom
* connect: pfet, drain line, gate pass, source and body top
let connect_gs = abs(pass - top)
let connect_gd = abs(pass - line)
let connect_ds = abs(line - top)
let connect_gb = abs(pass - top)
let connect_junction = top - line
* follow: lvt nfet, drain bottom, gate follow, source vin, body vss
let follow_gs = abs(follow - input)
let follow_gd = abs(follow - bottom)
let follow_ds = abs(bottom - input)
let follow_gb = abs(follow)
let follow_junction = max(bottom, input)
* follow_p: pfet, drain bottom, gate follow_b, source vin, body vdd
let follow_p_gs = abs(follow_b - input)
let follow_p_gd = abs(follow_b - bottom)
let follow_p_ds = abs(bottom - input)
let follow_p_gb = abs(follow_b - supply)
let follow_p_junction = supply - min(bottom, input)
* hold: nfet, drain pass, gate line, source bottom, body vss
let hold_gs = abs(line - bottom)
let hold_gd = abs(line - pass)
let hold_ds = abs(pass - bottom)
let hold_gb = abs(line)
let hold_junction = max(pass, bottom)
* start: nfet, drain pass, gate track_on, source bottom, body vss
let start_gs = abs(on - bottom)
let start_gd = abs(on - pass)
let start_ds = abs(pass - bottom)
let start_gb = abs(on)
let start_junction = max(pass, bottom)
* release: pfet, drain pass, gate track_on, source and body vdd
let release_gs = abs(on - supply)
let release_gd = abs(on - pass)
let release_ds = abs(pass - supply)
let release_gb = abs(on - supply)
let release_junction = supply - pass
* cascode: nfet, drain line, gate vdd, source discharge, body vss
let cascode_gs = abs(supply - discharge)
let cascode_gd = abs(supply - line)
let cascode_ds = abs(line - discharge)
let cascode_gb = abs(supply)
let cascode_junction = max(line, discharge)
* discharge: nfet, drain discharge, gate track_off, source and body vss
let discharge_gs = abs(off)
let discharge_gd = abs(off - discharge)
let discharge_ds = abs(discharge)
let discharge_gb = abs(off)
let discharge_junction = discharge
* sampling nfet of the MSB: drain plate, gate line, source vin, body vss
let sampling_gs = abs(line - input)
let sampling_gd = abs(line - plate)
let sampling_ds = abs(plate - input)
let sampling_gb = abs(line)
let sampling_junction = max(plate, input)

foreach device charge bottom connect follow follow_p hold start release cascode discharge sampling
  foreach pair gs gd ds gb junction
    meas tran {$device}_{$pair}_v max {$device}_{$pair} from=0.2u to=1.2u
  end
end
foreach device charge bottom connect follow follow_p hold start release cascode discharge sampling
  foreach pair gs gd ds gb junction
    let value = {$device}_{$pair}_v
    echo "{$device}_{$pair}_v = $&value"
  end
end
meas tran boost_max max v(boost) from=0.2u to=1.2u
echo "boost_max_v = $&boost_max"
.endc

.end
