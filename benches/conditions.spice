* ============================================================================
* conditions.spice    Shared bench conditions and port network
* ============================================================================

* Tune floor
* Lowest voltage on ring_tune and glitch_tune, in strong inversion at every
* corner. The datasheet states it once, from this line.
.param tune_floor   = 0.65

* Sources
.param source_ohm   = 50
.param supply_ohm   = 1
.param trigger_edge = 100p

* Port network at rf_out
.param port_l       = 2n
.param port_q       = 15
.param port_f0      = 4.3e9
.param port_ohm     = 50

.subckt port_network rf_out vss
Lshunt rf_out loss {port_l}
Rloss  loss   vss  {2*3.14159265*port_f0*port_l/port_q}
Rport  rf_out vss  {port_ohm}
.ends port_network
