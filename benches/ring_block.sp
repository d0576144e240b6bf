* OUTGAP ring and buffer block, carrier path
* ============================================================================
* ring_block.sp    Ring and buffer tops, floor, start-up and swing
* ============================================================================
.include cells/ring.spice
.include cells/buffer.spice
.include cells/attenuator.spice
.include benches/conditions.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
.csparam vdd_level       = {vdd}
.csparam floor_level     = 0.525
.csparam target_ghz      = 4.3
.param   ring_tune_level = {vdd}
.param   bias_fraction   = 0.2
.param   start_time      = 0.1n
.param   stop_time       = 3.0n
.param   gate_time       = 1.0n
.param   run_edge        = 30p
.param   run_skew        = 5p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Ring, buffer and the bias model's capacitor each have their own source, so
* the ring current excludes the bias recharge after a burst.
Vring       vdd_ring      0             {vdd}
Vbuffer     vdd_buffer    0             {vdd}
Vreference  vdd_bias      0             {vdd}

* ----------------------------------------------------------------------------
* bias_p, as the divider
* ----------------------------------------------------------------------------
Vbias       bias_source   0             {bias_fraction*vdd}
Rbias       bias_source   bias_p        2k
Cbias       bias_p        vdd_bias      2p

* ----------------------------------------------------------------------------
* Run pair and ring_tune
* ----------------------------------------------------------------------------
Vrun        run_source    0             PULSE(0 {vdd} {start_time} {run_edge} {run_edge} {stop_time-start_time} 20n)
Rrun        run_source    run           20
Vrun_b      run_b_source  0             PULSE({vdd} 0 {start_time+run_skew} {run_edge} {run_edge} {stop_time-start_time} 20n)
Rrun_b      run_b_source  run_b         20
Vtune       ring_tune     0             {ring_tune_level}

* ----------------------------------------------------------------------------
* Carrier path and port
* ----------------------------------------------------------------------------
* gate rises 50 ps before gate_b falls, the order the glitch block keeps.
Vgate       gate          0             PWL(0 0 {gate_time} 0 {gate_time+50p} {vdd})
Vgate_b     gate_b        0             PWL(0 {vdd} {gate_time+50p} {vdd} {gate_time+100p} 0)
Xring       run run_b ring_tune bias_p carrier vdd_ring 0 ring
Xbuffer     carrier drive vdd_buffer 0 buffer
Xatten      drive gate gate_b rf_out 0 attenuator
Xport       rf_out 0 port_network

.control
set num_threads=1
let half   = vdd_level/2
let settle = 0.2e-9

* ----------------------------------------------------------------------------
* Top and floor
* ----------------------------------------------------------------------------
* top, ring_tune = vdd
alterparam gate_time = 100n
alterparam ring_tune_level = $&vdd_level
reset
tran 1p 2.4n 0 1p
let t_gate = 0
let t_first = 0
let t_rise3 = 0
let t_rise7 = 0
meas tran t_gate  when v(run_b)=$&half fall=1
meas tran t_first when v(carrier)=$&half rise=1
meas tran t_rise3 when v(carrier)=$&half rise=3
meas tran t_rise7 when v(carrier)=$&half rise=7
let top_ghz = 4e-9/(t_rise7 - t_rise3)
let top_first_ps = (t_first - t_gate)*1e12
echo "top_ghz = $&top_ghz"
echo "top_first_edge_ps = $&top_first_ps"
destroy all

* top with bias_p at a quarter of vdd
alterparam bias_fraction = 0.25
reset
tran 1p 2.4n 0 1p
let t_rise3 = 0
let t_rise7 = 0
meas tran t_rise3 when v(carrier)=$&half rise=3
meas tran t_rise7 when v(carrier)=$&half rise=7
let top_quarter_ghz = 4e-9/(t_rise7 - t_rise3)
echo "top_bias_quarter_ghz = $&top_quarter_ghz"
destroy all
alterparam bias_fraction = 0.2

* floor, a 4.4 ns burst so ss_cold shows its second period
alterparam ring_tune_level = $&floor_level
alterparam stop_time = 4.5n
reset
tran 1p 4.6n 0 1p
let t_gate = 0
let t_rise2 = 0
let t_rise3 = 0
let t_fall2 = 0
meas tran t_gate  when v(run_b)=$&half fall=1
meas tran t_rise2 when v(carrier)=$&half rise=2
meas tran t_rise3 when v(carrier)=$&half rise=3
meas tran t_fall2 when v(carrier)=$&half fall=2
let floor_ghz = 1e-9/(t_rise3 - t_rise2)
let fourth_edge_ns = (t_fall2 - t_gate)*1e9
echo "floor_v = $&floor_level"
echo "floor_ghz = $&floor_ghz"
echo "floor_fourth_edge_ns = $&fourth_edge_ns"
destroy all
alterparam stop_time = 3.0n

