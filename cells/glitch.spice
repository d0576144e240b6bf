* ============================================================================
* glitch.spice    Tunable delay line and slope-controlled NOR glitch
* ============================================================================

.subckt glitch fire_b glitch_tune range bias_p gate gate_b line vdd vss

* ----------------------------------------------------------------------------
* Delay line, first stage
* ----------------------------------------------------------------------------
Xp1s  p1        bias_p       vdd   vdd  sg13_lv_pmos  w=32u   l=0.13u  ng=8    $ starve, wide for a short fixed delay
Xp1   s1        fire_b       p1    vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2    $ switch, light load on fire_b
Xn1   s1        fire_b       vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    $ fast return of s1

* ----------------------------------------------------------------------------
* Delay line, tuned middle stage
* ----------------------------------------------------------------------------
* The tuned starve runs close to threshold at the glitch floor, where its
* current spreads most under mismatch, so it has a long gate. The wide
* switch keeps the switch's own spread out of the timing.
Xp2s  p2        bias_p       vdd   vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=4    $ t_return with the range cap at ss_cold
Xp2   s2        s1           p2    vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2    $ switch of the return
Xn2   s2        s1           n2    vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2    $ switch, wide against the tuned starve
Xn2s  n2        glitch_tune  vss   vss  sg13_lv_nmos  w=2.28u l=1u     ng=1    $ 2.3 um2 of gate for matching near the floor
Xcr   s2        r2           cap_cmim   w=4.8u  l=4.8u                          $ about 37 fF, places the long range
Xnr   r2        range        vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    $ range switch, 1 kohm is fast enough

* In standby bias_p sits at vdd and cuts every PMOS starve, so this follower
* holds s2 near vdd minus a threshold. In operation its gate is at the low
* tap and its source above the trip point, so it stays off.
Xhs2  vdd       bias_p       s2    vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1    $ standby hold of s2

* ----------------------------------------------------------------------------
* Delay line, output stage
* ----------------------------------------------------------------------------
Xp3s  p3        bias_p       vdd   vdd  sg13_lv_pmos  w=48u   l=0.13u  ng=12   $ high trip point on the slow s2 fall
Xp3   line      s2           p3    vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=4    $ switch, high trip point with Xn3
Xn3   line      s2           vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    $ weak, line return within t_return

* ----------------------------------------------------------------------------
* Glitch NOR with slope control
* ----------------------------------------------------------------------------
* The series devices set the gate's edges so the switch opens smoothly. The
* PMOS slope device sits on bias_p, so the pull-up is off in standby while
* fire_b holds gate low. A narrow pull-up opens later at ss_cold than at
* ff_hot, which shortens the shortest glitch more than the longest. The
* line loads of Xq2 and Xw2p and Xw2n keep the long glitch at the ff_hot
* floor, so they are not trimmed for speed.
Xq1s  q1        bias_p       vdd   vdd  sg13_lv_pmos  w=13.6u  l=0.13u  ng=16   $ slope device, narrow for the short glitch at ss_cold
Xq1   q2        fire_b       q1    vdd  sg13_lv_pmos  w=13.6u  l=0.13u  ng=16   $ same as the slope device
Xq2   gate      line         q2    vdd  sg13_lv_pmos  w=24u   l=0.13u  ng=16   $ sets the close against Xq4 on a slow line
Xq3   gate      fire_b       q3    vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2    $ closes gate on trigger rise
Xq4   gate      line         q3    vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2    $ closes gate at the end of the line delay
Xq3s  q3        vdd          vss   vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4    $ slope device, 120 ps fall at tt

* ----------------------------------------------------------------------------
* Clamp drive
* ----------------------------------------------------------------------------
* gate_b = not(fire and line_b), one stage after fire_b and line. The
* pull-down is weak on purpose, so gate_b falls on about the gate's own
* slope and crosses half supply shortly after gate does. A sharp release
* one carrier period into the window raised the lines under 2 GHz. The
* pull-ups are wide, so gate_b is back up before gate falls through the
* switch's threshold at either close.
Xw1p  fire      fire_b       vdd   vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4    $ starts the clamp release
Xw1n  fire      fire_b       vss   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2    $ half of the PMOS
Xw2p  line_b    line         vdd   vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4    $ keeps the load on line, rises during the return
Xw2n  line_b    line         vss   vss  sg13_lv_nmos  w=16u   l=0.13u  ng=4    $ fast clamp at the close by line

Xc1p  gate_b    line_b       vdd   vdd  sg13_lv_pmos  w=48u   l=0.13u  ng=12   $ clamp on within 40 ps of the close
Xc2p  gate_b    fire         vdd   vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=4    $ clamp on at a close by fire_b
Xc1n  gate_b    fire         cb    vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2    $ slope of the release, later and softer than 5 um
Xc2n  cb        line_b       vss   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2    $ same as the upper device

.ends glitch
