* OUTGAP window timing of the whole core at one corner
* ============================================================================
* timing_core.sp    Run, pre-roll, window and glitch timing
* ============================================================================
.include cells/outgap.spice
.include benches/conditions.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* The deck sees the corner only through vdd and the temperature, so the
* tune sources read both. ring_tune gives 4.3 GHz, the long glitch setting
* about 900 ps, each from a sweep at that corner.
.csparam half_level     = {vdd/2}
.csparam low_level      = {vdd/10}
.csparam high_level     = {0.9*vdd}
.csparam vdd_level      = {vdd}
.csparam carrier_cycle  = {1/4.3e9}
.param   glitch_mode    = 0
.param   range_level    = {vdd}
.param   trigger_held   = 0

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------
Vsupply    supply          0            {vdd}
Rsupply    supply          vdd          {supply_ohm}

Vtrain     train_wave      0            PULSE({vdd} 0 1n {trigger_edge/0.8} {trigger_edge/0.8} {1n-trigger_edge/0.8} 2n 4)
Vheld      held_wave       0            PULSE({vdd} 0 1n {trigger_edge/0.8} {trigger_edge/0.8} 7n 20n 1)
Btrigger   trigger_source  0            V = {trigger_held} > 0.5 ? v(held_wave) : v(train_wave)
Rtrigger   trigger_source  trigger      {source_ohm}
Venable    enable_source   0            {vdd}
Renable    enable_source   enable       {source_ohm}
Vrange     range_source    0            {range_level}
Rrange     range_source    range        {source_ohm}

* Bench-only sources; the tune sources pick the corner's setting from vdd
* and temper
Bring      ring_source     0            V = {vdd} > 1.23 ? 0.505 : ({vdd} < 1.17 ? (temper > 35 ? 0.79 : 0.81) : 0.645)
Rring      ring_source     ring_tune    {tune_ohm}
Bglitch    glitch_source   0            V = {glitch_mode} < 0.5 ? {vdd} : ({glitch_mode} > 1.5 ? {glitch_floor} : ({vdd} > 1.23 ? 0.68 : ({vdd} < 1.17 ? (temper > 35 ? 0.885 : 0.91) : 0.79)))
Rglitch    glitch_source   glitch_tune  {tune_ohm}

Xcore      trigger enable range ring_tune glitch_tune rf_out vdd 0 outgap
Xport      rf_out 0 port_network

.control
set num_threads=1

