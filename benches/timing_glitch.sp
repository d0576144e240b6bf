* OUTGAP glitch block, both ranges at both tune ends
* ============================================================================
* timing_glitch.sp    Glitch width, line return and clamp timing
* ============================================================================
.include cells/glitch.spice
.include cells/bias.spice
.include cells/attenuator.spice
.include benches/conditions.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
.csparam half_level   = {vdd/2}
.csparam vdd_level    = {vdd}
.csparam floor_level  = {glitch_floor}
.param   range_level  = 0
.param   tune_level   = {vdd}

* ----------------------------------------------------------------------------
* Supply, pins and loads
* ----------------------------------------------------------------------------
* fire_b comes from a bench inverter pair like the edge chain's driver and
* stays low for 7 ns, longer than the slowest glitch at ss_cold.
Vsupply    vdd             0            {vdd}
Vfire      fire_source     0            PWL(0 {vdd} 1n {vdd} 1.05n 0 8n 0 8.05n {vdd})
Xf1p       fire_s          fire_source  vdd  vdd  sg13_lv_pmos  w=4u   l=0.13u  ng=2
Xf1n       fire_s          fire_source  0    0    sg13_lv_nmos  w=2u   l=0.13u  ng=1
Xf2p       fire_b          fire_s       vdd  vdd  sg13_lv_pmos  w=16u  l=0.13u  ng=8
Xf2n       fire_b          fire_s       0    0    sg13_lv_nmos  w=8u   l=0.13u  ng=4
Venable    enable          0            {vdd}
Vtune      tune_source     0            {tune_level}
Rtune      tune_source     glitch_tune  {tune_ohm}
Vrange     range           0            {range_level}
Vdrive     drive           0            0
Rport      rf_out          0            {port_ohm}

Xbias      enable bias_p vdd 0                                       bias
Xglitch    fire_b glitch_tune range bias_p gate gate_b line vdd 0     glitch
Xatten     drive gate gate_b rf_out 0                                attenuator

* Edge chain gates and the core's wires
Xw_fire_b  fire_b          0            cparasitic c=30f
Xw_line    line            0            cparasitic c=6f
Xw_gate_b  gate_b          0            cparasitic c=30f
Xw_gate    gate            0            cparasitic c=4f

.control
set num_threads=1
foreach range 0 1
  foreach tune 0 1
    alterparam range_level = 0
    alterparam tune_level = $&vdd_level
    if $range > 0
      alterparam range_level = $&vdd_level
    end
    if $tune > 0
      alterparam tune_level = $&floor_level
    end
    reset
    tran 2p 9.5n
    let width = -1
    let t_return = -1
    let t_open = -1
    let t_close = -1
    meas tran width trig v(gate) val=$&half_level rise=1 targ v(gate) val=$&half_level fall=1
    meas tran t_return trig v(fire_b) val=$&half_level rise=1 targ v(line) val=$&half_level fall=1
    meas tran t_open when v(gate_b)=0.45 fall=1
    meas tran t_close when v(gate_b)=0.45 rise=1
    meas tran gate_at_open find v(gate) at=$&t_open
    meas tran gate_at_close find v(gate) at=$&t_close
    let width_ps = 1e12 * width
    let t_return_ps = 1e12 * t_return
    echo "range $range, tune $tune (0 vdd, 1 floor): glitch_ps =" $&width_ps "t_return_ps =" $&t_return_ps
    echo "range $range, tune $tune: gate_v at the clamp's release =" $&gate_at_open "and at its return =" $&gate_at_close
  end
end
.endc
.end
