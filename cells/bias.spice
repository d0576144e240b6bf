* ============================================================================
* bias.spice    PMOS starve bias divider with standby
* ============================================================================

.subckt bias enable bias_p vdd vss

* ----------------------------------------------------------------------------
* Upper leg, eight units
* ----------------------------------------------------------------------------
Xtop1       vdd    top1   vss  rppd w=1u l=9u b=0              $ 2.4 kohm unit, 50 uA in ten
Xtop2       top1   top2   vss  rppd w=1u l=9u b=0              $ matched unit
Xtop3       top2   top3   vss  rppd w=1u l=9u b=0              $ matched unit
Xtop4       top3   top4   vss  rppd w=1u l=9u b=0              $ matched unit
Xtop5       top4   top5   vss  rppd w=1u l=9u b=0              $ matched unit
Xtop6       top5   top6   vss  rppd w=1u l=9u b=0              $ matched unit
Xtop7       top6   top7   vss  rppd w=1u l=9u b=0              $ matched unit
Xtop8       top7   bias_p vss  rppd w=1u l=9u b=0              $ matched unit

* ----------------------------------------------------------------------------
* Lower leg, two units
* ----------------------------------------------------------------------------
Xbot1       bias_p bot1   vss  rppd w=1u l=9u b=0              $ tap at 0.2 of vdd
Xbot2       bot1   foot   vss  rppd w=1u l=9u b=0              $ matched unit

* ----------------------------------------------------------------------------
* Enable and standby pull-up
* ----------------------------------------------------------------------------
Xfoot       foot   enable vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2   $ 0.2 kohm on, small against the lower leg
Xpullup     bias_p enable vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1   $ holds bias_p at vdd in standby

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------
* The bottom plate (minus) sits on vdd, so its substrate load lands on the supply.
Xdecouple   bias_p vdd    cap_cmim   w=36.5u l=36.5u            $ 2 pF, 13 mVpp ripple from a 20 fF kick

.ends bias
