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
.param glitch_tune_level = {vdd}

* One pulse
Vtrigger trigger_source 0 PWL(0 {vdd} 1n {vdd} 1.125n 0 2n 0 2.125n {vdd})
.include benches/fixture.spice

.control
set wr_vecnames
set wr_singlescale

foreach range short long
  if $range eq long
    alterparam range_level = $&vdd_level
  else
    alterparam range_level = 0
  end
  foreach tune low high
    if $tune eq high
      alterparam ring_tune_level = $&vdd_level
    else
      alterparam ring_tune_level = $&floor_level
    end
    reset
    tran 1p 3.5n
    wrdata tune_{$range}_{$tune}.txt v(rf_out)
    destroy all
  end
end
.endc
.end
