* ============================================================================
* edge_chain.spice    Trigger sharpening and carrier-synchronous run control
* ============================================================================

.subckt edge_chain trigger enable line carrier fire_b run run_b vdd vss

* ----------------------------------------------------------------------------
* Trigger and enable inputs
* ----------------------------------------------------------------------------
Xt1p  trig_b  trigger  vdd  vdd  sg13_lv_pmos  w=6u    l=0.13u  ng=4   $ drives stop and fire_b gates at FO 2.5
Xt1n  trig_b  trigger  vss  vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2   $ half of the PMOS for a centred trip point

Xe1p  en_b    enable   vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ small load on the enable pin
Xe1n  en_b    enable   vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ half of the PMOS
Xe2p  en      en_b     vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2   $ en fans out to three gates
Xe2n  en      en_b     vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ half of the PMOS

* ----------------------------------------------------------------------------
* fire_b driver
* ----------------------------------------------------------------------------
Xf1p  fire_e  trig_b   vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ light, the delay chain follows
Xf2p  fire_e  en       vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ holds fire_b high in standby
Xf1n  fire_e  trig_b   f1   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ stacked pair
Xf2n  f1      en       vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ same as the upper device

* The glitch is held back about 200 ps (tt) so that the ring and buffer,
* which start from the slower run path, fill the window from its opening.
Xd1p  fd1     fire_e   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ delay stage
Xd1n  fd1     fire_e   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ delay stage
Xd1w  fd1     vss      cparasitic c=6f                                 $ sets the stage delay
Xd2p  fd2     fd1      vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ delay stage
Xd2n  fd2     fd1      vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ delay stage
Xd2w  fd2     vss      cparasitic c=6f                                 $ sets the stage delay
Xd3p  fd3     fd2      vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ delay stage
Xd3n  fd3     fd2      vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ delay stage
Xd3w  fd3     vss      cparasitic c=6f                                 $ sets the stage delay
Xd4p  fire_b  fd3      vdd  vdd  sg13_lv_pmos  w=6u    l=0.13u  ng=4   $ 36 fF of delay line and NOR load
Xd4n  fire_b  fd3      vss  vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2   $ half of the PMOS

* ----------------------------------------------------------------------------
* Line hold
* ----------------------------------------------------------------------------
* Only the rising edge of line is delayed. The weak pull-down slows ld, and
* the NAND releases held_b as soon as line falls, so the hold never blocks
* the next trigger.
Xl1p  ld      line     vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1   $ fast reset of the delay node
Xl1n  ld      line     vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1   $ weak discharge sets the hold time
Xl2p  ld_pos  ld       vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ squares the slow ramp
Xl2n  ld_pos  ld       vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ half of the PMOS
Xh1p  held_b  line     vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ immediate release on line fall
Xh2p  held_b  ld_pos   vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ matches the line PMOS
Xh1n  held_b  line     h1   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ stacked pair for 12 fF of stop gate
Xh2n  h1      ld_pos   vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ same as the upper device

* ----------------------------------------------------------------------------
* Stop request
* ----------------------------------------------------------------------------
Xs1p  stop    trig_b   vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2   $ request on trigger rise
Xs2p  stop    en       vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2   $ request in standby
Xs3p  stop    held_b   vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2   $ request after the line hold
Xs1n  stop    trig_b   s1   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=8   $ three-stack, fast release starts run
Xs2n  s1      en       s2   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=8   $ same as the upper device
Xs3n  s2      held_b   vss  vss  sg13_lv_nmos  w=12u   l=0.13u  ng=8   $ same as the upper device
Xs4p  stop_b  stop     vdd  vdd  sg13_lv_pmos  w=3u    l=0.13u  ng=2   $ drives the arm latch reset
Xs4n  stop_b  stop     vss  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1   $ half of the PMOS

* ----------------------------------------------------------------------------
* Stall timeout
* ----------------------------------------------------------------------------
* od_pos rises about 570 ps (tt) after a stop request and stays high until
* the request clears. It forces run low when no carrier edge arrives, and it
* must stay longer than one carrier period plus the sync delay at ff_hot.
Xo1p  od      stop     vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1   $ fast reset of the delay node
Xo1n  od      stop     vss  vss  sg13_lv_nmos  w=0.3u  l=0.5u   ng=1   $ weak discharge sets the timeout
Xoc   od      vss      cap_cmim  w=5u    l=5u                          $ 37 fF for about two carrier periods
Xo2p  od_pos  od       vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ squares the slow ramp
Xo2n  od_pos  od       vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ half of the PMOS

