* OUTGAP standby current and wake-up
* ============================================================================
* standby.sp    Standby supply current and the first pulses after it
* ============================================================================
.include cells/outgap.spice
.include benches/conditions.spice

* Pins
.csparam vdd_level = {vdd}
.param range_level       = 0
.param ring_tune_level   = {vdd}
.param glitch_tune_level = {vdd}
.param trigger_level     = {vdd}
.param wake_level        = 0

* Held trigger, or the wake-up train when wake_level is 1
.param wake_start  = 2n
.param first       = {wake_start + wake_time}
.param edge        = {trigger_edge/0.8}
.csparam wake_stop = {wake_start+wake_time+8.5n}
Vtrigger trigger_source 0 PWL(0 {trigger_level} {first} {trigger_level}
+ {first+edge} {trigger_level*(1-wake_level)} {first+1n} {trigger_level*(1-wake_level)}
+ {first+1n+edge} {trigger_level} {first+2n} {trigger_level}
+ {first+2n+edge} {trigger_level*(1-wake_level)} {first+3n} {trigger_level*(1-wake_level)}
+ {first+3n+edge} {trigger_level} {first+4n} {trigger_level}
+ {first+4n+edge} {trigger_level*(1-wake_level)} {first+5n} {trigger_level*(1-wake_level)}
+ {first+5n+edge} {trigger_level} {first+6n} {trigger_level}
+ {first+6n+edge} {trigger_level*(1-wake_level)} {first+7n} {trigger_level*(1-wake_level)}
+ {first+7n+edge} {trigger_level})

* Enable rises at wake_start and falls inside the third window
Venable  enable_source  0 PWL(0 0 {wake_start} 0 {wake_start+edge} {vdd*wake_level}
+ {first+4.55n} {vdd*wake_level} {first+4.55n+edge} 0)
.include benches/fixture.spice

.control
set wr_vecnames
set wr_singlescale

* trigger held high
alterparam trigger_level = $&vdd_level
alterparam wake_level = 0
reset
tran 100p 200n
wrdata standby_high.txt i(vsupply)
destroy all

* trigger held low
alterparam trigger_level = 0
alterparam wake_level = 0
reset
tran 100p 200n
wrdata standby_low.txt i(vsupply)
destroy all

* wake-up train
alterparam trigger_level = $&vdd_level
alterparam wake_level = 1
reset
tran 2p $&wake_stop
wrdata standby_wake.txt v(rf_out) v(xcore.run)
destroy all
.endc
.end
