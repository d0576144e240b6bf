* ============================================================================
* glitch.spice    Tunable delay line and slope-controlled NOR glitch
* ============================================================================

.subckt glitch fire_b glitch_tune range bias_p gate gate_b line vdd vss

* ----------------------------------------------------------------------------
* Delay line, first stage
* ----------------------------------------------------------------------------
Xp1s  p1      bias_p       vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2   $ starve, drops little at the low tap
Xp1   s1      fire_b       p1   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2   $ fast stage, light load
Xn1   s1      fire_b       vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ fast return of s1

* ----------------------------------------------------------------------------
* Delay line, tuned middle stage
* ----------------------------------------------------------------------------
* Minimum length on the tune starve is deliberate. Its halo raises the
* threshold, which gives the wide current ratio between vdd and the 0.65 V
* tune floor that the ff_hot long glitch needs.
Xp2s  p2      bias_p       vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2   $ sized for t_return with the range cap
Xp2   s2      s1           p2   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2   $ same as the starve
Xn2   s2      s1           n2   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ switch, wider than the starve
Xn2s  n2      glitch_tune  vss  vss  sg13_lv_nmos  w=0.7u  l=0.13u  ng=1   $ 450 ps short glitch at ss with margin
Xcr   s2      r2           cap_cmim  w=4u    l=4u                          $ 24 fF sets the long range
Xnr   r2      range        vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ range switch, 1 kohm is fast enough

* ----------------------------------------------------------------------------
* Delay line, output stage
* ----------------------------------------------------------------------------
Xp3s  p3      bias_p       vdd  vdd  sg13_lv_pmos  w=6u    l=0.13u  ng=4   $ sharp line edge into the NOR
Xp3   line    s2           p3   vdd  sg13_lv_pmos  w=6u    l=0.13u  ng=4   $ same as the starve
Xn3   line    s2           vss  vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2   $ fast line return

* ----------------------------------------------------------------------------
* Glitch NOR with slope control
* ----------------------------------------------------------------------------
* The series devices set gate edges of about 150 ps (tt) so the switch opens
* smoothly. The PMOS slope device sits on bias_p, so the pull-up is off in
* standby while fire_b holds gate low.
Xq1s  q1      bias_p       vdd  vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=8   $ slope device, 150 ps rise into 50 fF
Xq1   q2      fire_b       q1   vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=8   $ same as the slope device
Xq2   gate    line         q2   vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=8   $ same as the slope device
Xq3   gate    fire_b       q3   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2   $ closes gate on trigger rise
Xq4   gate    line         q3   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2   $ closes gate at the end of the line delay
Xq3s  q3      vdd          vss  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2   $ slope device, 120 ps fall at tt

* ----------------------------------------------------------------------------
* Clamp drive
* ----------------------------------------------------------------------------
* gate_b is the NAND of gate and the inverted line. It falls only after gate
* has crossed the NAND's threshold, and rises as soon as line does, before
* gate has fallen, so the clamp holds the switch input at both window edges.
Xlbp  line_b  line         vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ light load on line
Xlbn  line_b  line         vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ half of the PMOS
Xcbp1 gate_b  gate         vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2   $ 50 fF clamp gate within 40 ps
Xcbp2 gate_b  line_b       vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2   $ clamp on at the line edge
Xcbn1 gate_b  gate         cb   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2   $ series pair
Xcbn2 cb      line_b       vss  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2   $ series pair

.ends glitch
