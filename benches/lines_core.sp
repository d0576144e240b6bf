OUTGAP pulse lines under 2 GHz and clamp timing on the core
* ============================================================================
* lines_core.sp    Core pulse lines and clamp timing
* ============================================================================
* Analysis testbench at the tune levels of lines_split.sp, so it runs at tt
* and ss_cold. It fires a zero, a one and a one and prints the clamp's
* release and return against gate at half supply.

.include benches/conditions.spice
.include build/extracted/outgap_nf.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
.param slow_corner       = {vdd < 1.17 ? 1 : 0}
.param ring_tune_level   = {slow_corner ? 0.7650 : 0.6383}
.param glitch_tune_level = {slow_corner ? 1.1168 : 0.8284}
.param range_level       = 0
Vhalf     half_node       0  {vdd / 2}

* ----------------------------------------------------------------------------
* Core, zero then one then one
* ----------------------------------------------------------------------------
Vtrigger  trigger_source  0  PWL(0 {vdd} 3n {vdd} 3.125n 0 4n 0 4.125n {vdd}
+                                5n {vdd} 5.125n 0 6n 0 6.125n {vdd})
Venable   enable_source   0  {vdd}
.include benches/fixture.spice

.save v(rf_out) v(xcore.gate) v(xcore.gate_b) v(xcore.xatten_sw_in) v(half_node)

.control
set num_threads=1
tran 0.5p 7n 0 1p

* ----------------------------------------------------------------------------
* Clamp timing
* ----------------------------------------------------------------------------
let half = v(half_node)[0]
meas tran open_zero  when v(xcore.gate)=$&half rise=1
meas tran shut_zero  when v(xcore.gate)=$&half fall=1
meas tran open_one   when v(xcore.gate)=$&half rise=2
meas tran shut_one   when v(xcore.gate)=$&half fall=2
meas tran free_zero  when v(xcore.gate_b)=$&half fall=1 td=2.5n
meas tran hold_zero  when v(xcore.gate_b)=$&half rise=1 td=3.2n
meas tran free_one   when v(xcore.gate_b)=$&half fall=1 td=4.5n
meas tran hold_one   when v(xcore.gate_b)=$&half rise=1 td=5.2n
let width_zero_ps = 1e12 * (shut_zero - open_zero)
let width_one_ps = 1e12 * (shut_one - open_one)
let release_zero_ps = 1e12 * (free_zero - open_zero)
let release_one_ps = 1e12 * (free_one - open_one)
let lead_zero_ps = 1e12 * (shut_zero - hold_zero)
let lead_one_ps = 1e12 * (shut_one - hold_one)
print width_zero_ps width_one_ps release_zero_ps release_one_ps lead_zero_ps lead_one_ps

* ----------------------------------------------------------------------------
* Switch input
* ----------------------------------------------------------------------------
linearize
let low = v(xcore.gate) lt v(half_node)[0]
let sw = v(xcore.xatten_sw_in)
let input_min = vecmin(sw * low + (1 - low) * 10)
print input_min

* Mean over the first carrier period after gate passes 0.45 V
let step = time[1] - time[0]
let period_count = floor(1 / 4.3e9 / step + 0.5)
meas tran step_start_zero when v(xcore.gate)=0.45 rise=1
meas tran step_start_one  when v(xcore.gate)=0.45 rise=2
let first = floor(step_start_zero / step + 0.5)
let step_zero_mv = 1000 * mean(sw[first, first + period_count - 1])
let first = floor(step_start_one / step + 0.5)
let step_one_mv = 1000 * mean(sw[first, first + period_count - 1])
print step_zero_mv step_one_mv

* ----------------------------------------------------------------------------
* Lines of each slot
* ----------------------------------------------------------------------------
* One period of the 500 MHz train from each slot's start, harmonics up to
* 20 GHz, each line in dB under the slot's highest line.
let count = floor(2e-9 / step + 0.5)
let grid = vector(count) * step
let wave = v(rf_out)
foreach slot 3 5
  let first = floor($slot * 1e-9 / step + 0.5)
  let piece = wave[first, first + count - 1]
  let power = vector(41) * 0
  let k = 0
  while k le 40
    let re = mean(piece * cos(2 * pi * k * grid / 2e-9))
    let im = mean(piece * sin(2 * pi * k * grid / 2e-9))
    let power[k] = 2 * (re^2 + im^2)
    let k = k + 1
  end
  let power[0] = power[0] / 2
  let top = vecmax(power)
  let l05_{$slot} = 10 * log10(power[1] / top)
  let l10_{$slot} = 10 * log10(power[2] / top)
  let l15_{$slot} = 10 * log10(power[3] / top)
  print l05_{$slot} l10_{$slot} l15_{$slot}
end
.endc
.end
