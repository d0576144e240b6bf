* ============================================================================
* edge_chain.spice    Run window control and delayed glitch fire
* ============================================================================

.subckt edge_chain trigger enable line gate_b fire_b run run_b active vdd vss

* ----------------------------------------------------------------------------
* Effective enable
* ----------------------------------------------------------------------------
* active = enable or run, so an enable fall waits for run to fall and a
* window is never cut. run_b stands in for run because it carries the large
* driver, and the extra gate load there costs nothing.
Xa1p  enable_b  enable    vdd   vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=2    $ static input
Xa1n  enable_b  enable    vss   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2    $ half of the PMOS
Xa2p  active    enable_b  vdd   vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=4    $ wakes the bias at once
Xa3p  active    run_b     vdd   vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=4    $ holds active through a window
Xa2n  active    enable_b  a1    vss  sg13_lv_nmos  w=24u   l=0.13u  ng=6    $ series pair, quick fall after the window
Xa3n  a1        run_b     vss   vss  sg13_lv_nmos  w=24u   l=0.13u  ng=6    $ same as the upper device

* ----------------------------------------------------------------------------
* Trigger-side stop
* ----------------------------------------------------------------------------
* hold_a rises a hold after fire_b rises and arms the pull-down on go that
* the trigger completes.
Xh1p  late_b    fire_b    vdd   vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=4    $ fast release on fire_b fall
Xh1n  late_b    fire_b    vss   vss  sg13_lv_nmos  w=8u    l=0.13u  ng=2    $ sets the hold with the next stage
Xh2p  hold_a    late_b    vdd   vdd  sg13_lv_pmos  w=36u   l=0.13u  ng=9    $ 130 fF of go pull-down gates
Xh2n  hold_a    late_b    vss   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=3    $ releases before the next trigger rise

* ----------------------------------------------------------------------------
* Window-end stop
* ----------------------------------------------------------------------------
* hold_b = line and gate_b and not fire_b, or not active. The fire_b term
* lets a trigger fall restart the ring while line is still returning. Its
* release must reach hold_b before the next trigger falls at 500 MHz, so the
* stages after end_b are skewed toward the release.
Xf1p  fire_bb   fire_b    vdd   vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=4    $ fast release of hold_b
Xf1n  fire_bb   fire_b    vss   vss  sg13_lv_nmos  w=8u    l=0.13u  ng=2    $ half of the PMOS
Xl1p  line_b    line      vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    $ light load on line
Xl1n  line_b    line      vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1    $ trips early on the slow line rise
Xl2p  line_d    line_b    vdd   vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=2    $ drives the end gate
Xl2n  line_d    line_b    vss   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2    $ half of the PMOS

Xe1p  end_b     line_d    vdd   vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=2    $ one pull-up for each input
Xe2p  end_b     gate_b    vdd   vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=2    $ as above
Xe3p  end_b     fire_bb   vdd   vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=4    $ twice the others, quick release on fire_b rise
Xe1n  end_b     gate_b    e1    vss  sg13_lv_nmos  w=16u   l=0.13u  ng=4    $ last arrival next to the output
Xe2n  e1        line_d    e2    vss  sg13_lv_nmos  w=16u   l=0.13u  ng=4    $ three-stack
Xe3n  e2        fire_bb   vss   vss  sg13_lv_nmos  w=16u   l=0.13u  ng=4    $ three-stack
Xm1p  end       end_b     vdd   vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=4    $ taper into the hold_b gate
Xm1n  end       end_b     vss   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4    $ low trip, end falls early on the release
Xm2p  end_d     end       vdd   vdd  sg13_lv_pmos  w=28u   l=0.13u  ng=7    $ high trip, end_d rises early on the release
Xm2n  end_d     end       vss   vss  sg13_lv_nmos  w=9u    l=0.13u  ng=3    $ half of the PMOS

Xj1p  hold_b    end_d     vdd   vdd  sg13_lv_pmos  w=56u   l=0.13u  ng=14   $ 0.5 pF of go gates
Xj2p  hold_b    active    vdd   vdd  sg13_lv_pmos  w=56u   l=0.13u  ng=14   $ hold_b up within 200 ps of active falling
Xj1n  hold_b    end_d     j1    vss  sg13_lv_nmos  w=56u   l=0.13u  ng=14   $ release before the next trigger, ss
Xj2n  j1        active    vss   vss  sg13_lv_nmos  w=56u   l=0.13u  ng=14   $ same as the upper device