* ----------------------------------------------------------------------------
* 500 MHz train, long range, glitch_tune at vdd and near 900 ps
* ----------------------------------------------------------------------------
foreach mode 0 1
  alterparam glitch_mode = $mode
  reset
  tran 1p 9.5n
  echo "train: glitch_setting = $mode (0 at vdd, 1 near 900 ps)"

  foreach k 1 2 3 4
    let run_delay = -1
    let skew_on = -1
    let skew_off = -1
    let fall_edge = -1
    let rise_edge = -1
    let glitch = -1
    let t_return = -1
    let t_run = -1
    let t_open = -1
    let t_drive = -1
    let t_carrier = -1
    let step = -1
    meas tran run_delay trig v(trigger) val=$&half_level fall=$k targ v(xcore.run) val=$&half_level rise=$k
    meas tran skew_on trig v(xcore.run) val=$&half_level rise=$k targ v(xcore.run_b) val=$&half_level fall=$k
    meas tran skew_off trig v(xcore.run) val=$&half_level fall=$k targ v(xcore.run_b) val=$&half_level rise=$k
    meas tran fall_edge trig v(xcore.run_b) val=$&high_level fall=$k targ v(xcore.run_b) val=$&low_level fall=$k
    meas tran rise_edge trig v(xcore.run_b) val=$&low_level rise=$k targ v(xcore.run_b) val=$&high_level rise=$k
    meas tran glitch trig v(xcore.gate) val=$&half_level rise=$k targ v(xcore.gate) val=$&half_level fall=$k
    meas tran t_return trig v(xcore.fire_b) val=$&half_level rise=$k targ v(xcore.line) val=$&half_level fall=$k
    meas tran t_run when v(xcore.run)=$&half_level rise=$k
    meas tran t_open when v(xcore.gate)=0.45 rise=$k
    meas tran drive_rest find v(xcore.drive) at=$&t_run
    let drive_moved = drive_rest + low_level
    meas tran t_drive when v(xcore.drive)=$&drive_moved rise=1 from=$&t_run
    meas tran t_carrier when v(xcore.carrier)=$&half_level rise=1 from=$&t_run
    let t_shut = t_open + carrier_cycle
    meas tran step avg v(xcore.xatten.sw_in) from=$&t_open to=$&t_shut
    let run_delay_ps = 1e12 * run_delay
    let skew_on_ps = 1e12 * skew_on
    let skew_off_ps = 1e12 * skew_off
    let fall_edge_ps = 1e12 * fall_edge
    let rise_edge_ps = 1e12 * rise_edge
    let pre_roll_ps = 1e12 * (t_open - t_drive)
    let pre_carrier_ps = 1e12 * (t_open - t_carrier)
    let step_mv = 1e3 * step
    let glitch_ps = 1e12 * glitch
    let t_return_ps = 1e12 * t_return
    echo "pulse $k: run_delay_ps =" $&run_delay_ps "skew_on_ps =" $&skew_on_ps "skew_off_ps =" $&skew_off_ps
    echo "pulse $k: run_b_fall_ps =" $&fall_edge_ps "run_b_rise_ps =" $&rise_edge_ps
    echo "pulse $k: pre_roll_ps =" $&pre_roll_ps "pre_carrier_ps =" $&pre_carrier_ps "drive_rest_v =" $&drive_rest
    echo "pulse $k: step_mv =" $&step_mv
    echo "pulse $k: glitch_ps =" $&glitch_ps "t_return_ps =" $&t_return_ps
  end

  foreach k 1 2 3
    let margin = -1
    let next = $k + 1
    meas tran margin trig v(xcore.run) val=$&half_level fall=$k targ v(trigger) val=$&half_level fall=$&next
    let margin_ps = 1e12 * margin
    echo "pulse $k: run_fall_to_next_trigger_ps =" $&margin_ps
  end

  let low_input = v(xcore.xatten.sw_in) + 10 * (v(xcore.gate) gt half_level)
  let gate_input = abs(v(xcore.gate) - v(xcore.xatten.sw_in))
  let gate_output = abs(v(xcore.gate) - v(rf_out))
  meas tran input_min_v min low_input from=1n
  meas tran stress_input_v max gate_input from=1n
  meas tran stress_output_v max gate_output from=1n
  meas tran stress_bulk_v max v(xcore.gate) from=1n
end

* ----------------------------------------------------------------------------
* Glitch ends, one trigger held low 7 ns
* ----------------------------------------------------------------------------
alterparam trigger_held = 1
foreach range 0 1
  foreach mode 0 2
    alterparam range_level = $range
    alterparam glitch_mode = $mode
    reset
    if $range > 0
      alterparam range_level = $&vdd_level
      reset
    end
    tran 2p 9.3n
    let glitch = -1
    let t_line = -1
    let t_fire = -1
    meas tran glitch trig v(xcore.gate) val=$&half_level rise=1 targ v(xcore.gate) val=$&half_level fall=1
    meas tran t_line when v(xcore.line)=$&half_level rise=1
    meas tran t_fire when v(xcore.fire_b)=$&half_level rise=1
    let glitch_ps = 1e12 * glitch
    let line_lead_ps = 1e12 * (t_fire - t_line)
    echo "range $range, glitch setting $mode (0 at vdd, 2 at the floor): glitch_ps =" $&glitch_ps "line_lead_ps =" $&line_lead_ps
  end
end
.endc
.end
