* ============================================================================
* ring.spice    Gated current-starved three-stage ring
* ============================================================================

.subckt ring run run_b ring_tune bias_p carrier vdd vss

* run has no load here. The carrier stage is gated from run_b alone, and the
* port stays so the core's netlist and the edge chain keep one interface.

* ----------------------------------------------------------------------------
* Tune decoupling
* ----------------------------------------------------------------------------
* The starve drains kick the gates through Cgd when the ring starts, 60 mV
* at ff_hot behind the pin's 10 kohm. The MIM takes that charge, so the
* carrier holds its setting from the first cycle.
Xdtune  ring_tune vss     cap_cmim   w=57.7u l=57.7u                       $ 5 pF, kick under 5 mV

* ----------------------------------------------------------------------------
* Stage 1, carrier to n1
* ----------------------------------------------------------------------------
* The inverters, NMOS starves and switch are 0.8 of their first sizes. The
* ring's energy per pulse follows its node capacitance, and the fixed wire
* and buffer loads cost only 3% of the top at ss_hot.
Xps1  pq1     bias_p    vdd   vdd  sg13_lv_pmos w=1536u l=0.13u ng=512  $ near full gate, charge reservoir
Xpi1  n1      carrier   pq1   vdd  sg13_lv_pmos w=48u   l=0.13u ng=24   $ unstarved rise, wider only loads the fall
Xni1  n1      carrier   ns1   vss  sg13_lv_nmos w=20u   l=0.13u ng=10   $ sets the top at ss
Xns1  ns1     ring_tune vss   vss  sg13_lv_nmos w=68u   l=0.13u ng=34   $ under 4.0 GHz at the 0.475 V floor, ff_hot

* ----------------------------------------------------------------------------
* Stage 2, n1 to n2
* ----------------------------------------------------------------------------
Xps2  pq2     bias_p    vdd   vdd  sg13_lv_pmos w=1536u l=0.13u ng=512  $ as stage 1
Xpi2  n2      n1        pq2   vdd  sg13_lv_pmos w=48u   l=0.13u ng=24   $ as stage 1
Xni2  n2      n1        ns2   vss  sg13_lv_nmos w=20u   l=0.13u ng=10   $ as stage 1
Xns2  ns2     ring_tune vss   vss  sg13_lv_nmos w=68u   l=0.13u ng=34   $ as stage 1

* ----------------------------------------------------------------------------
* Stage 3, n2 to carrier, gated
* ----------------------------------------------------------------------------
* The switch sits between the starve and the inverter, so pq3 stays at vdd
* while stopped and recharges pw3 at once when run_b falls.
Xps3  pq3     bias_p    vdd   vdd  sg13_lv_pmos w=1536u l=0.13u ng=512  $ as stage 1
Xpw3  pw3     run_b     pq3   vdd  sg13_lv_pmos w=168u  l=0.13u ng=56   $ run switch, about 0.25 pF on run_b
Xpi3  carrier n2        pw3   vdd  sg13_lv_pmos w=48u   l=0.13u ng=24   $ as stage 1
Xni3  carrier n2        ns3   vss  sg13_lv_nmos w=20u   l=0.13u ng=10   $ as stage 1
Xns3  ns3     ring_tune vss   vss  sg13_lv_nmos w=68u   l=0.13u ng=34   $ as stage 1

* ----------------------------------------------------------------------------
* Stopped state carrier low, n1 high, n2 low
* ----------------------------------------------------------------------------
* At the stop, pw3 still holds about vdd and empties into carrier through
* Xpi3. The reset is sized to take that charge and keep carrier under the
* next stage's threshold, so the ring settles within 0.3 ns.
Xrn3  carrier run_b     vss   vss  sg13_lv_nmos w=6u    l=0.13u ng=3    $ absorbs pw3, under 1 ps on the first edge

.ends ring
