* OUTGAP glitch duration over range and glitch tune
* ============================================================================
* glitch.sp    Glitch width at both ranges and both tune ends
* ============================================================================
.include cells/outgap.spice
.include benches/conditions.spice

* Pins
.csparam vdd_level   = {vdd}
.csparam floor_level = {glitch_floor}
.param range_level       = 0
.param ring_tune_level   = {vdd}
.param glitch_tune_level = {vdd}

* Trigger low for 8 ns, longer than the longest glitch at ss_cold
Vtrigger trigger_source 0 PWL(0 {vdd} 1n {vdd} 1.125n 0 9n 0 9.125n {vdd})
Venable  enable_source  0 {vdd}
.include benches/fixture.spice

.control
set wr_vecnames
set wr_singlescale

* short, fast
alterparam range_level = 0
alterparam glitch_tune_level = $&vdd_level
reset
tran 2p 9.5n
wrdata glitch_short_fast.txt v(xcore.gate) v(xcore.line) v(xcore.fire_b)
destroy all

* short, slow
alterparam range_level = 0
alterparam glitch_tune_level = $&floor_level
reset
tran 2p 9.5n
wrdata glitch_short_slow.txt v(xcore.gate) v(xcore.line) v(xcore.fire_b)
destroy all

* long, fast
alterparam range_level = $&vdd_level
alterparam glitch_tune_level = $&vdd_level
reset
tran 2p 9.5n
wrdata glitch_long_fast.txt v(xcore.gate) v(xcore.line) v(xcore.fire_b)
destroy all

* long, slow
alterparam range_level = $&vdd_level
alterparam glitch_tune_level = $&floor_level
reset
tran 2p 9.5n
wrdata glitch_long_slow.txt v(xcore.gate) v(xcore.line) v(xcore.fire_b)
destroy all
.endc
.end
