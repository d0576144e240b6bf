====================
OUTGAP design notes
====================

Each note gives a failure met while building the core, its cause and the
fix, with the run that gave its figures. Block testbenches live in
``benches/`` and run with ``python3 benches/block.py DECK --corner NAME``.
Figures from them are schematic figures of the blocks named in the deck.

1 Ring
======

1.1 Stage form
--------------

The ring of revision 3 keeps ``ring_tune`` on the NMOS starve gates at DC
and gates the oscillation with one series PMOS switch on ``run_b`` in the
carrier stage. The two plain stages follow the stopped carrier, so the
stopped state is ``carrier`` low, n1 high and n2 low with no contention
current. A 6 um reset NMOS on ``run_b`` holds ``carrier`` low.

The sizes were set in ``benches/ring_block.sp`` (ring, buffer and the
attenuator into the port network, ``run`` and ``run_b`` with 30 ps edges,
``bias_p`` from 0.2 of vdd through 2 kohm). The figures below are from that
testbench at each corner, schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Carrier at ring_tune = vdd (GHz)
     - 6.87
     - 5.07
     - 5.00
     - 8.86
   * - Carrier at the 0.525 V floor (GHz)
     - 1.85
     - 0.64
     - 1.17
     - 3.80
   * - ring_tune for 4.3 GHz (V)
     - 0.671
     - 0.812
     - 0.793
     - 0.552
   * - First edge, ``run_b`` to ``carrier`` (ps)
     - 39
     - 51
     - 51
     - 29
   * - Start-up at 4.3 GHz (ps)
     - 96
     - 122
     - 119
     - 67
   * - Ring current at 4.3 GHz (mA)
     - 3.13
     - 3.07
     - 3.03
     - 3.28
   * - ``run_b`` load (pF)
     - 0.66
     - 0.62
     - 0.62
     - 0.70

The PMOS rise is barely starved, so a wider inverter PMOS only loads the
fall. Going from 72 um to 96 um took the ss_hot top from 4.75 to 4.34 GHz,
and the inverters were set at 60 um and 26 um (2.3 to 1), which gave the
best top for the least current. The PMOS starves are 1536 um. At 1152 um
the ss_hot top drops to 4.97 GHz and the first edge rises from 50 to
51 ps. The switch sits between the starve and the inverter and is 432 um.
At 576 um it added 2.6 ps to the first edge for 0.5% more top.

The floor is 0.525 V. At ss_cold the ring runs at 0.64 GHz there and its
fourth edge comes 2.69 ns after ``run_b`` falls, later than a short burst
lasts. The tune bench therefore takes the low figures at the lowest valid
ring_tune, stepping up from the floor.

1.2 Failures
------------

A switch on the output side of the carrier stage gave a clean stop, but
its drain loaded ``carrier`` and the ss_hot top fell to 3.3 to 4.0 GHz.
It was moved between the starve and the inverter.

With the switch there, ``run_b`` rising kicks the node between switch and
inverter to about 1.47 V, and that charge empties into ``carrier``. With a
2 um reset ``carrier`` sat at 0.5 to 0.7 V for up to 0.5 ns after the stop,
sometimes with one more ring edge. The 6 um reset settles ``carrier`` in
175 to 260 ps and costs under 1 ps on the first edge.

1.3 First circuit
-----------------

The first circuit's ring used the NMOS starve device as the stage's NMOS
switch, its gate passed ``ring_tune`` by a transmission gate while ``run``
was high. It topped out at 3.52 GHz at ss, with a 0.65 V floor, 160 um
PMOS devices and load dummies and a synchronizer clock on its nodes. Three
attempts on the 4.6 GHz rows were recorded with it (a five-high stage at
up to four times the inverter, 2.74 GHz at ss_hot; the switched starve
with 192 um PMOS devices, 3.71 GHz; both starves switched with a 0.60 V
floor, 4.25 GHz, rejected for the charge it took from ``bias_p``). The
switched starve also made ``ring_tune`` a switched-capacitor load. Revision
3 dropped that form.

2 Buffer
========

The buffer is two inverters and does not invert, so ``drive`` rests at vss
while the ring is stopped and moves first on the ring's first edge. A first
input inverter of 8 um and 4 um let ``mid`` fall in about 70 ps, and
``drive`` sat near vdd with 0.14 to 0.16 Vpp of settled swing. Start-up was
150 to 158 ps at ss. The 12 um and 12 um input, whose trip point sits low,
brought it to 119 to 122 ps in the ring testbench. The output stage is
32 um and 12 um, about 65 ohm in triode at tt. A 24 um and 9 um stage still
gave 185 mVpp, but it would lengthen the DC block's time constant by about
20%, and that constant sets the pre-roll.

The first circuit's buffer released ``drive`` with gated predrivers and a
mid-supply keeper, so the DC block held the carrier's mean between bursts.
That parked level made the start-up row unreachable (review finding R11)
and was dropped with revision 3.
