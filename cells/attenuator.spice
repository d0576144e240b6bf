* ============================================================================
* attenuator.spice    DC block, series output switch and input clamp
* ============================================================================

.subckt attenuator drive gate gate_b rf_out vss

* ----------------------------------------------------------------------------
* DC block
* ----------------------------------------------------------------------------
* The bottom plate (minus) faces drive, so its substrate load sits on the
* buffer output and not on sw_in.
Xblock      sw_in  drive  cap_cmim   w=25.8u l=25.8u          $ 1.0 pF with perimeter

* ----------------------------------------------------------------------------
* Output switch
* ----------------------------------------------------------------------------
Xswitch     sw_in  gate   rf_out vss  sg13_lv_nmos w=32u l=0.13u ng=16   $ 30 ohm at full gate, tt

* ----------------------------------------------------------------------------
* Input clamp
* ----------------------------------------------------------------------------
Xclamp      sw_in  gate_b vss    vss  sg13_lv_nmos w=30u l=0.13u ng=15   $ 100 ps time constant with the buffer at tt

.ends attenuator
