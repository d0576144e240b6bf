* ============================================================================
* conditions.spice    Shared bench conditions and port network
* ============================================================================

* ----------------------------------------------------------------------------
* Tune floors
* ----------------------------------------------------------------------------
* Each tune pin has its own floor. The ring's keeps the carrier under
* 4.0 GHz at ff_hot, and the glitch's keeps the delay line's long-gate
* starve about 0.2 V over threshold at ss_cold. The README and datasheet
* quote these lines.
.param ring_floor   = 0.475
.param glitch_floor = 0.52

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* The tune pins come from a DAC through 10 kohm, the digital pins from 50 ohm
* drivers with 100 ps edges.
.param source_ohm   = 50
.param tune_ohm     = 10k
.param supply_ohm   = 1
.param trigger_edge = 100p

* ----------------------------------------------------------------------------
* Wake-up
* ----------------------------------------------------------------------------
* Time from enable rising to the first trigger fall that must fire a pulse.
.param wake_time    = 100e-9

* ----------------------------------------------------------------------------
* Port network at rf_out
* ----------------------------------------------------------------------------
.param port_l       = 2e-9
.param port_q       = 15
.param port_f0      = 4.3e9
.param port_ohm     = 50

.subckt port_network rf_out vss
Lshunt rf_out loss {port_l}
Rloss  loss   vss  {2*3.14159265*port_f0*port_l/port_q}
Rport  rf_out vss  {port_ohm}
.ends port_network
