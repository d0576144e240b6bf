* OUTGAP standby current, wake-up pulse and enable fall inside a window
* ============================================================================
* timing_standby.sp    Standby, wake-up and enable timing of the core
* ============================================================================
.include cells/outgap.spice
.include benches/conditions.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* case 0 and 1 hold enable low for 200 ns with trigger high and low. Case 2
* raises enable at 1 ns and fires one trigger a wake-up time later. Case 3
* drops enable 0.4 ns into the first of three windows, case 4 keeps it high.
.csparam half_level  = {vdd/2}
.param   bench_case  = 0
.param   wake        = 100n

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------
Vsupply    supply          0            {vdd}
Rsupply    supply          vdd          {supply_ohm}

* Bench-only sources; each case picks its waveform
Vhigh      high_wave       0            {vdd}
Vwake      wake_wave       0            PULSE({vdd} 0 {1n+wake} {trigger_edge/0.8} {trigger_edge/0.8} 1n 1 1)
Vtrain     train_wave      0            PULSE({vdd} 0 1n {trigger_edge/0.8} {trigger_edge/0.8} {1n-trigger_edge/0.8} 2n 3)
Vrise      rise_wave       0            PULSE(0 {vdd} 1n {trigger_edge/0.8} {trigger_edge/0.8} 1 2 1)
Vdrop      drop_wave       0            PULSE({vdd} 0 1.4n {trigger_edge/0.8} {trigger_edge/0.8} 1 2 1)
Btrigger   trigger_source  0            V = {bench_case} < 0.5 ? v(high_wave) : ({bench_case} < 1.5 ? 0 : ({bench_case} < 2.5 ? v(wake_wave) : v(train_wave)))
Benable    enable_source   0            V = {bench_case} < 1.5 ? 0 : ({bench_case} < 2.5 ? v(rise_wave) : ({bench_case} < 3.5 ? v(drop_wave) : v(high_wave)))
Rtrigger   trigger_source  trigger      {source_ohm}
Renable    enable_source   enable       {source_ohm}
Vrange     range_source    0            {vdd}
Rrange     range_source    range        {source_ohm}
Bring      ring_source     0            V = {vdd} > 1.23 ? 0.505 : ({vdd} < 1.17 ? (temper > 35 ? 0.79 : 0.81) : 0.645)
Rring      ring_source     ring_tune    {tune_ohm}
Bglitch    glitch_source   0            V = {vdd} > 1.23 ? 0.68 : ({vdd} < 1.17 ? (temper > 35 ? 0.885 : 0.91) : 0.79)
Rglitch    glitch_source   glitch_tune  {tune_ohm}

Xcore      trigger enable range ring_tune glitch_tune rf_out vdd 0 outgap
Xport      rf_out 0 port_network

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Standby, trigger held high and held low
* ----------------------------------------------------------------------------
foreach case 0 1
  alterparam bench_case = $case
  reset
  tran 100p 200n
  meas tran supply_current avg i(vsupply) from=100n to=200n
  let standby_ua = -1e6 * supply_current
  echo "case $case (0 trigger high, 1 trigger low): standby_ua =" $&standby_ua
end

* ----------------------------------------------------------------------------
* Wake-up pulse
* ----------------------------------------------------------------------------
alterparam bench_case = 2
reset
tran 2p 104n
let run_delay = -1
let glitch = -1
let run_fall = -1
let carrier_edges = -1
meas tran run_delay trig v(trigger) val=$&half_level fall=1 targ v(xcore.run) val=$&half_level rise=1
meas tran glitch trig v(xcore.gate) val=$&half_level rise=1 targ v(xcore.gate) val=$&half_level fall=1
meas tran run_fall trig v(trigger) val=$&half_level fall=1 targ v(xcore.run) val=$&half_level fall=1
meas tran bias_p_v find v(xcore.bias_p) at=101n
let run_delay_ps = 1e12 * run_delay
let glitch_ps = 1e12 * glitch
let run_fall_ps = 1e12 * run_fall
echo "wake-up: run_delay_ps =" $&run_delay_ps "glitch_ps =" $&glitch_ps "run_fall_ps =" $&run_fall_ps

* ----------------------------------------------------------------------------
* Enable fall inside a window, against enable held high
* ----------------------------------------------------------------------------
foreach case 3 4
  alterparam bench_case = $case
  reset
  tran 2p 7n
  let glitch = -1
  let run_fall = -1
  let run_starts = -1
  meas tran glitch trig v(xcore.gate) val=$&half_level rise=1 targ v(xcore.gate) val=$&half_level fall=1
  meas tran run_fall trig v(trigger) val=$&half_level fall=1 targ v(xcore.run) val=$&half_level fall=1
  meas tran run_high integ v(xcore.run) from=3n to=7n
  let low_input = v(xcore.xatten.sw_in) + 10 * (v(xcore.gate) gt half_level)
  meas tran input_min_v min low_input from=1n
  meas tran later_run_max_v max v(xcore.run) from=3n to=7n
  let glitch_ps = 1e12 * glitch
  let run_fall_ps = 1e12 * run_fall
  let later_run_ps = 1e12 * run_high / $&half_level / 2
  echo "case $case (3 enable falls in the window, 4 held high): glitch_ps =" $&glitch_ps "run_fall_ps =" $&run_fall_ps "later_run_ps =" $&later_run_ps
end
.endc
.end
