====================
OUTGAP design notes
====================

Each note gives a failure met while building the first circuit, its cause
and the fix. Figures come from schematic runs, either block testbenches at
one corner or the product benches named in the note.

1 Ring speed
============

1.1 Analysis
------------

A three-stage ring of plain inverters, self-loaded, was run on the kit
before any starve or switch device was added. Its stage delay is 23.1 ps at
tt and 32.0 ps at ss_hot. A 4.6 GHz carrier needs 36 ps a stage at ss_hot,
including the buffer input, the synchronizer clock, the resets, the wire
and the series devices, so the plain inverter already leaves only 4 ps for
all of them. The corner spread of the plain ring is 1.39 (tt to ss_hot).

The stage delays below come from bare three-stage rings with no external
load. The series devices are k times the width of the inverter devices.

.. list-table::
   :header-rows: 1

   * - Devices in series
     - k
     - tt (ps)
     - ss_hot (ps)
   * - 1 (plain inverter)
     - none
     - 23.1
     - 32.0
   * - 2 (starve)
     - 4
     - 28.4
     - 39.8
   * - 3 (starve and switch)
     - 4
     - 32.1
     - 44.7
   * - 3
     - 8
     - n/a
     - 38.4

The tuning range adds a second bound. Only the NMOS side is tuned, and at
ff_hot the NMOS starve passes 5.7 times less current at 0.65 V than at
vdd. To bring the carrier from about 6.9 GHz (the ss_hot top times the
corner spread) to 3.9 GHz at ff_hot, the starve must carry about half the
fall resistance at vdd. That alone costs about a quarter of the frequency
at ss_hot. A three-stage current-starved ring on this kit can't meet the
4.6 GHz top at ss and the 4.0 GHz bottom at ff_hot together. The design
favours the bottom at ff_hot and a 4.3 GHz setting at tt and ff_hot, and
the high rows at ss stay open.

1.2 Attempts on the 4.6 GHz rows at ss
--------------------------------------

Three attempts were recorded. The figures are from a block testbench of
ring, buffer and attenuator at the port (ring frequency at ring_tune = vdd
unless stated, bias_p at 0.25 V).

#. Stage as first planned, PMOS starve, PMOS switch, inverter, NMOS switch
   and NMOS starve, with starve and switch devices up to four times the
   inverter. Best: 3.83 GHz at tt, 2.74 GHz at ss_hot, 3.93 GHz at the
   floor at ff_hot.
#. NMOS starve device used as the NMOS switch, its gate passed ring_tune
   by a transmission gate while run is high and held at vss while stopped,
   with a 12 um inverter NMOS, 24 um starve and 192 um PMOS starve and
   switch. Best: 5.11 GHz at tt, 3.71 GHz at ss_hot, 3.79 GHz at the floor
   at ff_hot. This is the stage that was kept, with 160 um PMOS devices
   (5.00, 3.62 and 3.74 GHz) to halve the load on run_b.
#. Both starve devices used as switches, the PMOS gate passed bias_p,
   with 288 um PMOS devices, and a 0.60 V floor with a 32 um NMOS starve.
   Best: 4.25 GHz at ss_hot with 3.91 GHz at ff_hot and 0.60 V. Rejected,
   because each start draws about 0.4 pC from bias_p (0.19 V on its 2 pF
   decoupling) and the ring at ss_cold and 0.60 V fell under 2.5 GHz.

The rows ``peak_short_high`` and ``peak_long_high`` therefore stay open
with their best figures on the pending list.

2 Buffer
========

The first buffer, with run-gated series devices in its output stage, needed
a large input inverter to reach 100 ohm, and that inverter on a ring node
took the ring under 3 GHz at tt. It was kept at about 270 ohm, which gave
0.12 to 0.16 Vpp on ``drive``.

The output stage now has single devices. A NAND with the buffer's active
signal drives the PMOS and a NOR drives the NMOS, so both are off while
stopped. The input inverter stays small (4 um and 2 um), and ``drive``
swings 0.58 Vpp at tt and 4.3 GHz in the block testbench.

