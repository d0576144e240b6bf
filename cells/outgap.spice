* ============================================================================
* outgap.spice    OUTGAP pulser core
* ============================================================================

.subckt outgap trigger enable range ring_tune glitch_tune rf_out vdd vss

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
* The bias divider takes the edge chain's active, so an enable fall waits
* for the window to end.
Xedge       trigger enable line gate_b fire_b run run_b active vdd vss     edge_chain
Xglitch     fire_b glitch_tune range bias_p gate gate_b line vdd vss       glitch
Xring       run run_b ring_tune bias_p carrier vdd vss                     ring
Xbuffer     carrier drive vdd vss                                          buffer
Xatten      drive gate gate_b rf_out vss                                   attenuator
Xbias       active bias_p vdd vss                                          bias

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

.ends outgap
