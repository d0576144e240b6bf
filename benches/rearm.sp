* OUTGAP run re-arm delay at 500 MHz, long range, longest glitch
* ============================================================================
* rearm.sp    Trigger fall to run rise, 500 MHz train
* ============================================================================
.include cells/outgap.spice
.include benches/conditions.spice

* Pins
.param enable_level      = {vdd}
.param range_level       = {vdd}
.param ring_tune_level   = {tune_floor}
.param glitch_tune_level = {tune_floor}

* Six pulses at 500 MHz, trigger low half the period
Vtrigger trigger_source 0 PULSE({vdd} 0 1n {trigger_edge/0.8} {trigger_edge/0.8} {1n-trigger_edge/0.8} 2n 6)
.include benches/fixture.spice

.control
set wr_vecnames
set wr_singlescale
tran 1p 13n
wrdata rearm.txt v(trigger) v(xcore.run) v(xcore.gate)
.endc
.end
