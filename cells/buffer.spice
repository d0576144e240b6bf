* ============================================================================
* buffer.spice    Two-stage carrier buffer, non-inverting
* ============================================================================

.subckt buffer carrier drive vdd vss

* ----------------------------------------------------------------------------
* Input inverter
* ----------------------------------------------------------------------------
Xip   mid     carrier   vdd   vdd  sg13_lv_pmos w=16u   l=0.13u ng=8    $ trip near mid-supply, even drive duty
Xin   mid     carrier   vss   vss  sg13_lv_nmos w=8u    l=0.13u ng=4    $ half of the PMOS, 24 fF on carrier in all

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
Xup   drive   mid       vdd   vdd  sg13_lv_pmos w=36u   l=0.13u ng=18   $ 59 ohm at tt, first rise into an empty DC block
Xdn   drive   mid       vss   vss  sg13_lv_nmos w=12u   l=0.13u ng=6    $ 61 ohm in triode at tt, holds vss

.ends buffer