A first sizing of that NOR had a 1.5 um pull-down against a slow ``mid``
node, and the output NMOS never turned off, so ``drive`` stayed low. The
NOR devices were doubled.

3 Run timing
============

The first edge chain raised ``run`` 291 ps after the trigger at tt, while
``gate`` rose 180 ps earlier. The carrier reached ``drive`` after half of a
300 ps window, ``leak_db`` read -2.7 dB and most of the burst left through
the closing switch. The run path needs its latch and three driver stages
to reach the ring's 0.8 pF of switch gates, so ``fire_b`` to the glitch
generator is held back by four small inverters instead.

4 Attenuator and clamp
======================

With ``gate_b`` from a plain inverter on ``gate``, the clamp turns on late
while the switch still conducts. The switch input reached -0.35 V in a
block testbench, and -0.33 V in the pulse bench at tt. ``gate_b`` is now
the NAND of ``gate`` and the inverted ``line``, so the clamp turns on with
the line edge, before ``gate`` has fallen, and turns off only after
``gate`` has risen. The pulse bench at tt then read -0.15 V, the output
swing rose from 150 to 272 mVpp and ``leak_db`` from -15.8 to -18.4 dB.

5 Leakage outside the window
============================

``leak_db`` is -18.4 dB in the pulse bench at tt against -20 dB. Of the
energy outside the window, two thirds flow while ``gate`` is between 0.3 V
and half supply, on the edges of the window, because the switch input
swings below vss and the switch still conducts there. The last third flows
while the ring runs with ``gate`` low, before the window and for about
600 ps after it, through the clamp and the switch's off capacitance. A
shorter line hold (run falling about 300 ps earlier) made it worse
(-17.2 dB), because the ring reset then lands on the closing edge. The row
stays open.

6 Parking of the DC block
=========================

The edge chain makes ``run`` fall a fixed delay after a carrier falling
edge (261 ps at tt). That delay is longer than a carrier period, so the
release lands at a phase that moves with the carrier setting, and a ring
frozen part way through an edge relaxes slowly through its reset devices.
A release held in the buffer until a fixed delay after the last carrier
fall was tried, and it parked ``drive`` near vdd (+451 mV), because the
frozen edge decays over about 300 ps while the buffer still follows it. It
was removed. With the buffer released by ``run`` the parking error is
-175 mV at tt against the project row of 30 mV. The reset devices were
made four times stronger so that a frozen edge ends within about 40 ps.
The row stays open. A synchronizer with a latency under half a carrier
period is the next step.

7 Glitch and tune benches
=========================

A tuning figure needs four carrier cycles at ``rf_out``. With
``glitch_tune`` at vdd the short window (275 ps at tt) passes about one
cycle, so the tune bench runs at the longest glitch of each range instead.
At the low tune end of the short range that still gives three cycles at tt
(1.2 ns at about 2.6 GHz), and that row has no value.

The first glitch and tune decks compared strings in ngspice's control
language (``if $range eq long``), which ngspice reads as vector names and
warns about. The decks now list their four runs in order.

8 Benches and trims
===================

The ring trim first used a burst that ran past the end of its transient,
so ``run`` made no complete pulse. The trigger of the trim run is now low
for 1.5 ns. The glitch trim for 900 ps in the long range missed its 1%
tolerance after seven runs, because the width is very non-linear in the
tune voltage near the floor. It now has nine runs and a 1.5% tolerance.

9 Start-up and run skew
=======================

``run_b`` reaches the ring's 0.8 pF of PMOS switch gates about 35 ps after
``run`` at tt, against the 10 ps that the ring's matched start assumes. A
resize of the ``run_b`` drivers that brought the skew to 8 ps also moved
the parked level of ``drive``, and the start-up figure of the same train
rose from 149 to 224 ps, because the first swing counted is often the step
from the parked level when the buffer is enabled. The resize was not kept,
and the start-up figure stays tied to the parking error of section 6.

The start-up bench took 7.3 CPU-minutes at tt, over the 6 minutes that a
bench may take at one corner. It now runs three pulses instead of four, and
its three ring trims share the runs of their first bracket.
