* ============================================================================
* outgap.spice    OUTGAP pulser core
* ============================================================================

.include edge_chain.spice
.include glitch.spice
.include ring.spice
.include buffer.spice
.include attenuator.spice
.include bias.spice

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

.ends outgap
