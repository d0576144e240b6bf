* OUTGAP energy split by block, all ones at 500 MHz, long range
* ============================================================================
* energy_split.sp    Supply energy of each block per pulse
* ============================================================================
.include cells/ring.spice
.include cells/buffer.spice
.include cells/edge_chain.spice
.include cells/glitch.spice
.include cells/attenuator.spice
.include cells/bias.spice
.include benches/conditions.spice

* Core with one supply a block
.subckt outgap_split trigger enable range ring_tune glitch_tune rf_out vdd vss vdd_edge vdd_glitch vdd_ring vdd_buffer vdd_bias

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
* The bias divider takes the edge chain's active, so an enable fall waits
* for the window to end.
Xedge       trigger enable line gate_b fire_b run run_b active vdd_edge vss     edge_chain
Xglitch     fire_b glitch_tune range bias_p gate gate_b line vdd_glitch vss       glitch
Xring       run run_b ring_tune bias_p carrier vdd_ring vss                     ring
Xbuffer     carrier drive vdd_buffer vss                                          buffer
Xatten      drive gate gate_b rf_out vss                                   attenuator
Xbias       active bias_p vdd_bias vss                                          bias

* ----------------------------------------------------------------------------
* Supply decoupling
* ----------------------------------------------------------------------------
* Four 5 pF units, because the kit's MIM stops at 8 pF.
Xdecap1     vdd vss  cap_cmim   w=57.7u l=57.7u
Xdecap2     vdd vss  cap_cmim   w=57.7u l=57.7u
Xdecap3     vdd vss  cap_cmim   w=57.7u l=57.7u
Xdecap4     vdd vss  cap_cmim   w=57.7u l=57.7u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Xw_trigger  trigger      vss  cparasitic c=4f
Xw_enable   enable       vss  cparasitic c=4f
Xw_range    range        vss  cparasitic c=4f
Xw_rtune    ring_tune    vss  cparasitic c=4f
Xw_gtune    glitch_tune  vss  cparasitic c=4f
Xw_active   active       vss  cparasitic c=4f
Xw_run      run          vss  cparasitic c=6f
Xw_run_b    run_b        vss  cparasitic c=6f
Xw_fire_b   fire_b       vss  cparasitic c=4f
Xw_line     line         vss  cparasitic c=3f
Xw_carrier  carrier      vss  cparasitic c=2f
Xw_drive    drive        vss  cparasitic c=4f
Xw_gate     gate         vss  cparasitic c=4f
Xw_gate_b   gate_b       vss  cparasitic c=3f
Xw_bias_p   bias_p       vss  cparasitic c=5f
Xw_rf_out   rf_out       vss  cparasitic c=8f

.ends outgap_split

.param range_level = {vdd}
.param ring_tune_level = 0.648
.param glitch_tune_level = 0.792
Vtrigger trigger_source 0 PULSE({vdd} 0 1n 125p 125p 875p 2n 6)
Venable enable_source 0 {vdd}
Vsupply    supply          0            {vdd}
Rsupply    supply          vdd          {supply_ohm}
Rtrigger   trigger_source  trigger      {source_ohm}
Renable    enable_source   enable       {source_ohm}
Vrange     range_source    0            {range_level}
Rrange     range_source    range        {source_ohm}
Vring      ring_source     0            {ring_tune_level}
Rring      ring_source     ring_tune    {tune_ohm}
Vglitch    glitch_source   0            {glitch_tune_level}
Rglitch    glitch_source   glitch_tune  {tune_ohm}
Ve vdd ve 0
Vg vdd vg 0
Vr vdd vr 0
Vb vdd vb 0
Vi vdd vi 0
Xcore      trigger enable range ring_tune glitch_tune rf_out vdd 0 ve vg vr vb vi outgap_split
Xport      rf_out 0 port_network
.control
tran 1p 13n
let p_edge = i(ve)*v(vdd)
let p_glitch = i(vg)*v(vdd)
let p_ring = i(vr)*v(vdd)
let p_buffer = i(vb)*v(vdd)
let p_bias = i(vi)*v(vdd)
let p_total = -i(vsupply)*v(supply)
meas tran e_edge integ p_edge from=3n to=13n
meas tran e_glitch integ p_glitch from=3n to=13n
meas tran e_ring integ p_ring from=3n to=13n
meas tran e_buffer integ p_buffer from=3n to=13n
meas tran e_bias integ p_bias from=3n to=13n
meas tran e_total integ p_total from=3n to=13n
meas tran run_up when v(xcore.run)=0.6 rise=3
meas tran run_dn when v(xcore.run)=0.6 fall=3
meas tran fb_dn when v(xcore.fire_b)=0.6 fall=3
meas tran gate_dn when v(xcore.gate)=0.6 fall=3
.endc
.end
