OUTGAP pulse lines under 2 GHz, split by their source
* ============================================================================
* lines_split.sp    Pulse lines under 2 GHz, split by source
* ============================================================================
* Analysis testbench. Ideal sources replay the core's own carrier, gate and
* gate_b into copies of the output path, and the delays and slope limit
* below are analysis aids, not part of the design. The tune levels are the
* model bench's at tt and ss_cold, so the deck runs at those two corners.

.include benches/conditions.spice
.include build/extracted/outgap_nf.spice
.include buffer.spice
.include attenuator.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
.param slow_corner       = {vdd < 1.17 ? 1 : 0}
.param ring_tune_level   = {slow_corner ? 0.7650 : 0.6383}
.param glitch_tune_level = {slow_corner ? 1.1168 : 0.8284}
.param range_level       = 0
.param period            = {1 / 4.3e9}
.param settle_lead_a     = {slow_corner ? 427.8e-12 : 433.6e-12}
.param settle_lead_b     = {slow_corner ? 408.6e-12 : 432.7e-12}
.param duty_delay        = {slow_corner ? 15.6e-12 : 27.9e-12}
.param close_slew        = {slow_corner ? 1.95e9 : 3.56e9}
.param close_lead        = {slow_corner ? 108e-12 : 76e-12}
.param early_stop        = {slow_corner ? 1.40e-9 : 1.17e-9}
.param middle_zero       = {slow_corner ? 4.27e-9 : 4.045e-9}
.param middle_one        = {slow_corner ? 6.26e-9 : 6.03e-9}

* Carried into the control section as node voltages
Vclose_lead  close_lead_node  0  {close_lead}
Vhalf        half_node        0  {vdd / 2}

* ----------------------------------------------------------------------------
* Core under test, zero then one then one
* ----------------------------------------------------------------------------
Vtrigger  trigger_source  0  PWL(0 {vdd} 3n {vdd} 3.125n 0 4n 0 4.125n {vdd}
+                                5n {vdd} 5.125n 0 6n 0 6.125n {vdd})
Venable   enable_source   0  {vdd}
.include benches/fixture.spice

* ----------------------------------------------------------------------------
* Early carriers
* ----------------------------------------------------------------------------
* Two more cores on their own supplies start about two carrier periods
* before the core under test, trimmed so their carrier is in phase with it
* at the opening, the first for the one after a zero and the second for the one
* after a one. Both use the long range at the glitch floor, so their rings
* stop on their trigger's rise, set near the close of the core under test.
* The second core's first trigger is short, so it has rearmed well before
* its early start.
Vsupply_a  supply_a  0  {vdd}
Rsupply_a  supply_a  vdd_a  {supply_ohm}
Vsupply_b  supply_b  0  {vdd}
Rsupply_b  supply_b  vdd_b  {supply_ohm}
Vlong      long_range   0  {vdd}
Vfloor     floor_source 0  {glitch_floor}
Rfloor     floor_source floor_tune  {tune_ohm}

Vtrigger_a  trigger_a  0  PWL(0 {vdd} {3n - settle_lead_a} {vdd} {3.125n - settle_lead_a} 0
+                             {3n + early_stop} 0 {3.125n + early_stop} {vdd})
Vtrigger_b  trigger_b  0  PWL(0 {vdd} 3n {vdd} 3.125n 0 3.6n 0 3.725n {vdd}
+                             {5n - settle_lead_b} {vdd} {5.125n - settle_lead_b} 0
+                             {5n + early_stop} 0 {5.125n + early_stop} {vdd})
Xearly_a  trigger_a enable long_range ring_tune floor_tune rf_a vdd_a 0 outgap
Xearly_b  trigger_b enable long_range ring_tune floor_tune rf_b vdd_b 0 outgap
Xport_a   rf_a 0 port_network
Xport_b   rf_b 0 port_network

* ----------------------------------------------------------------------------
* Output path copy
* ----------------------------------------------------------------------------
.subckt output_path carrier gate gate_b rf_out vdd vss
Xbuffer  carrier drive vdd vss              buffer
Xatten   drive gate gate_b rf_out vss       attenuator
Xport    rf_out vss port_network
.ends output_path

* ----------------------------------------------------------------------------
* Replayed waveforms
* ----------------------------------------------------------------------------
Ecarrier  carrier  0  xcore.carrier  0  1
Egate     gate     0  xcore.gate     0  1
Egate_b   gate_b   0  xcore.gate_b   0  1

