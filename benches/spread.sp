* OUTGAP spectral peak at a fixed ring tune, for mismatch samples
* ============================================================================
* spread.sp    Spectral peak of one pulse, fixed tune
* ============================================================================
.include cells/outgap.spice
.include benches/conditions.spice

* Pins
* 0.67 V is the ring tune of the 4.3 GHz setting at tt.
.param range_level       = {vdd}
.param ring_tune_level   = 0.67
.param glitch_tune_level = {glitch_floor}

* One pulse
Vtrigger trigger_source 0 PWL(0 {vdd} 1n {vdd} 1.125n 0 3.5n 0 3.625n {vdd})
Venable  enable_source  0 {vdd}
.include benches/fixture.spice

.control
set wr_vecnames
set wr_singlescale
tran 1p 4.5n
wrdata spread.txt v(rf_out) v(xcore.carrier) v(xcore.run)
.endc
.end
