* OUTGAP glitch duration over range and glitch tune
* ============================================================================
* glitch.sp    Glitch width at both ranges and both tune ends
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

* Trigger low for 3 ns
Vtrigger trigger_source 0 PWL(0 {vdd} 1n {vdd} 1.125n 0 4n 0 4.125n {vdd})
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
  foreach tune fast slow
    if $tune eq fast
      alterparam glitch_tune_level = $&vdd_level
    else
      alterparam glitch_tune_level = $&floor_level
    end
    reset
    tran 1p 5n
    wrdata glitch_{$range}_{$tune}.txt v(xcore.gate) v(xcore.line) v(xcore.fire_b)
    destroy all
  end
end
.endc
.end
