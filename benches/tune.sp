* OUTGAP carrier spectral peak over range and ring tune
* ============================================================================
* tune.sp    Spectral peak at both ranges and both ring tune ends
* ============================================================================
.include cells/outgap.spice
.include benches/conditions.spice

* Pins
.csparam vdd_level   = {vdd}
.csparam floor_level = {tune_floor}
.param enable_level      = {vdd}
.param range_level       = 0
.param ring_tune_level   = {vdd}
.param glitch_tune_level = {tune_floor}

* One pulse, with the longest glitch of each range. At glitch_tune = vdd the
* window passes about one carrier cycle, short of the four that a tuning
* figure needs.
Vtrigger trigger_source 0 PWL(0 {vdd} 1n {vdd} 1.125n 0 3.5n 0 3.625n {vdd})
.include benches/fixture.spice

.control
set wr_vecnames
set wr_singlescale

* short, low
alterparam range_level = 0
alterparam ring_tune_level = $&floor_level
reset
tran 1p 4.5n
wrdata tune_short_low.txt v(rf_out)
destroy all

* short, high
alterparam range_level = 0
alterparam ring_tune_level = $&vdd_level
reset
tran 1p 4.5n
wrdata tune_short_high.txt v(rf_out)
destroy all

* long, low
alterparam range_level = $&vdd_level
alterparam ring_tune_level = $&floor_level
reset
tran 1p 4.5n
wrdata tune_long_low.txt v(rf_out)
destroy all

* long, high
alterparam range_level = $&vdd_level
alterparam ring_tune_level = $&vdd_level
reset
tran 1p 4.5n
wrdata tune_long_high.txt v(rf_out)
destroy all
.endc
.end
