* ============================================================================
* ring.spice    Gated current-starved three-stage ring
* ============================================================================
.subckt ring run run_b ring_tune bias_p carrier vdd vss

* ----------------------------------------------------------------------------
* NMOS starve gate
* ----------------------------------------------------------------------------
* The NMOS starve device is also the stage's NMOS switch: its gate is passed
* ring_tune while run is high and held at vss while stopped. A separate
* switch in the stack cost a quarter of the frequency at ss_hot.
Xtgn  tune_gate run       ring_tune vss  sg13_lv_nmos w=8u  l=0.13u ng=4   $ passes ring_tune to the starve gates
Xtgp  tune_gate run_b     ring_tune vdd  sg13_lv_pmos w=16u l=0.13u ng=8   $ passes ring_tune near vdd
Xtgo  tune_gate run_b     vss       vss  sg13_lv_nmos w=4u  l=0.13u ng=2   $ stop, holds the starves off
Xtdc  ring_tune vss       cap_cmim  w=36.5u l=36.5u                       $ 2 pF holds ring_tune as the gates charge
Xwtg  tune_gate vss       cparasitic c=6f                                 $ gate line across three stages

* ----------------------------------------------------------------------------
* Stage 1, carrier to n1
* ----------------------------------------------------------------------------
Xps1  pq1     bias_p    vdd   vdd  sg13_lv_pmos w=160u l=0.13u ng=64 $ static starve, charge reservoir
Xpw1  pw1     run_b     pq1   vdd  sg13_lv_pmos w=160u l=0.13u ng=64 $ switch, wide so it adds little to the rise
Xpi1  n1      carrier   pw1   vdd  sg13_lv_pmos w=36u  l=0.13u ng=12 $ three times the NMOS
Xni1  n1      carrier   ns1   vss  sg13_lv_nmos w=12u  l=0.13u ng=6  $ dilutes the buffer load
Xns1  ns1     tune_gate vss   vss  sg13_lv_nmos w=24u  l=0.13u ng=12 $ sets the low end at ff_hot

* ----------------------------------------------------------------------------
* Stage 2, n1 to n2
* ----------------------------------------------------------------------------
Xps2  pq2     bias_p    vdd   vdd  sg13_lv_pmos w=160u l=0.13u ng=64 $ as stage 1
Xpw2  pw2     run_b     pq2   vdd  sg13_lv_pmos w=160u l=0.13u ng=64 $ as stage 1
Xpi2  n2      n1        pw2   vdd  sg13_lv_pmos w=36u  l=0.13u ng=12 $ as stage 1
Xni2  n2      n1        ns2   vss  sg13_lv_nmos w=12u  l=0.13u ng=6  $ as stage 1
Xns2  ns2     tune_gate vss   vss  sg13_lv_nmos w=24u  l=0.13u ng=12 $ as stage 1

* ----------------------------------------------------------------------------
* Stage 3, n2 to carrier
* ----------------------------------------------------------------------------
Xps3  pq3     bias_p    vdd   vdd  sg13_lv_pmos w=160u l=0.13u ng=64 $ as stage 1
Xpw3  pw3     run_b     pq3   vdd  sg13_lv_pmos w=160u l=0.13u ng=64 $ as stage 1
Xpi3  carrier n2        pw3   vdd  sg13_lv_pmos w=36u  l=0.13u ng=12 $ as stage 1
Xni3  carrier n2        ns3   vss  sg13_lv_nmos w=12u  l=0.13u ng=6  $ as stage 1
Xns3  ns3     tune_gate vss   vss  sg13_lv_nmos w=24u  l=0.13u ng=12 $ as stage 1

* ----------------------------------------------------------------------------
* Reset state n1 high, n2 and carrier low
* ----------------------------------------------------------------------------
* Every node carries one PMOS and one NMOS reset drain, the unused one tied
* off, so the three stage loads stay equal.
Xrp1  n1      run       vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ ends a frozen edge within 40 ps
Xrd1  n1      vss       vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1  $ dummy of the NMOS resets
Xrn2  n2      run_b     vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1  $ ends a frozen edge within 40 ps
Xrd2  n2      vdd       vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ dummy of the PMOS reset
Xrn3  carrier run_b     vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1  $ ends a frozen edge within 40 ps
Xrd3  carrier vdd       vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ dummy of the PMOS reset

* ----------------------------------------------------------------------------
* Load dummies on n1 and n2
* ----------------------------------------------------------------------------
* carrier drives the buffer input and the synchronizer clock, so n1 and n2
* carry copies of both.
Xbp1  bd1     n1        vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ copy of the buffer input
Xbn1  bd1     n1        vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1  $ copy of the buffer input
Xbp2  bd2     n2        vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  $ copy of the buffer input
Xbn2  bd2     n2        vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1  $ copy of the buffer input
Xsp1  sd1     n1        vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  $ copy of the clock load
Xsn1  sd1     n1        vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ copy of the clock load
Xsp2  sd2     n2        vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  $ copy of the clock load
Xsn2  sd2     n2        vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ copy of the clock load
Xwb1  bd1     vss       cparasitic c=4f                                 $ as the buffer's first node
Xwb2  bd2     vss       cparasitic c=4f                                 $ as the buffer's first node

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Xwc   carrier vss       cparasitic c=2f                                 $ stage pitch, compact ring
Xwn1  n1      vss       cparasitic c=2f                                 $ stage pitch, compact ring
Xwn2  n2      vss       cparasitic c=2f                                 $ stage pitch, compact ring

.ends ring
