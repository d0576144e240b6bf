* OUTGAP edge chain into the ring's switch load
* ============================================================================
* timing_edge.sp    Trigger-to-run, run skew and edges, fire_b delay
* ============================================================================
.include cells/edge_chain.spice
.include cells/ring.spice
.include benches/conditions.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* line stays low and gate_b high, so only the trigger side ends the window:
* run falls a hold after fire_b rises.
.param    bias_fraction = 0.2
.csparam  half_level    = {vdd/2}
.csparam  low_level     = {0.1*vdd}
.csparam  high_level    = {0.9*vdd}

* ----------------------------------------------------------------------------
* Supply, pins and loads
* ----------------------------------------------------------------------------
Vsupply    vdd             0            {vdd}
Vtrigger   trigger_source  0            PULSE({vdd} 0 0.5n {trigger_edge/0.8} {trigger_edge/0.8} {1n-trigger_edge/0.8} 2n 2)
Rtrigger   trigger_source  trigger      {source_ohm}
Venable    enable_source   0            {vdd}
Renable    enable_source   enable       {source_ohm}
Vline      line            0            0
Vgate_b    gate_b          0            {vdd}
Vbias      bias_p          0            {bias_fraction*vdd}
Vtune      ring_tune       0            {vdd}

Xedge      trigger enable line gate_b fire_b run run_b active vdd 0  edge_chain
Xring      run run_b ring_tune bias_p carrier vdd 0                 ring

* Glitch and window-end gates on fire_b, and the core's wires
Xw_fire_b  fire_b          0            cparasitic c=45f
Xw_run     run             0            cparasitic c=6f
Xw_run_b   run_b           0            cparasitic c=6f

.control
set num_threads=1
tran 1p 4n
meas tran run_delay   trig v(trigger) val=$&half_level fall=1 targ v(run) val=$&half_level rise=1
meas tran run_b_delay trig v(trigger) val=$&half_level fall=1 targ v(run_b) val=$&half_level fall=1
meas tran run_b_fall  trig v(run_b) val=$&high_level fall=1 targ v(run_b) val=$&low_level fall=1
meas tran run_rise    trig v(run) val=$&low_level rise=1 targ v(run) val=$&high_level rise=1
meas tran run_b_rise  trig v(run_b) val=$&low_level rise=1 targ v(run_b) val=$&high_level rise=1
meas tran run_fall    trig v(run) val=$&high_level fall=1 targ v(run) val=$&low_level fall=1
meas tran skew_off    trig v(run) val=$&half_level fall=1 targ v(run_b) val=$&half_level rise=1
meas tran fire_fall   trig v(trigger) val=$&half_level fall=1 targ v(fire_b) val=$&half_level fall=1
meas tran fire_rise   trig v(trigger) val=$&half_level rise=1 targ v(fire_b) val=$&half_level rise=1
meas tran hold        trig v(fire_b) val=$&half_level rise=1 targ v(run) val=$&half_level fall=1
let skew_on = run_b_delay - run_delay
foreach name run_delay run_b_delay run_b_fall run_rise run_b_rise run_fall skew_on skew_off fire_fall fire_rise hold
  let value = 1e12 * $name
  echo "$name in ps =" $&value
end
.endc
.end