* Delays, each an ideal line into its own termination
Ecarrier_line  carrier_line_in  0  xcore.carrier  0  1
Tcarrier       carrier_line_in  0  carrier_late  0  z0=50 td={close_lead}
Rcarrier       carrier_late     0  50
Egate_line     gate_line_in     0  xcore.gate  0  1
Tgate          gate_line_in     0  gate_late   0  z0=50 td={close_lead}
Rgate          gate_late        0  50
Egate_b_line   gate_b_line_in   0  xcore.gate_b  0  1
Tgate_b        gate_b_line_in   0  gate_b_late   0  z0=50 td={close_lead}
Rgate_b        gate_b_late      0  50
Eduty_line     duty_line_in     0  xcore.carrier  0  1
Tduty          duty_line_in     0  carrier_duty_late  0  z0=50 td={duty_delay}
Rduty          carrier_duty_late  0  50

* Slope-limited gate fall, led by close_lead so the half-supply width stays
Bslew     0  gate_slew  I = 1e-12 * max((v(xcore.gate) - v(gate_slew)) / 1e-12, -close_slew)
Cslew     gate_slew  0  1p
Bclose    gate_close    0  V = min(v(gate_late), v(gate_slew))

Ecarrier_a  carrier_a  0  xearly_a.carrier  0  1
Ecarrier_b  carrier_b  0  xearly_b.carrier  0  1
Bduty     carrier_duty  0  V = min(v(xcore.carrier), v(carrier_duty_late))
Bfollow   gate_follow   0  V = {vdd} - v(xcore.gate)
Vfirst    first_half    0  PWL(0 1 {middle_zero} 1 {middle_zero + 1p} 0 5n 0 5.001n 1
+                             {middle_one} 1 {middle_one + 1p} 0)
Bopening  gate_opening  0  V = v(first_half) > 0.5 ? min(v(xcore.gate_b), v(gate_follow)) : v(xcore.gate_b)
Bclosing  gate_closing  0  V = v(first_half) > 0.5 ? v(xcore.gate_b) : min(v(xcore.gate_b), v(gate_follow))

* ----------------------------------------------------------------------------
* Copies
* ----------------------------------------------------------------------------
* quiet holds the carrier low and gives the feedthrough alone. settled_a and
* settled_b take the early carriers, so the DC block has settled by the
* opening. close slows the gate's fall to twice its 10-90 time at the same
* half-supply width. duty delays the carrier's rise towards 50% drive duty.
* follow drives the clamp with vdd minus gate, opening does so only in the
* first half of each window and closing only in the second.
Vsupply_c  supply_c  0  {vdd}
Xbase      carrier        gate        gate_b        rf_base       supply_c 0  output_path
Xquiet     0              gate        gate_b        rf_quiet      supply_c 0  output_path
Xsettled_a carrier_a      gate        gate_b        rf_settled_a  supply_c 0  output_path
Xsettled_b carrier_b      gate        gate_b        rf_settled_b  supply_c 0  output_path
Xclose     carrier_late   gate_close  gate_b_late   rf_close      supply_c 0  output_path
Xduty      carrier_duty   gate        gate_b        rf_duty       supply_c 0  output_path
Xfollow    carrier        gate        gate_follow   rf_follow     supply_c 0  output_path
Xopening   carrier        gate        gate_opening  rf_opening    supply_c 0  output_path
Xclosing   carrier        gate        gate_closing  rf_closing    supply_c 0  output_path

.save v(rf_out) v(xcore.gate) v(xcore.carrier) v(xearly_a.carrier) v(xearly_b.carrier)
+     v(rf_base) v(rf_quiet) v(rf_settled_a) v(rf_settled_b) v(rf_close) v(rf_duty) v(rf_follow)
+     v(rf_opening) v(rf_closing) v(carrier) v(carrier_duty)
+     v(gate_close) v(gate_follow) v(close_lead_node) v(half_node)
+     v(xbase.xatten.sw_in) v(xsettled_a.xatten.sw_in) v(xsettled_b.xatten.sw_in)
+     v(xclose.xatten.sw_in) v(xduty.xatten.sw_in) v(xfollow.xatten.sw_in)
+     v(xopening.xatten.sw_in) v(xclosing.xatten.sw_in)
+     v(xbase.drive) v(xduty.drive)

