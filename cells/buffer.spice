* ============================================================================
* buffer.spice    Tapered carrier buffer with released output
* ============================================================================
.subckt buffer carrier run run_b enable drive vdd vss

* ----------------------------------------------------------------------------
* Input inverter
* ----------------------------------------------------------------------------
* Kept small because its gate sits on a ring node. The ring copies it on n1
* and n2, so a size change here must be made there too.
Xip   mid     carrier   vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ 9 fF on the ring node
Xin   mid     carrier   vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1  $ 9 fF on the ring node
Xwm   mid     vss       cparasitic c=2f                                $ short hop to the predrivers

* ----------------------------------------------------------------------------
* Gated predrivers
* ----------------------------------------------------------------------------
* The PMOS gate comes from a NAND with run and the NMOS gate from a NOR with
* run_b, so both output devices are off while the ring is stopped and the
* output stage needs no series switch.
Xap1  pull_up mid       vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ turns the output PMOS off
Xap2  pull_up run       vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ as the data device
Xan1  pull_up mid       nand  vss  sg13_lv_nmos w=6u   l=0.13u ng=3  $ series pair, fanout 4 into 32u
Xan2  nand    run       vss   vss  sg13_lv_nmos w=6u   l=0.13u ng=3  $ series pair, fanout 4 into 32u
Xop1  nor     run_b     vdd   vdd  sg13_lv_pmos w=8u   l=0.13u ng=4  $ series pair into the output NMOS
Xop2  pull_dn mid       nor   vdd  sg13_lv_pmos w=8u   l=0.13u ng=4  $ series pair into the output NMOS
Xon1  pull_dn mid       vss   vss  sg13_lv_nmos w=3u   l=0.13u ng=1  $ turns the output NMOS off
Xon2  pull_dn run_b     vss   vss  sg13_lv_nmos w=3u   l=0.13u ng=1  $ as the data device
Xwu   pull_up vss       cparasitic c=3f                                $ predriver to output gate
Xwd   pull_dn vss       cparasitic c=3f                                $ predriver to output gate

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
Xup   drive   pull_up   vdd   vdd  sg13_lv_pmos w=32u  l=0.13u ng=16 $ about 100 ohm at tt, estimated
Xdn   drive   pull_dn   vss   vss  sg13_lv_nmos w=12u  l=0.13u ng=6  $ about 100 ohm at tt, estimated
Xwo   drive   vss       cparasitic c=4f                                $ stage to the DC block

* ----------------------------------------------------------------------------
* Mid-supply keeper
* ----------------------------------------------------------------------------
* A self-biased inverter with long gates. Its output resistance is far above
* the stage, so the burst barely sees it, and the series switches cut it off
* with enable low.
Xep   enable_b enable   vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1  $ minimum, static signal
Xen   enable_b enable   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum, static signal
Xks   keep_p  enable_b  vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1  $ standby cut-off
Xkp   drive   drive     keep_p vdd sg13_lv_pmos w=0.3u l=4u    ng=1  $ long gate, weak hold
Xkn   drive   drive     keep_n vss sg13_lv_nmos w=0.3u l=4u    ng=1  $ long gate, weak hold
Xkt   keep_n  enable    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ standby cut-off

.ends buffer
