* OUTGAP standby current with trigger held high and held low
* ============================================================================
* standby.sp    Standby supply current, enable low
* ============================================================================
.include cells/outgap.spice
.include benches/conditions.spice

* Pins
.csparam vdd_level = {vdd}
.param enable_level      = 0
.param range_level       = 0
.param ring_tune_level   = {vdd}
.param glitch_tune_level = {vdd}
.param trigger_level     = {vdd}

Vtrigger trigger_source 0 {trigger_level}
.include benches/fixture.spice

.control
set wr_vecnames
set wr_singlescale

* high
alterparam trigger_level = $&vdd_level
reset
tran 100p 200n
wrdata standby_high.txt i(vsupply)
destroy all

* low
alterparam trigger_level = 0
reset
tran 100p 200n
wrdata standby_low.txt i(vsupply)
destroy all
.endc
.end
