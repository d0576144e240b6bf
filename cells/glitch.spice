* ============================================================================
* glitch.spice    Tunable delay line and slope-controlled NOR glitch
* ============================================================================

.subckt glitch fire_b glitch_tune range bias_p gate gate_b line vdd vss

* ----------------------------------------------------------------------------
* Delay line, first stage
* ----------------------------------------------------------------------------
Xp1s  p1        bias_p       vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2    $ starve, wide for a short fixed delay
Xp1   s1        fire_b       p1    vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2    $ same as the starve
Xn1   s1        fire_b       vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    $ fast return of s1

* ----------------------------------------------------------------------------
* Delay line, tuned middle stage
* ----------------------------------------------------------------------------
* Minimum length on the tune starve is deliberate. Its halo raises the
* threshold, which gives the wide current ratio between vdd and the 0.60 V
* glitch floor that the ff_hot long glitch needs.
Xp2s  p2        bias_p       vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2    $ sized for t_return with the range cap
Xp2   s2        s1           p2    vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2    $ same as the starve
Xn2   s2        s1           n2    vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1    $ switch, wider than the starve
Xn2s  n2        glitch_tune  vss   vss  sg13_lv_nmos  w=1.4u  l=0.13u  ng=1    $ short glitch under 450 ps at ss, drawn
Xcr   s2        r2           cap_cmim   w=5u    l=5u                           $ about 40 fF sets the long range
Xnr   r2        range        vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    $ range switch, 1 kohm is fast enough

* In standby bias_p sits at vdd and cuts every PMOS starve, so this follower
* holds s2 near vdd minus a threshold. In operation its gate is at the low
* tap and its source above the trip point, so it stays off.
Xhs2  vdd       bias_p       s2    vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1    $ standby hold of s2

* ----------------------------------------------------------------------------
* Delay line, output stage
* ----------------------------------------------------------------------------
Xp3s  p3        bias_p       vdd   vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=4    $ high trip point on the slow s2 fall
Xp3   line      s2           p3    vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=4    $ same as the starve
Xn3   line      s2           vss   vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1    $ line return within t_return

* ----------------------------------------------------------------------------
* Glitch NOR with slope control
* ----------------------------------------------------------------------------
* The series devices set gate edges of about 150 ps (tt) so the switch opens
* smoothly. The PMOS slope device sits on bias_p, so the pull-up is off in
* standby while fire_b holds gate low.
Xq1s  q1        bias_p       vdd   vdd  sg13_lv_pmos  w=24u   l=0.13u  ng=16   $ slope device, 150 ps rise into 50 fF
Xq1   q2        fire_b       q1    vdd  sg13_lv_pmos  w=24u   l=0.13u  ng=16   $ same as the slope device
Xq2   gate      line         q2    vdd  sg13_lv_pmos  w=24u   l=0.13u  ng=16   $ same as the slope device
Xq3   gate      fire_b       q3    vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2    $ closes gate on trigger rise
Xq4   gate      line         q3    vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2    $ closes gate at the end of the line delay
Xq3s  q3        vdd          vss   vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4    $ slope device, 120 ps fall at tt

* ----------------------------------------------------------------------------
* Clamp drive
* ----------------------------------------------------------------------------
* gate_b = not(window and sense). window is the unsloped NOR of fire_b and
* line, so gate_b rises one stage after either, while the sloped gate is
* still over 0.75 V at every corner. The sense inverter trips near 0.6 V,
* so gate_b lets go of the clamp only once gate is past the switch's
* threshold.
Xw1p  w1        fire_b       vdd   vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4    $ series pair
Xw2p  window    line         w1    vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4    $ series pair
Xw1n  window    fire_b       vss   vss  sg13_lv_nmos  w=8u    l=0.13u  ng=2    $ fast window close
Xw2n  window    line         vss   vss  sg13_lv_nmos  w=8u    l=0.13u  ng=2    $ fast window close

Xg1p  sense_b   gate         vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    $ trips near 0.6 V, well over the switch threshold
Xg1n  sense_b   gate         vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1    $ as the PMOS
Xg2p  sense     sense_b      vdd   vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4    $ squares the sense edge
Xg2n  sense     sense_b      vss   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2    $ half of the PMOS

Xc1p  gate_b    window       vdd   vdd  sg13_lv_pmos  w=48u   l=0.13u  ng=12   $ clamp on within 40 ps of the window close
Xc2p  gate_b    sense        vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    $ follows gate down
Xc1n  gate_b    window       cb    vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4    $ series pair, releases the clamp soon after sense
Xc2n  cb        sense        vss   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4    $ same as the upper device

.ends glitch