* ----------------------------------------------------------------------------
* ring_tune for the target, by bisection
* ----------------------------------------------------------------------------
let tune_low  = floor_level
let tune_high = vdd_level
let step = 0
while step < 8
  let tune_mid = (tune_low + tune_high)/2
  alterparam ring_tune_level = $&tune_mid
  reset
  tran 1p 2.0n 0 1p
  let t_rise2 = 0
  let t_rise4 = 10
  meas tran t_rise2 when v(carrier)=$&half rise=2
  meas tran t_rise4 when v(carrier)=$&half rise=4
  let mid_ghz = 2e-9/(t_rise4 - t_rise2)
  if mid_ghz > target_ghz
    let tune_high = tune_mid
  else
    let tune_low = tune_mid
  end
  destroy all
  let step = step + 1
end
let tune_target = (tune_low + tune_high)/2
echo "tune_for_target_v = $&tune_target"

* ----------------------------------------------------------------------------
* Target, switch off and clamp on
* ----------------------------------------------------------------------------
alterparam ring_tune_level = $&tune_target
reset
tran 1p 3.4n 0 1p
let t_gate = 0
let t_stop = 0
let t_first = 0
let t_rise3 = 0
let t_rise7 = 0
let t_rise11 = 0
meas tran t_gate  when v(run_b)=$&half fall=1
meas tran t_stop  when v(run_b)=$&half rise=1
meas tran t_first when v(carrier)=$&half rise=1
meas tran t_rise3 when v(carrier)=$&half rise=3
meas tran t_rise7 when v(carrier)=$&half rise=7
meas tran t_rise11 when v(carrier)=$&half rise=11
let period = (t_rise7 - t_rise3)/4
let target_measured_ghz = 1e-9/period
let first_ps = (t_first - t_gate)*1e12
echo "target_ghz = $&target_measured_ghz"
echo "first_edge_ps = $&first_ps"

* settled swing, one period ending half a period before the stop
let window_end   = t_stop - period/2
let window_start = window_end - period
meas tran drive_settled pp v(drive) from=$&window_start to=$&window_end
meas tran drive_held find v(drive) at=$&t_gate
let startup_level = drive_held + 0.9*drive_settled
let t_startup = 10
meas tran t_startup when v(drive)=$&startup_level rise=1
let startup_ps = (t_startup - t_gate)*1e12
echo "drive_settled_clamp_vpp = $&drive_settled"
echo "startup_ps = $&startup_ps"

* currents over four periods, once the DC block has charged
meas tran ring_current   avg i(vring)   from=$&t_rise7 to=$&t_rise11
meas tran buffer_current avg i(vbuffer) from=$&t_rise7 to=$&t_rise11
meas tran tune_current   avg i(vtune)   from=$&t_rise7 to=$&t_rise11
let ring_ma   = -ring_current*1e3
let buffer_ma = -buffer_current*1e3
let tune_ua   = abs(tune_current)*1e6
echo "ring_ma = $&ring_ma"
echo "buffer_ma = $&buffer_ma"
echo "ring_tune_running_ua = $&tune_ua"

* run_b load, from the charge of its falling edge
let edge_start = t_gate - 0.1e-9
let edge_end   = t_gate + 0.2e-9
meas tran run_b_charge integ i(vrun_b) from=$&edge_start to=$&edge_end
let run_b_pf = abs(run_b_charge)/vdd_level*1e12
echo "run_b_load_pf = $&run_b_pf"

* stopped state after the burst
meas tran stop_carrier find v(carrier)    at=3.4e-9
meas tran stop_n1      find v(xring.n1)   at=3.4e-9
meas tran stop_n2      find v(xring.n2)   at=3.4e-9
echo "stopped_carrier_v = $&stop_carrier"
echo "stopped_n1_v = $&stop_n1"
echo "stopped_n2_v = $&stop_n2"
destroy all

* ----------------------------------------------------------------------------
* Target, switch on
* ----------------------------------------------------------------------------
alterparam gate_time = 1.0n
reset
tran 1p 3.4n 0 1p
let t_stop = 0
let t_rise3 = 0
let t_rise7 = 0
meas tran t_stop  when v(run_b)=$&half rise=1
meas tran t_rise3 when v(carrier)=$&half rise=3
meas tran t_rise7 when v(carrier)=$&half rise=7
let period = (t_rise7 - t_rise3)/4
let window_end   = t_stop - period/2
let window_start = window_end - period
meas tran drive_swing pp v(drive)  from=$&window_start to=$&window_end
meas tran rf_swing    pp v(rf_out) from=$&window_start to=$&window_end
echo "drive_switch_vpp = $&drive_swing"
echo "rf_out_vpp = $&rf_swing"
destroy all

* ----------------------------------------------------------------------------
* Stopped current
* ----------------------------------------------------------------------------
* The ring never starts here, so the transient holds the stopped state from
* its operating point.
alterparam gate_time = 100n
alterparam start_time = 100n
alterparam ring_tune_level = $&floor_level
reset
tran 1p 2n 0 1p
meas tran stop_ring   avg i(vring)   from=1n to=2n
meas tran stop_buffer avg i(vbuffer) from=1n to=2n
meas tran stop_tune   avg i(vtune)   from=1n to=2n
let stop_ring_na   = -stop_ring*1e9
let stop_buffer_na = -stop_buffer*1e9
let stop_tune_na   = abs(stop_tune)*1e9
echo "stopped_ring_na = $&stop_ring_na"
echo "stopped_buffer_na = $&stop_buffer_na"
echo "ring_tune_stopped_na = $&stop_tune_na"
.endc
.end
