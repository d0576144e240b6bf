* OUTGAP standby current, trigger held high
* ============================================================================
* idle.sp    Supply current with enable low and trigger high
* ============================================================================
.include cells/outgap.spice
.include benches/conditions.spice

* Pins
.param range_level       = 0
.param ring_tune_level   = {vdd}
.param glitch_tune_level = {vdd}

Vtrigger trigger_source 0 {vdd}
Venable  enable_source  0 0
.include benches/fixture.spice

.control
tran 100p 40n
meas tran supply_avg avg i(vsupply) from=20n to=40n
let standby_ua = -supply_avg * 1e6
print standby_ua
.endc
.end