* ----------------------------------------------------------------------------
* Carrier input and arm latch
* ----------------------------------------------------------------------------
* arm is set while stop and carrier are both high and cleared by stop low,
* so the run latch acts on the first falling carrier edge after the request.
Xc1p  car_b   carrier  vdd  vdd  sg13_lv_pmos  w=1.8u  l=0.13u  ng=1   $ rising car_b is the sync edge, about 5 fF input
Xc1n  car_b   carrier  vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1   $ sets arm on carrier rise

Xa1p  a1      stop_b   vdd  vdd  sg13_lv_pmos  w=6u    l=0.13u  ng=4   $ arm must settle within half a period
Xa2p  arm     car_b    a1   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2   $ set branch
Xa3p  arm     arm_b    a1   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ hold branch
Xa1n  arm     stop_b   vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ clear on stop low
Xa2n  arm     car_b    a2   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ weak so a late set is not undone
Xa3n  a2      arm_b    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ same as the upper device
Xa4p  arm_b   arm      vdd  vdd  sg13_lv_pmos  w=3u    l=0.13u  ng=2   $ fast feedback closes the latch
Xa4n  arm_b   arm      vss  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1   $ half of the PMOS

* ----------------------------------------------------------------------------
* Run latch
* ----------------------------------------------------------------------------
* live = not(stop and (arm and car_b or dead or od_pos) or en_b). The small
* PMOS on arm, car_b, dead and od_pos only keep live high, so the sync stack
* wins quickly and the dead feedback then holds live low.
Xk1p  k1      en_b     vdd  vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4   $ run start path, 30 fF on live
Xk2p  live    stop     k1   vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4   $ same as the upper device
Xk3p  k3      arm      k1   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   $ keeper only
Xk4p  k3      car_b    k1   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   $ keeper only
Xk5p  k5      dead     k3   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ keeper only
Xk6p  live    od_pos   k5   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ keeper only
Xk1n  live    en_b     vss  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2   $ standby forces run low at once
Xk2n  live    stop     k7   vss  sg13_lv_nmos  w=6u    l=0.13u  ng=4   $ sync stack, flips live in one car_b phase
Xk3n  k7      arm      k8   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2   $ sync stack
Xk4n  k8      car_b    vss  vss  sg13_lv_nmos  w=6u    l=0.13u  ng=4   $ last-arriving input next to vss
Xk5n  k7      dead     vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ holds live low after the stop
Xk6n  k7      od_pos   vss  vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2   $ stall path overrides the keepers
Xv1p  dead    live     vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ high trip point closes the loop early
Xv1n  dead    live     vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ weak side of the skewed inverter

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
* run takes two inverters from nb and run_b a transmission gate and one
* inverter. run_b carries the ring's 0.8 pF of switch gates and lags run by
* about 35 ps at tt.
Xv2p  nb      live     vdd  vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=4   $ isolates the latch from the drivers
Xv2n  nb      live     vss  vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2   $ half of the PMOS

Xr1p  ra1     nb       vdd  vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=4   $ matches the transmission gate delay
Xr1n  ra1     nb       vss  vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2   $ half of the PMOS
Xr2p  ra      ra1      vdd  vdd  sg13_lv_pmos  w=36u   l=0.13u  ng=12  $ FO 4 into the final stage
Xr2n  ra      ra1      vss  vss  sg13_lv_nmos  w=18u   l=0.13u  ng=6   $ half of the PMOS
Xr3p  run     ra       vdd  vdd  sg13_lv_pmos  w=60u   l=0.13u  ng=40  $ 40 ps edges into 80 fF at tt and ff
Xr3n  run     ra       vss  vss  sg13_lv_nmos  w=30u   l=0.13u  ng=20  $ half of the PMOS

Xbtn  nb      vdd      bt   vss  sg13_lv_nmos  w=5u    l=0.13u  ng=2   $ passes the falling edge like one inverter
Xbtp  nb      vss      bt   vdd  sg13_lv_pmos  w=14u   l=0.13u  ng=6   $ wide to match the rising edge
Xb2p  rb      bt       vdd  vdd  sg13_lv_pmos  w=36u   l=0.13u  ng=12  $ same as the run predriver
Xb2n  rb      bt       vss  vss  sg13_lv_nmos  w=18u   l=0.13u  ng=6   $ half of the PMOS
Xb3p  run_b   rb       vdd  vdd  sg13_lv_pmos  w=160u  l=0.13u  ng=40  $ drives the ring's switch gates
Xb3n  run_b   rb       vss  vss  sg13_lv_nmos  w=80u   l=0.13u  ng=20  $ half of the PMOS

.ends edge_chain