* ----------------------------------------------------------------------------
* Run gate
* ----------------------------------------------------------------------------
* go = not(trigger and hold_a, or hold_b). Between fire_b rising and hold_a
* rising, with trigger high, neither network conducts and go keeps its level
* on its own 0.4 pF for about 120 ps. The trigger pin drives the pull-up
* directly, so trigger-to-run_b is two stages.
Xg1p  g1        hold_b    vdd   vdd  sg13_lv_pmos  w=288u  l=0.15u  ng=90   $ 0.15 um gate, 0.4 uA less standby leakage
Xg2p  go        trigger   g1    vdd  sg13_lv_pmos  w=240u  l=0.13u  ng=80   $ last arrival next to the output
Xg3p  go        fire_b    g1    vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4    $ holds go through a trigger rise
Xg1n  go        trigger   g2    vss  sg13_lv_nmos  w=81u   l=0.13u  ng=27   $ run_b rise within 40 ps
Xg2n  g2        hold_a    vss   vss  sg13_lv_nmos  w=81u   l=0.13u  ng=27   $ same as the upper device
Xg3n  go        hold_b    vss   vss  sg13_lv_nmos  w=64u   l=0.13u  ng=32   $ window-end stop

* ----------------------------------------------------------------------------
* run_b driver
* ----------------------------------------------------------------------------
Xb1p  run_b     go        vdd   vdd  sg13_lv_pmos  w=144u  l=0.13u  ng=48   $ 30 ps rise, no faster than run falls
Xb1n  run_b     go        vss   vss  sg13_lv_nmos  w=84u   l=0.13u  ng=42   $ 40 ps fall into the ring switch, ss

* ----------------------------------------------------------------------------
* run driver
* ----------------------------------------------------------------------------
* A small copy of the run gate and two inverters match run to run_b within
* 10 ps at every corner.
Xk1p  k1        hold_b    vdd   vdd  sg13_lv_pmos  w=144u  l=0.15u  ng=48   $ as the run gate
Xk2p  go_run    trigger   k1    vdd  sg13_lv_pmos  w=120u  l=0.13u  ng=40   $ as the run gate
Xk3p  go_run    fire_b    k1    vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    $ as the run gate
Xk1n  go_run    trigger   k2    vss  sg13_lv_nmos  w=32u   l=0.13u  ng=4    $ sets the run fall against run_b
Xk2n  k2        hold_a    vss   vss  sg13_lv_nmos  w=32u   l=0.13u  ng=4    $ same as the upper device
Xk3n  go_run    hold_b    vss   vss  sg13_lv_nmos  w=32u   l=0.13u  ng=4    $ window-end stop
Xc1p  run_i     go_run    vdd   vdd  sg13_lv_pmos  w=24u   l=0.13u  ng=6    $ delay matched to the run_b driver
Xc1n  run_i     go_run    vss   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=3    $ half of the PMOS
Xc2p  run       run_i     vdd   vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=8    $ 20 ps edges on the wire
Xc2n  run       run_i     vss   vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4    $ half of the PMOS

* ----------------------------------------------------------------------------
* Fire input
* ----------------------------------------------------------------------------
* fire_b is the trigger gated by active, so it stays high in standby
* whatever the trigger does.
Xt1p  trig_b    trigger   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    $ small load on the pin
Xt1n  trig_b    trigger   vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    $ half of the PMOS
Xn1p  fire_a    trig_b    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    $ NAND with active
Xn2p  fire_a    active    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    $ holds fire_b high in standby
Xn1n  fire_a    trig_b    n1    vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1    $ series pair
Xn2n  n1        active    vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1    $ same as the upper device
Xd1p  fire_c    fire_a    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    $ drives the pre-roll stage
Xd1n  fire_c    fire_a    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    $ half of the PMOS

* ----------------------------------------------------------------------------
* Pre-roll delay
* ----------------------------------------------------------------------------
* Half-micron devices charge a MIM capacitor. Their current follows
* mobility like the buffer and clamp resistance, so the delay tracks the DC
* block's time constant (1.8 from ff_hot to ss_hot) better than minimum-length
* gates (2.1), and the pre-roll stays over 3.5 time constants at every corner.
Xrp   fire_r    fire_c    vdd   vdd  sg13_lv_pmos  w=7u    l=0.5u   ng=1    $ fire_b rise, back before the next trigger at ss
Xrn   fire_r    fire_c    vss   vss  sg13_lv_nmos  w=0.85u l=0.5u   ng=1    $ fire_b fall, sets the pre-roll with the MIM
Xrc   fire_r    vss       cap_cmim   w=1.7u  l=1.7u                         $ with its wire, sets the pre-roll

* ----------------------------------------------------------------------------
* fire_b driver
* ----------------------------------------------------------------------------
Xd3p  fire_s    fire_r    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2    $ squares the slow ramp
Xd3n  fire_s    fire_r    vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1    $ half of the PMOS
Xd4p  fire_b    fire_s    vdd   vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=8    $ 70 fF of glitch and stop gates
Xd4n  fire_b    fire_s    vss   vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4    $ half of the PMOS

.ends edge_chain