.control
set num_threads=1
tran 0.5p 7n 0 1p

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
let half = v(half_node)[0]
let period = 1 / 4.3e9
meas tran open_zero  when v(xcore.gate)=$&half rise=1
meas tran shut_zero  when v(xcore.gate)=$&half fall=1
meas tran open_one   when v(xcore.gate)=$&half rise=2
meas tran shut_one   when v(xcore.gate)=$&half fall=2
meas tran close_open when v(gate_close)=$&half rise=1
meas tran close_shut when v(gate_close)=$&half fall=1
let width_zero = shut_zero - open_zero
let width_one = shut_one - open_one
let width_close = close_shut - close_open
print width_zero width_one width_close
meas tran carrier_zero when v(xcore.carrier)=$&half rise=1 td=$&open_zero
meas tran early_zero   when v(xearly_a.carrier)=$&half rise=1 td=$&open_zero
meas tran carrier_one  when v(xcore.carrier)=$&half rise=1 td=$&open_one
meas tran early_one    when v(xearly_b.carrier)=$&half rise=1 td=$&open_one
let early_skew_zero = early_zero - carrier_zero
let early_skew_one = early_one - carrier_one
print early_skew_zero early_skew_one

* ----------------------------------------------------------------------------
* Switch input while the gate is under half supply
* ----------------------------------------------------------------------------
linearize
let low = v(xcore.gate) lt v(half_node)[0]
foreach name base settled_a settled_b duty follow opening closing close
  let sw = v(x{$name}.xatten.sw_in)
  let input_min_{$name} = vecmin(sw * low + (1 - low) * 10)
  print input_min_{$name}
end

* Carrier duty over four periods from the opening
let step = time[1] - time[0]
let first = floor(tran1.open_zero / step + 0.5)
let last = first + floor(4 * tran1.period / step + 0.5)
let above_base = v(carrier) gt v(half_node)[0]
let above_duty = v(carrier_duty) gt v(half_node)[0]
let duty_base = mean(above_base[first, last])
let duty_duty = mean(above_duty[first, last])
print duty_base duty_duty

* ----------------------------------------------------------------------------
* Lines of each slot
* ----------------------------------------------------------------------------
* One period of the 500 MHz train from each slot's start, harmonics up to
* 20 GHz. The close copy runs close_lead late, so its slots start later.
let count = floor(2e-9 / step + 0.5)
let grid = vector(count) * step
let wave_core = v(rf_out)
let wave_base = v(rf_base)
let wave_quiet = v(rf_quiet)
let wave_nofeed = v(rf_base) - v(rf_quiet)
let wave_settled_a = v(rf_settled_a)
let wave_settled_b = v(rf_settled_b)
let wave_close = v(rf_close)
let wave_duty = v(rf_duty)
let wave_follow = v(rf_follow)
let wave_opening = v(rf_opening)
let wave_closing = v(rf_closing)
let lead_core = 0
let lead_base = 0
let lead_quiet = 0
let lead_nofeed = 0
let lead_settled_a = 0
let lead_settled_b = 0
let lead_close = floor(v(close_lead_node)[0] / step + 0.5)
let lead_duty = 0
let lead_follow = 0
let lead_opening = 0
let lead_closing = 0
foreach name core base quiet nofeed settled_a settled_b close duty follow opening closing
  foreach slot 3 5
    let first = floor($slot * 1e-9 / step + 0.5) + lead_{$name}
    let piece = wave_{$name}[first, first + count - 1]
    let power = vector(41) * 0
    let k = 0
    while k le 40
      let re = mean(piece * cos(2 * pi * k * grid / 2e-9))
      let im = mean(piece * sin(2 * pi * k * grid / 2e-9))
      let power[k] = 2 * (re^2 + im^2)
      let k = k + 1
    end
    let power[0] = power[0] / 2
    let top_{$name}_{$slot} = vecmax(power)
    let {$name}_{$slot}_l05 = 10 * log10(power[1] / top_{$name}_{$slot})
    let {$name}_{$slot}_l10 = 10 * log10(power[2] / top_{$name}_{$slot})
    let {$name}_{$slot}_l15 = 10 * log10(power[3] / top_{$name}_{$slot})
    let {$name}_{$slot}_rej = 10 * log10(top_{$name}_{$slot} / vecmax(power[0,3]))
    print {$name}_{$slot}_l05 {$name}_{$slot}_l10 {$name}_{$slot}_l15 {$name}_{$slot}_rej
  end
end

* Feedthrough against the base copy's highest line
foreach slot 3 5
  let quiet_{$slot}_l15_base = quiet_{$slot}_l15 + 10 * log10(top_quiet_{$slot} / top_base_{$slot})
  print quiet_{$slot}_l15_base
end
.endc
.end
