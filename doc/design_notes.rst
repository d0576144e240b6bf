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
   * - ``run_b`` load with the 432 um switch (pF)
     - 0.66
     - 0.62
     - 0.62
     - 0.70

The PMOS rise is barely starved, so a wider inverter PMOS only loads the
fall. Going from 72 um to 96 um took the ss_hot top from 4.75 to 4.34 GHz,
and the inverters were set at 60 um and 26 um (2.3 to 1), which gave the
best top for the least current. The PMOS starves are 1536 um. At 1152 um
the ss_hot top drops to 4.97 GHz and the first edge rises from 50 to
51 ps. The switch sits between the starve and the inverter. It was first
432 um, and was halved to 216 um to save energy in its driver (section 4),
which took the ss_hot top from 5.00 to 4.91 GHz.

The floor was first 0.525 V (0.475 V on the drawn core, section 5.6). At
ss_cold the ring runs at 0.64 GHz at 0.525 V and its fourth edge comes
2.69 ns after ``run_b`` falls, later than a short burst lasts. The tune bench therefore takes the low figures at the lowest valid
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
brought it to 119 to 122 ps in the ring testbench. The output stage was
first 32 um and 12 um, about 65 ohm in triode at tt, and its pull-up is now
36 um (section 2.1). A 24 um and 9 um stage still gave 185 mVpp, but it
would lengthen the DC block's time constant by about 20%, and that
constant sets the pre-roll.

The first circuit's buffer released ``drive`` with gated predrivers and a
mid-supply keeper, so the DC block held the carrier's mean between bursts.
That parked level made the start-up row unreachable (review finding R11)
and was dropped with revision 3.

2.1 First pulse after idle
--------------------------

The startup bench first counted only the later pulses of a three-pulse
train, because the first starts from the operating point. A pulse after
idle starts from that same state, with the DC block fully discharged
through the clamp, and at ss_cold the first rise of ``drive`` into the
empty block and the clamp flattened close to the 90% level. With the 32 um
pull-up the first pulse after idle read 150.38 ps at ss_cold and 4.0 GHz,
against 150 ps, and a pulse after a one 143.14 ps, because the block still
holds part of its charge then (startup bench, extracted core). The bench
now fires the train 1 1 0 0 0 0 0 0 0 0 0 0 1 1 at each carrier and counts
every pulse, so the first pulse and the one after 20 ns of zeros are
both held to the row.

The output pull-up sets that first rise. A wider pull-up also lets the
buffer's output mean settle sooner, which lowers the residual step, but
it raises the drive's duty (0.63 at 36 um and 0.65 at 48 um at tt in the
model's tables), and the model's line error grows with it at tt. A change
was kept only if the model's line error stayed within a tenth of its
2.66 dB (section 8.6). The runs are listed below. The drawn rows come from
the startup, pulse and model benches on the extracted core at the four
corners. The scaled rows come from the same benches on the 32 um
extraction with the device's width scaled in place, wiring unchanged.

.. list-table::
   :header-rows: 1

   * - Change
     - Start-up at ss_cold (ps)
     - Worst step (mV)
     - Worst line error (dB)
     - Result
   * - None, 32 um pull-up
     - 150.38
     - 35.33 (ss_hot)
     - 2.66 (ss_hot)
     - row missed
   * - 48 um pull-up, drawn
     - 122.19
     - 24.59 (ss_hot)
     - 3.35 (tt)
     - left out
   * - 40 um pull-up, scaled
     - not run
     - not run
     - 3.13 (tt)
     - left out
   * - Ring switch 216 um for 168 um, scaled
     - 148.48
     - not run
     - 2.61 (ss_hot)
     - too little
   * - 36 um pull-up and 216 um ring switch, scaled
     - 135.03
     - not run
     - 2.89 (ss_hot)
     - not taken
   * - 36 um pull-up, drawn
     - 137.28
     - 33.50 (ss_hot)
     - 2.90 (ss_hot)
     - kept

The wider ring switch gains little once the bench retrims the ring,
because most of its gain at a fixed ``ring_tune`` came from a faster
carrier, and it would add load to ``run_b``. The 36 um pull-up alone was
taken. The energy bench at tt reads 12.83 pJ against 12.77 pJ before, and
the output swing at ss_hot falls from 256.8 to 250.7 mVpp (clean-clone
runs). In one run with 1 nH in series with the 1 ohm supply source (the
fixture changed for that run alone), the same core read 155.85 ps for the
first pulse of a train at ss_cold and 4.0 GHz, so the start-up row holds
only with the supply source of the operating conditions.

3 Window timing
===============

3.1 Run path
------------

``run`` must rise within 150 ps of the trigger's fall at ss_cold, where a
fanout-of-four inverter takes 77 ps. A six-stage taper from a small input
gave 238 ps, so the trigger pin drives the run gate directly:
``go = not(trigger and hold_a or hold_b)``, with 540 um of PMOS on the pin,
then one inverter into the ring's switch (460 um and 260 um at first, cut
to 210 um and 104 um in section 4). The pin carried about 0.6 pF, 30 ps
behind a 50 ohm driver, before that cut. A small copy of the run gate and
two inverters give ``run`` within 10 ps of ``run_b``.

The first stop logic released through five slow stages, and the rearm delay
at ss was 350 to 410 ps. It was split in two. ``hold_a`` is ``fire_b``
delayed by two stages and stops the ring after the trigger rises.
``hold_b`` is ``line and gate_b and not fire_b`` (or enable low), through a
NAND3, two taper inverters and a NAND2, and stops the ring once the delay
line has closed the window. The ``fire_b`` term releases ``hold_b`` as soon
as ``fire_b`` rises, so the next trigger always restarts the ring. ``line``
rises slowly, so it is buffered, and ``gate_b`` sits at the top of the NAND3
stack because it arrives last.

3.2 Pre-roll
------------

The pre-roll must hold about 2.5 time constants of buffer, DC block and
clamp at ff_hot, and stay short at ss for the 500 MHz long-range timeline.
The time constant, from a replica of buffer, DC block and clamp, is 97, 128,
137 and 73 ps at tt, ss_cold, ss_hot and ff_hot, a ratio of 1.75 to 1.88
from ff_hot to ss. Minimum-length gates give 2.14. A transmission gate
charging a capacitor tracked worse (2.2), because its resistance near
mid-rail rises at 1.14 V. Half-micron devices charging a 6 fF MIM track at
1.67 to 1.84, and the pre-roll comes out at 3.7 to 4.1 time constants at
every corner.

3.3 Glitch and clamp drive
--------------------------

With the wire loads of every internal net in place, the glitch at
``glitch_tune`` = vdd was 540 ps (short) and 670 ps (long) at ss. The first
stage starve was widened to 4 um and the last stage skewed (12 um and
1.5 um), which gave 430 and 591 ps. A 0.3 um follower on ``bias_p`` holds
the timing node ``s2`` in standby, when every PMOS starve is cut.

``gate_b`` first rose late at the window's close, and ``sw_in`` reached
-0.34 V at ss_cold. ``gate_b`` is now the NAND of an unsloped NOR of
``fire_b`` and ``line`` (the window) and a skewed inverter on ``gate`` (the
sense), so it rises one stage after the window closes while ``gate`` is
still over 0.75 V, and it reaches 0.45 V on the way down only once ``gate``
is over 1.1 V. In glitches shorter than the specified range (220 to 290 ps
at tt and ff_hot) the clamp did not release at first, which a stronger
pull-down on ``gate_b`` fixed.

3.4 Enable
----------

The bias takes ``active``, the NAND of ``enable_b`` and ``run_b``, so an
enable fall waits for the window to end. With a slow ``active`` the ring
restarted after an enable fall inside a 500 MHz train. ``active`` now falls
within 100 ps of ``run``, and ``hold_b`` has a 100 um pull-up on ``active``.
In standby with the trigger held low, 540 um of series PMOS leaked 2.68 uA
at ff_hot. Its partner on ``hold_b`` was given a 0.15 um gate, which brought
the core to 2.31 uA in the standby testbench.

The new ring puts about 4.6 mm of PMOS gate on ``bias_p``, so the divider
settles with about 33 ns instead of 7.7 ns. At a 40 ns wake-up a long glitch
still came out at 668 ps at ss_cold. The wake-up time is 100 ns.

3.5 Figures
-----------

The figures below are from ``benches/timing_core.sp`` and its companions
(schematic, ring_tune at 4.3 GHz, 500 MHz train in the long range, glitch
near 900 ps).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Trigger fall to ``run`` rise (ps)
     - 83
     - 115
     - 112
     - 61
   * - ``run_b`` edges, worst (ps)
     - 34
     - 39
     - 40
     - 31
   * - Pre-roll, first ``drive`` edge to ``gate`` at 0.45 V (ps)
     - 362 to 369
     - 429 to 486
     - 485 to 518
     - 295 to 299
   * - Residual step (mV)
     - 13 to 19
     - 10 to 22
     - 10 to 21
     - -22 to 26
   * - t_return, worst (ps)
     - 341
     - 522
     - 505
     - 239
   * - ``run`` fall to the next trigger, 900 ps case (ps)
     - 391
     - 210
     - 180
     - 507

Two limits of the timing stay. A trigger whose high time is shorter than the
``fire_b`` delay (430 ps at tt, 560 to 600 ps at ss) after a window that the
line closed restarts the ring only when ``fire_b`` rises, so the trigger's
high time must be at least that delay. In the 900 ps long-range case at ss,
``drive`` is still at 0.60 to 0.66 V when ``run`` rises again, because the
window closes only about 200 ps before the next trigger and the DC block
discharges slowly through the buffer's 12 um NMOS. The residual step stayed
within 22 mV there.

3.6 Glitch range under mismatch
-------------------------------

With ten mismatch samples the drawn core's long-range maximum at ff_hot
read 788 to 1043 ps (sigma 71.5 ps) against 900 ps, and its short-range
maximum 570 to 753 ps against 600 ps, after the clamp and ring changes of
sections 4.1 and 5.8 (glitch bench on the extracted core). Near the
0.60 V floor the 1.4 um by 0.13 um tuned starve sat close to threshold,
where its current spreads most. It is now 2.28 um by 1 um, about 13 times
the gate area, so its threshold spread is about 3.6 times smaller, and the
floor is 0.52 V. The wider starves of the first two stages (32 and 16 um),
the 4 um switch and the 48 um starve of the output stage keep the rest of
the line fast, so the tuned stage sets the delay and the range capacitor
(4.8 um square) places the long range. A weak output pull-down (1 um)
keeps the line's trip point high on the slow fall of ``s2``. The figures
below are from the clean-clone run on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal, worst corner
     - Ten samples
     - Limit, goal
   * - Shortest glitch, short range (ps)
     - 361.2 (ss_hot)
     - 315.0 to 329.3 (ss_cold)
     - 450, 427.5
   * - Shortest glitch, long range (ps)
     - 510.0 (ss_hot)
     - 445.8 to 459.8 (ss_cold)
     - 650, 617.5
   * - Longest glitch, short range (ps)
     - 693.3 (ff_hot)
     - 678.3 to 734.4 (ff_hot)
     - 600, 630
   * - Longest glitch, long range (ps)
     - 1019 (ff_hot)
     - 996.2 to 1088 (ff_hot)
     - 900, 945

The wider first and output stages put about 80 um more PMOS gate on
``bias_p``, and the energy at tt stays at 12.77 pJ.

4 Energy
========

The energy bench at tt read 16.9 pJ against 15 pJ on the first schematic
of revision 3. ``benches/energy_split.sp`` gives each block's supply its own
source (all ones at 500 MHz, long range, glitch near 900 ps, ring at
4.3 GHz). Its split, in pJ per pulse at tt with ring_tune at 0.674 V and
glitch_tune at 0.795 V (schematic), is given below.

.. list-table::
   :header-rows: 1

   * - Block
     - Before
     - After
   * - Edge chain
     - 5.97
     - 3.69
   * - Glitch
     - 0.69
     - 0.69
   * - Ring
     - 6.40
     - 6.32
   * - Buffer
     - 3.82
     - 3.87
   * - Bias
     - 0.12
     - 0.12
   * - Total
     - 17.16
     - 14.80

The edge chain's share was the capacitance of ``go``, which the trigger's
Miller coupling doubles, and of ``run_b``. The ring's switch was halved to
216 um, which halved the ``run_b`` load to 0.33 pF, and the run_b driver
(210 um and 104 um), the run gate and the hold drivers were scaled with it.
Beyond about 0.55 of the old size the run gate's pull-up only added load.
Halving the copy of the run gate that drives ``run`` made ``run`` 15 to
26 ps late against ``run_b``, because fixed wire loads dominate such small
devices, so its gate was doubled instead. Short-circuit current at the
trigger's fall was checked and is not a main cost, and ``hold_b`` never
switches with a 50% trigger, because the trigger side ends every window.

4.1 Room for the calibration
----------------------------

The drawn core read 14.27 pJ, and the calibration blocks will add about
0.2 to 0.3 pJ in pulse mode, so the energy was brought under 13.75 pJ
first. The ring's inverters, NMOS starves and switch were scaled to about
0.8 (inverters 48 um and 20 um, starves 68 um, switch 168 um), because its
energy follows its node capacitance while its top at ss_hot drops only
about 3%. The run_b driver (144 um and 84 um) and the run gate were scaled
with the lighter switch. The split below is from the extracted core at tt
(energy bench conditions), with each device's supply terminal moved to a
source of its block by its net prefix, and the blocks add up to the bench's
total.

.. list-table::
   :header-rows: 1

   * - Block
     - Before (pJ)
     - After (pJ)
   * - Edge chain
     - 3.64
     - 3.25
   * - Glitch
     - 0.87
     - 0.87
   * - Ring
     - 5.49
     - 4.50
   * - Buffer
     - 4.15
     - 4.15
   * - Bias
     - 0.12
     - 0.12
   * - Total
     - 14.27
     - 12.88

``benches/energy_split.sp`` on the schematic gives 14.09 pJ after the
change, with the edge chain at 5.03 pJ against 3.25 pJ extracted. The
difference was not traced. The deck's trims at ss and ff predate the
smaller ring, so only its tt figures are current.

Three failures were met on the way. With the run gate's pull-up halved
and ``hold_b``'s drivers skewed for a fast release, ``hold_b`` rose weakly
and the ring stopped up to 130 ps late after a window that the line closed
(ss_hot). Its 56 um pull-up and the original skew of its first taper were
kept. With the run_b driver at 168 um and 84 um, ``run`` fell 10.2 to
10.5 ps after ``run_b`` rose at ss_hot, because the driver sped up on its
lighter load and the copy did not. The driver's PMOS was cut to 144 um and
the copy's first inverter widened to 24 um and 12 um, which holds both
edges within about 5 ps. The third is in section 5.5.

5 Drawn core
============

5.1 Drawing
-----------

``layout/outgap.py`` places the kit's PCells from one device table a
block, copied from the block's netlist, in row pairs with a channel of
Metal3 tracks between them, one a net. The first drawing put each block in
one row pair and joined the blocks with Metal4 spines the height of the
core. Extracted, the ring's n1 carried 104 fF, n2 91 fF, ``carrier``
176 fF and ``run_b`` 277 fF, against estimates of 2 to 6 fF. The ring is now
drawn by its own function, with its three stages side by side, the
inverters of all stages in one central row pair and each 1536 um starve
folded into 16 parts over 8 row pairs. The buffer abuts the ring's centre
rows and the attenuator abuts the buffer. The wiring of n1, n2 and
``carrier`` is 9.0 to 9.5 fF and that of ``run_b`` 40.5 fF. The core is
214.58 um by 201.45 um.

The drawing failures met, each with its fix, were: capacitor plate taps
read before the capacitors were placed (read when the tracks are drawn),
two nets on one Metal3 lane (one lane a net), a route ending on a Metal4
riser without a via, a decap overlapping a block's MIM, supply strap
pieces left as islands around capacitors (buses at both ends, and a piece
is kept only if it reaches a bus), two block straps of different nets at
the same place, and the kit's rules M5.c1, TV1.d, M5.f, MIM.e, TM1.a,
TM1.b, NW.b and NBL.a at strap ends, plates, wells and taps.

5.2 Extraction
--------------

Magic lists every finger of a multi-finger transistor as a transistor of
its own. The kit's model gives a lone finger about 45% more gate
capacitance than the same finger inside a multi-finger device (20.8 fF
against 30.4 fF for 13 fingers of 2 um at ss_hot, from an AC run), and a
three-stage ring of 60 um and 26 um inverters ran at 9.2 GHz with its
fingers joined and at 6.8 GHz with its fingers apart. The DC currents
agree exactly. The whole core as Magic lists it ran at 4.33 GHz at ss_hot
with ring_tune at vdd, against 5.42 GHz with its fingers joined, and a
6 ns transient took 5.5 CPU-minutes instead of 19 s. The benches therefore
run on Magic's extraction with the fingers of each transistor joined again
into one device of ng fingers (``outgap/netlist.py``, run by
``make extract``), which is the form that the schematic and the kit's
model use, and which keeps every extracted capacitor. The finger-by-finger
figure stays on the pending list.

5.3 Glitch on the drawn core
----------------------------

The first extraction read the short glitch at ``glitch_tune`` = vdd at
505 ps at ss_hot and the long one at 672 ps, over 450 and 650 ps, because
the drawn ``line``, ``gate`` and ``fire_b`` carry about 23 fF of wiring
each. Widening the tuned starve alone shortened the long glitch at the
floor at ff_hot under 900 ps (923 ps with 0.85 um). The tuned starve is now
1.4 um with a 2 um switch, the range capacitor 5 um square, and the glitch
floor 0.60 V, where the delay line still gives its longest glitch at
ss_cold (4.9 ns) inside the glitch bench's 8 ns window. The drawn core then
gives 446 and 549 ps at ss_cold and 438 and 549 ps at ss_hot at vdd, and
658 and 922 ps at ff_hot at the floor (``signoff sim`` of the glitch bench
on the extracted core).

5.4 Clamp release on the drawn core
-----------------------------------

On the extracted core the output swing at ss_hot read 82 to 86 mVpp for a
one after a zero, against 195 mVpp for a one after a one. ``gate_b`` fell
266 ps after ``gate`` rose and rose again 80 ps later, so the clamp held the
switch's input for most of a 450 ps window. The sense inverter on ``gate``
was skewed to trip near 1.1 V, which ``gate`` barely reaches at 1.14 V, and
the sense path and the clamp NAND were slow into their drawn loads. The
sense inverter now trips near 0.6 V, still well over the switch's
threshold, its second stage and the NAND's pull-down are twice as wide, and
``gate_b`` falls 183 ps after ``gate`` rises at ss_hot. The worst swing at
ss_hot rose to 148 mVpp. A faster NOR for the window was tried as well, but
its larger gate on ``line`` lengthened the shortest glitch over 450 ps, and
it was dropped.

5.5 Rearm on the drawn core
---------------------------

On the extracted core the pre-roll and latency at ss_hot reached about
0.98 ns, so with ``glitch_tune`` at vdd the next trigger fell before
``fire_b`` had risen, ``hold_b`` still held the ring, and the rearm delay
read 177 to 183 ps against 150 ps. The pre-roll capacitor was cut from 2 um
to 1.4 um square and the PMOS that charges it for the ``fire_b`` rise
widened from 4 to 5 um. The rearm delay at ss_hot became 145 ps, and the
residual step stayed under 14 mV at tt and ff_hot.

The rearm delay at ss_hot still read 147 ps. After a window that the
delay line closed, ``hold_b`` took 313 ps to release from ``fire_b``
rising (glitch_tune at vdd), so it was still high when the next trigger
fell and the run gate waited on it. Skewed release stages on ``end_b``
(a 16 um pull-up on ``fire_bb``), ``end`` (a 12 um pull-down) and
``end_d`` (a 28 um pull-up) cut that release to about 234 ps, so ``hold_b``
falls before the trigger. The rearm delay now equals the first pulse's
trigger-to-run delay, 101 ps at ss_hot and ss_cold.

5.6 Ring floor on the drawn core
--------------------------------

With its fingers joined the drawn ring runs faster than the schematic
with its wire estimates (5.44 GHz at ss_hot at vdd), and at ff_hot the
0.525 V floor gave 4.67 GHz, over the 4.0 GHz low rows. The ring floor was
lowered to 0.475 V, which gives about 3.6 GHz at ff_hot. The tune bench
then found no valid peak under 4.0 GHz there. Between 3.6 and 4.1 GHz the
largest line at ``rf_out`` was the carrier's second harmonic (7.4 GHz at
the floor), which the port's high-pass passes while it takes the
fundamental near its 3.6 GHz corner, and which the buffer made strong by
giving ``drive`` an uneven duty cycle: its input inverter had equal widths,
so its trip point sat low. The tune bench's step of 50 mV also jumped from
the invalid floor straight to 4.66 GHz. The input inverter is now 16 um and
8 um, with its trip point near mid-supply, and the tune bench finds the
lowest valid ring tune by halving. The drawn core then gives a valid
3.72 to 3.75 GHz at the floor at ff_hot, and start-up at ss_hot rose from
108 to 135 ps.

5.7 Residual step
-----------------

The residual step is the mean of the switch's input over the first carrier
period after ``gate`` rises through 0.45 V. With the buffer's input trip
point at mid-supply the carrier at ``rf_out`` grew (346 mVpp at tt against
285 mVpp), and the step read 41, 34, 31 and -33 mV at tt, ss_cold, ss_hot
and ff_hot on the drawn core, against 30 mV. The clamp is still letting go
during that period (``gate_b`` falls about 180 ps after ``gate`` rises at
ss_hot), so the switch's input grows from a clamped level to its full swing
within the period, and the mean of a growing carrier depends on its phase
at the opening, which changes sign from corner to corner. The attempts so
far, each from the pulse bench on the extracted core, are listed below.

#. Pre-roll capacitor 2 um square, buffer input 12 um and 12 um: 8 to
   15 mV at every corner, but the ring floor at ff_hot gave no valid peak
   under 4.0 GHz (section 5.6).
#. Pre-roll capacitor 1.7 um square with a 1.3 um discharge device (a
   pre-roll about 15% shorter): 24.5 mV at ss_hot with the old buffer.
#. Buffer input 16 um and 8 um (the final form): 31 to 41 mV.
#. Clamp released on the gate's slope (section 5.8): 28.2, 43.2, 33.8 and
   -20.7 mV at tt, ss_cold, ss_hot and ff_hot.

With the release of section 5.8 the step follows the release's strength
and the gate's rise. A release that starts later lowers it, and the slower
gate rise that holds the short glitch at ss_cold raises it there. On a
12.8 um NOR pull-up at ss_cold, a 4 um release in place of 5 um gave 35
and 28 mV against 42 and 42 mV (``benches/lines_core.sp``), and it is the
next attempt. The row stays on the pending list as unmet.

5.7.1 Release strength and pre-roll
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step has two parts. The buffer's output mean is still rising when the
switch opens, by about 100 mV a carrier period at ss_cold and tt and 30 mV
at ff_hot, because the ring's swing and duty settle over several periods.
The DC block lags it, so the switch's input opens with a positive offset
of about 30 mV at tt and ss_cold. The clamp's release then weights the
first period toward its end, which adds a term that follows the carrier's
phase at the opening. That term is small at ss_cold and large at ss_hot
and ff_hot, where it is negative. The ring held off (ring tune at 0 V)
gives under 4 mV, so feedthrough from ``gate`` and ``gate_b`` is not the
source.

A weaker release shrinks the phase term. Below 4 um it gained nothing more
at ss_cold (3.5 um gave the same 36 mV). A larger clamp (40 um) lowered
the clamped offset but raised the step at ss_cold to 42 mV. The pre-roll
was lengthened with a narrower discharge device (``Xrn``), because the
MIM alone moved it by only 7 ps at ss_cold for 25% more area.

The pre-roll has a hard limit at ss_hot. ``hold_a`` follows ``fire_b``
by two stages, and a trigger that rises while ``hold_a`` is still high
stops the ring. With the 1 ns trigger of the pulse bench, a 0.65 um
``Xrn`` (``fire_b`` 900 ps after ``run`` at ss_hot) stopped the ring as
``gate`` opened, and the swing fell to 119 mVpp. At 0.75 um (845 ps) the
ring still ran. The final 0.85 um gives 803 ps, against 786 ps before.

The attempts, each from the pulse bench on the extracted core, are listed
in the table below in mV.

.. list-table::
   :header-rows: 1

   * - Release, ``Xrn``
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 5 um, 0.9 um (before)
     - 27.9
     - 44.8
     - 34.9
     - -20.1
   * - 4 um, 0.65 um
     - not run
     - 33.0
     - ring stopped
     - -2.0
   * - 4 um, 0.85 um (final)
     - 34.4
     - 34.5
     - 35.2
     - -26.0

The final form lowers the worst corner from 44.8 to 35.2 mV and moves tt
from 27.9 to 34.4 mV, so the row is still unmet and stays on the pending
list. Meeting it needs the buffer's output mean to settle within the
pre-roll, or more time between the end of the pre-roll and the trigger's
rise at ss_hot.

The other figures of the final form on the extracted core are given
below (``pulse``, ``model``, ``rearm`` and ``glitch`` benches).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``vpp_mv``
     - 326.4
     - 270.3
     - 258.2
     - 333.6
   * - ``input_min_v``
     - -0.100
     - -0.082
     - -0.105
     - -0.125
   * - ``leak_db``
     - -33.1
     - -35.3
     - -35.9
     - -28.7
   * - ``lines_transistor_db``
     - 18.7
     - 19.4
     - 20.1
     - 19.2
   * - ``run_delay_ps``
     -
     - 100.6
     - 99.3
     -
   * - ``short_min_ps``
     -
     - 430.8
     - 426.3
     - 225.7
   * - ``long_max_ps``
     -
     - 4909
     - 3122
     - 915.0

No pulse was in error at any corner. Before the change the same glitch
bench gave 913.8 ps for the longest glitch at ff_hot.

The output pull-up of section 2.1 moves the step as well, because a
stronger pull-up lets the buffer's output mean settle sooner. At 36 um the
step reads 30.72, 32.65, 33.50 and -25.94 mV at tt, ss_cold, ss_hot and
ff_hot, and at 48 um it met the row with 22.39, 21.70, 24.59 and
-22.42 mV (pulse bench, extracted core). The 48 um pull-up was left out
for the model's line error (section 2.1), so the row stays unmet.

5.8 Lines under 2 GHz
---------------------

The lines of a random OOK train at 500 MHz are the Fourier series of one
slot's pulse, so the ``model`` bench takes them from the transistor pulse
pair (``lines_transistor_db``). On the drawn core the one after a one at
the 450 ps setting is the worst pulse, with its line at 1.5 GHz 15.5 dB
under the highest line at tt and 13.7 dB at ss_cold (the one after a zero
gives 22.0 and 14.0 dB), against 16 dB.

``benches/lines_split.sp`` separates the sources. The extracted core fires
a zero, a one and a one at 4.3 GHz and 450 ps, and copies of the buffer,
attenuator and port are driven by ideal sources that replay its carrier,
``gate`` and ``gate_b``, each copy with one part changed. The copies are
listed below.

.. list-table::
   :header-rows: 1

   * - Copy
     - Change
   * - base
     - none, to check the copy against the core
   * - no feedthrough
     - base less a copy whose carrier is held low
   * - settled
     - carrier of a second core started about two periods earlier and
       trimmed into phase, so the DC block is settled at the opening
   * - slow close
     - ``gate`` fall twice as slow at the same half-supply width
   * - 50% duty
     - carrier rise delayed so ``drive`` runs near 50% duty
   * - clamp follows
     - ``gate_b`` replaced by vdd minus ``gate``
   * - follows at opening
     - as above up to the middle of the window, ``gate_b`` after it
   * - follows at close
     - ``gate_b`` up to the middle of the window, as above after it

The lines at 0.5, 1.0 and 1.5 GHz of each copy are given below in dB under
its own highest line, for the one after a zero and the one after a one, at
tt and at ss_cold.

.. list-table::
   :header-rows: 1

   * - Copy
     - tt, after 0
     - tt, after 1
     - ss_cold, after 0
     - ss_cold, after 1
   * - core
     - -37.6, -29.6, -21.6
     - -31.7, -21.3, -14.9
     - -29.2, -19.7, -14.0
     - -25.9, -18.1, -13.7
   * - base
     - -36.1, -27.6, -20.3
     - -30.9, -20.6, -14.4
     - -28.9, -19.3, -13.7
     - -25.5, -17.9, -13.7
   * - no feedthrough
     - -37.9, -31.4, -22.3
     - -33.9, -23.0, -15.6
     - -32.0, -21.7, -14.9
     - -26.2, -18.9, -14.0
   * - settled
     - -39.3, -28.1, -20.4
     - -28.6, -20.2, -14.5
     - -26.9, -18.9, -13.8
     - -27.5, -18.8, -14.3
   * - slow close
     - -34.6, -23.7, -17.0
     - -29.2, -19.6, -13.6
     - -29.1, -19.8, -14.5
     - -25.6, -18.4, -14.6
   * - 50% duty
     - -34.3, -23.3, -16.3
     - -29.6, -20.2, -14.0
     - -29.7, -19.7, -14.0
     - -26.5, -19.3, -15.4
   * - clamp follows
     - -34.9, -26.8, -25.6
     - -32.5, -33.2, -34.2
     - -35.4, -26.4, -20.5
     - -30.5, -21.3, -17.8
   * - follows at opening
     - -34.0, -30.3, -29.8
     - -28.9, -29.4, -27.6
     - -33.8, -25.2, -19.5
     - -29.2, -22.5, -20.0
   * - follows at close
     - -32.6, -31.1, -25.5
     - -34.6, -23.9, -17.2
     - -30.3, -20.4, -14.7
     - -27.5, -17.7, -12.8

The copy reproduces the core within 1.3 dB. The gate and clamp
feedthrough alone stands 28 to 32 dB under the base copy's highest line and
costs 0.3 to 2 dB. A settled DC block gains under 0.7 dB, so the residual
step is not the source. The slower close and the 50% duty move the line
by -3.3 to +1.7 dB, not always for the better. The clamp is the source.
``gate_b`` falls 138 ps (tt) and 194 ps (ss_cold) after ``gate`` rises
through half supply and rises again 68 and 85 ps before ``gate`` falls
through it, so the burst at ``rf_out`` lasts about 240 ps at tt and 170 ps
at ss_cold, one carrier period, with the clamp's sharp edges. Letting the
clamp go on the gate's own slope gains 6 to 13 dB, and most of it comes
from the opening. The switch input stays over -0.11 V in every copy
except the slow close, which reaches -0.21 V at ss_cold.

Two attempts drove the NAND's lower device from ``gate`` itself, with the
sense inverters removed, so ``gate_b`` falls one stage after ``gate``
rises (``model`` bench).

#. 8 um: ``gate_b`` fell only 15 ps earlier at tt, because the device is
   too weak for the roughly 200 fF of ``gate_b``, and the ramp it made was
   slower. The one after a one read 14.5 dB at tt (19.2 dB after a zero),
   and at ss_cold the extra load on ``gate`` put the shortest short-range
   glitch over 450 ps, so the bench found no 450 ps setting.
#. 24 um: ``gate_b`` fell 96 ps after ``gate`` rose through half supply
   at tt (138 ps before), but the gate's rise slowed from 114 to 140 ps and
   the clamp still let go after the switch was fully on. The one after a
   one read 14.8 dB and the one after a zero 18.5 dB at tt. ss_cold was not
   run, since the 8 um form already lost its 450 ps setting there.

Both were taken back.

The clamp drive now starts the release from ``fire_b`` itself. ``gate_b``
is the NAND of ``fire`` and ``line_b``, each one inverter from ``fire_b``
and ``line``, and the window gate and the sense inverters are removed. Its
pull-down is two 5 um devices in series (4 um since section 5.7.1),
weak enough that ``gate_b`` falls on about the gate's own slope. It crosses half supply 30 to 41 ps
(tt) and 38 to 61 ps (ss_cold) after ``gate`` rises through it, against
138 and 194 ps before. Its pull-ups (48 um on ``line_b``, 16 um on
``fire``) bring it back up 97 to 110 ps before ``gate`` falls through half
supply at both corners. Nothing new loads ``gate``.

The design failures met on the way are listed below.

#. The first drawing routed ``line_b`` beside ``line`` along the whole
   row (8.7 fF), which slowed ``line`` at the close. A second order coupled
   0.7 fF from ``fire_b`` onto ``glitch_tune``, and the kick on the tuned
   starve's gate lengthened the delay line by 13 ps at tt. Both inverters
   of the clamp drive now sit at the clamp end of the row, beside the NAND.
#. With less load on ``line`` (the old window gate's 16 um and a 20 um
   ``Xq2``), the long glitch at the ff_hot floor fell from 919 to 887 ps,
   because a light ``line`` trips on a slow ``s2`` early. ``Xq2`` stays at
   24 um and the line inverter at 8 um and 16 um, which restore the load.
#. The gate opened earlier without the sense inverter, which lengthened
   the short glitch at ss_cold to 458 ps. The NOR's pull-up is now
   13.6 um, which delays the opening about three times more at ss_cold
   than at ff_hot.

The release was swept on the first form of the drive, with a 24 um NOR
pull-up and fixed tune levels (``benches/lines_core.sp``, ss_cold, one
after a one, line at 1.5 GHz): 4 um gave -21.9 dB and a step
of 9 mV, 6 um -23.9 dB and 13 mV, 8 um -22.1 dB and 26 mV, 12 um -20.9 dB
and 41 mV, 16 um -20.3 dB and 50 mV. A later release lowers the step and
an earlier one raises it.

The figures below are from the ``model`` bench on the extracted core, in
dB under the highest line.

.. list-table::
   :header-rows: 1

   * - Pulse
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 450 ps, after a zero
     - 32.2
     - 24.6
     - 26.2
     - 24.9
   * - 450 ps, after a one
     - 22.5
     - 23.1
     - 26.5
     - 26.0
   * - 600 ps, after a zero
     - 21.4
     - 18.1
     - 21.5
     - 19.4
   * - 600 ps, after a one
     - 20.3
     - 20.2
     - 20.6
     - 18.5
   * - ``lines_transistor_db``
     - 20.3
     - 18.1
     - 20.6
     - 18.5

The 600 ps setting now sets the row. The model did not follow the
transistors: ``lowband_error_db`` reads 3.2 dB at ss_cold (1.7, 2.6 and
1.2 dB at tt, ss_hot and ff_hot), over its 3 dB row, and
``lines_error_db`` 4.4, 3.2, 1.3 and 1.2 dB, against 1 dB.

The other figures of the extracted core after the change are given
below (``pulse``, ``startup``, ``bandwidth`` and ``glitch`` benches). The
energy at tt fell from 14.27 to 14.18 pJ.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``vpp_mv``
     - 345.5
     - 268.9
     - 250.1
     - 343.2
   * - ``input_min_v``
     - -0.100
     - -0.082
     - -0.122
     - -0.124
   * - ``leak_db``
     - -34.7
     - -34.4
     - -35.1
     - -30.2
   * - ``step_mv``
     - 28.2
     - 43.2
     - 33.8
     - -20.7
   * - ``stress_v``
     - 1.41
     - 1.18
     - 1.27
     - 1.50
   * - ``startup_ps``
     - 109.9
     - 137.5
     - 136.1
     - 70.8
   * - ``bw_ghz``
     - 3.73
     - 4.15
     - 3.88
     - 8.06
   * - ``short_min_ps``
     -
     - 433.8
     - 428.9
     - 228.1
   * - ``long_max_ps``
     -
     - 4920
     - 3114
     - 927.9

No pulse was in error at any corner. The shortest glitch was 440 ps at
ss_cold before and the longest 919 ps at ff_hot.

5.9 Parallel builds
-------------------

With three circuit faults, signoff builds three patched copies of the
drawing side by side. One clean-clone run failed the standby fault's
build: the kit's PCell library writes a preprocessed module under a fixed
name in the temp folder and deletes it as it loads, and a neighbouring
build had already deleted it. The drawing script now gives the library a
temp folder of its own and removes it on exit. Three builds run at once
gave drawings identical to a single build (KLayout's layout comparison).

6 Measurements
==============

Forty one-line breaks of ``outgap/measure.py`` were run against the unit
tests (a min taken as a max, a scale or time step dropped, an edge or sign
swapped, a count off by one, an error path removed, a threshold halved or
doubled, a window moved). The first round caught 28 of 40. Tests were added
for the missed ones (the spectrum's scale and error paths, the bandwidth's
error paths, the start-up's held and floating levels, the opening step's
averaging period, the gate stress's sign, the first effect of an edge pair
and the skipped first edge of each burst). The last round, run after the
settled swing was taken over one carrier period and with one more test for
it, caught all 40.

Forty-seven one-line breaks of ``outgap/model.py`` and ``outgap/tables.py``
were run against their unit tests in the same way. The first round caught
34. Most of the misses came from one fault in the tests: ``pytest.approx``
keeps an absolute tolerance of 1e-12 even when a relative one is given, so
every comparison of a capacitance, a charge or an energy in farads,
coulombs or joules passed whatever the value. Those comparisons now set
no absolute tolerance (the same fault was mended in two older tests of
the supply energy and the junction areas). Tests were added for the
clamp's gate drive from its input side, the port's loss, the pull-up's
use while the source is high, a glitch entry whose slot opens on the
previous window's ``run_b`` rise, and a glitch table that does not
shorten. The last round caught 46 of 47. The one left moves the envelope
fit's first guess of tau to a tenth, from which the fit still converges
to the same answer.

A later set of held-out breaks of ``outgap/measure.py``, ``outgap/model.py``,
``outgap/tables.py`` and ``outgap/trim.py`` passed every unit test in 16 of
40 cases. Tests were added for each kind among them: the gate-charge
integral taken at half-differences of its grid (a capacitance that rises
with the gate), period and edge-time pairs that skip an edge, the
half-width of a spectral band (tones a quarter band either side of a band's
edge), the first solver step reading an unset state (a charged capacitor
and a conductance that depends on the state), a validation whose ``or``
becomes ``and`` (each clause alone), and a band sum that drops its last band
(a tone at the Nyquist frequency). Eleven breaks of these kinds are caught.

A round of 61 new one-line breaks across the same four files followed:
every ``or`` of a validation turned to ``and``, and a min taken as a max, a
scale or sign dropped, an edge or index moved, a limit made strict, and the
search's halving turned off. The first run caught 48 of the 60 that
applied. Tests were added for a time axis that runs backwards, a band open
on one side, window limits of the current and energy, tables of the wrong
shape, look-alike device lines of another model or net, a flat glitch
table, the port's loss at a Q other than 1, and a steep curve on which
plain false position runs out of steps at either end. The last run caught
59 of 61, one by a time-out. The two left are a bandwidth edge moved by one
bin of the spectrum (3.8 MHz, under the tests' 1% tolerance on a band of
gigahertz) and a glitch bracket that takes a width equal to the target as
too short, which ends the trim on the same setting.

7 Crossings
===========

``make crossings`` ran the glitch, tune, pulse and standby benches once on
the extracted core at the crossing corners of ``signoff/crossings.toml``
(ff at 1.26 V and 0 C, ff at 1.14 V and 70 C, tt at 0 C and at 70 C, ss at
70 C with fast passives, ff at 70 C with slow passives), first on the
drawn core before the changes of section 7.1. The figures are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold
     - ff_hot_low
     - tt_cold
     - tt_hot
     - ss_hot, fast passives
     - ff_hot, slow passives
   * - Short glitch, min / max (ps)
     - 223 / 799
     - 277 / 684
     - 305 / 1433
     - 309 / 1064
     - 437 / 1883
     - 231 / 674
   * - Long glitch, min / max (ps)
     - 267 / 1161
     - 329 / 948
     - 376 / 2226
     - 373 / 1591
     - 524 / 2841
     - 284 / 996
   * - Peak, short range, high / low (GHz)
     - 10.24 / 3.09
     - 8.34 / 3.38
     - 7.64 / 2.35
     - 7.51 / 2.35
     - 5.45 / 1.89
     - 9.94 / 3.73
   * - Output swing (mVpp)
     - 406
     - 294
     - 317
     - 322
     - 204
     - 335
   * - Bits in error
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Residual step (mV)
     - 5.4
     - 25.6
     - 43.9
     - 23.4
     - 28.4
     - -31.7
   * - Gate stress (V)
     - 1.54
     - 1.27
     - 1.38
     - 1.41
     - 1.25
     - 1.51
   * - Standby (uA), wake-up errors
     - 0.17, 0
     - 1.47, 0
     - 0.03, 0
     - 0.27, 0
     - 0.03, 0
     - 1.63, 0

Two misses were met. At ff_cold the ring at ``ring_tune`` = vdd runs over
10 GHz, where the tune bench's spectral band then ended, so the tune bench
gave no value there. That was a limit of the measurement's band and not of
the ring. The band now reaches 20 GHz, and the tune bench alone was run
again at ff_cold (``signoff sim signoff/crossings.toml tune --corner
ff_cold``, on the same circuit): 10.24 GHz at ``ring_tune`` = vdd, and at
the lowest valid ring tune, 0.487 V, 3.09 GHz on the short range and
3.00 GHz on the long. At the 0.475 V floor the ring runs at 2.59 GHz and the
output's peak is its second harmonic, 5.3 GHz, so the bench takes the next
setting up, as it does at the locked corners other than ff_hot. The
residual step missed 30 mV at tt_cold and at ff_hot with slow
passives, as at the locked corners (section 5.7). The switch's gate stress
reaches 1.54 V at ff_cold, under the kit's 1.6 V.

7.1 Crossings after the margins
-------------------------------

``make crossings`` ran again on the extracted core once the clamp, the
ring, the run path, the delay line and the buffer's output pull-up
(section 2.1) had changed (the figures above are the drawn core's before
those changes). The figures are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold
     - ff_hot_low
     - tt_cold
     - tt_hot
     - ss_hot, fast passives
     - ff_hot, slow passives
   * - Short glitch, min / max (ps)
     - 190 / 669
     - 252 / 699
     - 245 / 1002
     - 274 / 996
     - 357 / 1488
     - 219 / 713
   * - Long glitch, min / max (ps)
     - 243 / 986
     - 329 / 1034
     - 328 / 1583
     - 368 / 1550
     - 481 / 2264
     - 293 / 1118
   * - Peak, short range, high / low (GHz)
     - 9.96 / 2.93
     - 8.12 / 3.19
     - 7.43 / 2.58
     - 7.30 / 2.52
     - 5.29 / 2.14
     - 9.66 / 3.73
   * - Output swing (mVpp)
     - 395
     - 293
     - 344
     - 322
     - 249
     - 320
   * - Bits in error
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Lowest switch input (V)
     - -0.118
     - -0.108
     - -0.097
     - -0.106
     - -0.105
     - -0.126
   * - Residual step (mV)
     - 6.0
     - 17.3
     - 26.8
     - 25.7
     - 28.8
     - -23.2
   * - Standby (uA), wake-up errors
     - 0.15, 0
     - 1.33, 0
     - 0.02, 0
     - 0.24, 0
     - 0.03, 0
     - 1.48, 0

Every row holds at the crossings, the residual step too, which missed
30 mV at tt_cold and at ss_hot with fast passives before the pull-up was
widened. The ring at ``ring_tune`` = vdd stays under 10 GHz at ff_cold,
inside the tune bench's 20 GHz band.

8 Behavioural model
===================

8.1 Form
--------

``outgap/model.py`` follows the circuit from the buffer to the port. The
buffer's open-circuit output is a square wave between its table levels,
with its table duty, edge times and first period, and at vss while the
ring is stopped. It drives ``drive`` through a pull-up resistance while it
is high and a pull-down resistance while it is low. The DC block, the
clamp's conductance on ``gate_b(t)``, the switch's conductance on
``gate(t)``, the node capacitances and the port (2 nH with its Q of 15
loss, in parallel with 50 ohm) form one time-varying circuit,
C x' + G(t, x) x = b(t), with x = (drive, switch input, rf_out, inductor
current). Each gate drive is taken from the lower of the device's two
terminals. Each gate also feeds its charge, from the table of its
capacitance to the channel's terminals, into the switch input and
rf_out. The circuit is integrated by the second-order backward
difference in 0.5 ps steps, with the conductances taken at the last
state, from rest before the first bit of a pattern.

Pulses are formed for every pattern of three bits (the slot's own bit and
the two before), so the DC block's charge and the inductor's current
carry from bit to bit. A random OOK train of 2^15 bits from seed 1 at
500 MHz is put together slot by slot from these pulses at 10 ps samples.
Its spectrum is taken over the whole train, padded with silence to a
whole number of microseconds, and summed into 1 MHz bands centred on
whole megahertz, so that every line at a multiple of 500 MHz falls inside
one band. ``ook_rejection_db`` is the highest band over the highest band
under 2.0 GHz. It is taken with the glitch trimmed to 450 ps and to
600 ps, and the worse of the two is the figure.

8.2 Tables
----------

The ``model`` bench makes every table at its own corner from the
extracted core, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and
reads no other bench's results:

* Devices: the switch, the clamp and the DC block as the extracted
  netlist draws them (found by their nets). Conductance at 25 mV against
  gate voltage, gate-to-channel capacitance against gate voltage, the
  node capacitances at 4.3 GHz, and the wires of ``drive``, the switch
  input and ``rf_out`` from the extracted netlist.
* Ring rows: a burst of the core at five settings of ``ring_tune`` from
  the floor to vdd, and rows at the 4.3 GHz setting until one lies within
  0.3% of it. The buffer's output stage, as drawn, is then driven by the
  burst's middle node, once open (frequency, duty, levels, edges, first
  period, start and stop delays) and once loaded by the DC block and the
  clamp held on, as in the pre-roll (pull-up and pull-down resistances
  fitted to the loaded output).
* Glitch widths: five settings of ``glitch_tune`` on the short range and
  four on the long range, then a setting for 450 ps and one for 600 ps by
  interpolation in the logarithm of the width, each checked by one more
  run.
* Glitch entries: ``gate``, ``gate_b`` and the edges of ``run_b`` of a
  one after a zero and a one after a one, from the transistor pulse pair
  at each trimmed setting. The same run gives the transistor pulses that
  the model is held to.

8.3 Agreement
-------------

The model is held to the transistors on two figures: the single-pulse
-10 dB bandwidth (``bw_error_pct``, 10% or less) and the density below
2 GHz under the peak of a one after a zero and a one after a one
(``lowband_error_db``, 3 dB or less, the worse of both pulses at both
glitch settings). Three attempts were needed.

Attempt 1, at tt only: the buffer as its DC chord resistance a quarter
supply from the rail (80 ohm), a square wave with sharp edges, one glitch
entry a setting, and the feedthrough taken from ``rf_out`` of a run with
``ring_tune`` at 0 V. The bandwidth error was 16% and the low-band error
5.9 dB, on the one after a one: the delay line's recovery shortens a
glitch that follows a one (449 against 426 ps at tt), which the single
entry missed. The entries were split by the preceding bit and the edges
taken from the buffer.

Attempt 2, at the four corners: the low-band error was 2.1 to 2.7 dB at
tt, ss_cold and ss_hot but 12.7 dB at ff_hot, and the bandwidth error 10
to 40%. A single source resistance from the fundamental of the loaded
output stage (158 to 202 ohm, twice the DC chord) gave bandwidth errors of
0.9 to 28% and left ff_hot at 13.3 dB.

Attempt 3 found three causes. (a) The run with ``ring_tune`` at 0 V did
not hold the ring: its first edge is a rise through the carrier stage's
PMOS, which ``ring_tune`` does not starve, so the feedthrough table
carried a step of ``drive`` (120 mVpp at ff_hot against 11 mVpp at
ss_cold) and the model counted it twice. The feedthrough now comes from
the gate capacitance tables and the entries' gate waveforms. (b) The
loaded output stage is not one resistance: the pull-down is 1.4 to 2.7
times the pull-up, which moves the mean that the DC block charges to.
The two are fitted to the output stage loaded as in the pre-roll. (c)
The carrier's phase drifted from the gate's by 20 to 40 ps over the
burst: at ff_hot the first period from the reset is 255 ps against
232 ps later, and at ss_hot the 4.3 GHz setting, interpolated between
rows 120 mV apart, ran at 4.36 GHz. The table now holds the first period,
times the frequency on whole periods without the first and the last, and
adds rows at the setting until one lies on 4.3 GHz.

With these, every agreement figure is met (``model`` bench, extracted
layout, the four corners):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``bw_error_pct`` (%)
     - 10 or less
     - 1.9
     - 5.8
     - 4.1
     - 3.9
   * - ``lowband_error_db`` (dB)
     - 3 or less
     - 0.8
     - 2.8
     - 1.3
     - 1.4
   * - ``ook_rejection_db`` (dB)
     - 15 or more
     - 16.9
     - 15.0
     - 17.7
     - 21.9
   * - 450 ps, 600 ps rejection (dB)
     -
     - 16.9, 27.2
     - 15.0, 26.9
     - 17.7, 29.6
     - 21.9, 22.8
   * - ``fit_error_pct``, stretch (%)
     -
     - 36.2
     - 30.7
     - 35.7
     - 37.0
   * - ``jitter_fs``, estimate (fs)
     -
     - 1106
     - 669
     - 750
     - 1601

The OOK rejection is met with 0.03 dB to spare at ss_cold with the 450 ps
glitch, which is the design's thinnest margin. With the 450 ps glitch
the line at 1.5 GHz is the highest band under 2.0 GHz at every corner,
and the peak is the line at 4.0, 4.5 or 5.0 GHz. The low-band agreement is
also thinnest at ss_cold (2.8 dB, the 600 ps one after a zero, 22 dB
under the peak). The envelope fit misses by 31 to 37% because the pulse
is two carrier cycles with a sloped opening and a faster close, not a
Gaussian; the row is a stretch row and has no limit.

8.4 Jitter estimate
-------------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so ``jitter_fs`` is an estimate (``outgap/jitter.py``). A
transient gives the trip level of the delay line's output stage on the
tuned node ``s2``, the slew there and the ramp time T. A ``.noise`` run
on a copy of the extracted core holds ``s2`` at the trip level through
1 H, which is a short at DC and open at the noise frequencies, with
``trigger`` low. The output spectrum is weighted by 4 sin^2(pi f T), which
gives the noise that a ramp of duration T collects, and the root of its
integral over the slew is the estimate. Before the estimate leaned on
them, one ``rppd`` unit was checked in ``.noise`` against 4kTR: 1.00003
at tt, 1.00004 at ss_cold and 1.00002 at ff_hot, so the kit's resistors
make noise. The estimate is 0.67 to 1.6 ps at the 450 ps setting. At tt
and ff_hot 64 and 72% of it comes from the tune pin's 10 kohm source,
which reaches the starve gate unfiltered; a capacitor on ``glitch_tune``
inside the core would remove that share. The estimate leaves out the
start of the window (trigger, edge chain, ``fire_b``), supply noise and
the DAC's own noise.

8.5 Planted faults
------------------

Two circuit faults are aimed at the model's OOK rejection row. Each is a
patch applied to a copy, in the schematic and in the drawing's device
table, and is extracted before the row runs.

``glitch_slope_devices_bypassed`` ties both of the glitch NOR's stacks
straight to the rails, past their slope devices. At tt the model's OOK
rejection fell from 16.9 to 14.6 dB with the 450 ps glitch. At ss_cold and
ss_hot the sharper gate makes the shortest short-range glitch longer than
450 ps, so the ``model`` bench finds no 450 ps setting there and gives no
value, and signoff does not count a fault whose row gives no value as
caught. The fault stays in the configuration as a listed miss in
``signoff/pending``.

``glitch_pull_down_past_slope`` puts the sources of the NOR's pull-down
pair on vss instead of on its slope device, so ``gate`` closes the switch
with a sharp edge. The ``model`` bench gives a value at every corner on
the patched copy: the OOK rejection with the 450 ps glitch reads 19.9,
14.4, 18.8 and 22.6 dB at tt, ss_cold, ss_hot and ff_hot, so the row
fails at ss_cold, where the circuit reads 15.0 dB. The sharp closing adds
low-band energy where the glitch is slowest (ss_cold) and, by ending the
pulse sooner, removes some at tt.

After the clamp was made to let go on the gate's slope (section 5.8), the
model's OOK rejection rose to 20.2 dB or more at every corner, and neither
fault is caught any more. In the clean-clone run the bypassed slope devices
gave 19.2, 22.8, 18.4 and 20.9 dB at tt, ss_cold, ss_hot and ff_hot, and the
pull-down past its slope device 24.7, 20.5, 20.2 and 22.4 dB. Both stay in
the configuration as listed misses. A third fault,
``pre_roll_discharge_ten_times_wide``, enters the pre-roll's discharge
device as 8.5 um for 0.85 um, so ``fire_b`` falls early and the switch
opens before the DC block has charged. The model's OOK rejection then
reads 8.2 dB at ss_cold against 15 dB, and the fault is caught.

8.6 Lines under 2 GHz
---------------------

The ``model`` bench holds the model to the transistor pulse pair at the
lines of the OOK train under 2 GHz (``lines_error_db``, 1 dB or less, the
largest error in line rejection over both pulses at both glitch
settings), and prints the pulse energy of both (``energy_error_pct``).
With the clamp released on the gate's slope (section 5.8) the worst
transistor pulse is the 600 ps one, 18 to 22 dB under the peak, and the
450 ps pulses lie 22 to 31 dB down. The model's errors on the 600 ps
pulses are 0.1 to 1.3 dB, and on the 450 ps pulses up to 4.4 dB. Three
attempts were made, each on the extracted core. The second and third ran
in ``benches/model_lines.py``, which takes the same tables as the
``model`` bench and scales and shifts the buffer's source
(``python3 benches/model_lines.py --corner ss_cold --glitch 1.0857 0.8665``).

#. The buffer's resistances were fitted to the output loaded as in the
   pre-roll only. A second load, the DC block into the switch held on and
   the port, now joins the fit, with a lag of the loaded edges behind the
   open ones. ``lines_error_db`` went from 3.99, 3.25, 3.09 and 1.35 dB to
   1.98, 4.41, 2.90 and 1.33 dB at tt, ss_cold, ss_hot and ff_hot, and
   ``lowband_error_db`` from 1.55, 2.61, 2.88 and 1.31 dB to 0.86, 1.28,
   1.74 and 1.29 dB. The fit is kept.
#. The source resistances scaled by 0.85 and 0.7, so that the model's
   pulses carry the transistors' energy at ss_cold (0.7 gives +1 to
   +11%): the worst line error there fell from 4.41 to 3.34 dB, and at tt
   it stayed at 1.79 to 2.07 dB.
#. The source's edges moved 10 and 20 ps earlier, which is how far the
   model's ``drive`` lagged the transistors' at ss_cold (19 degrees at
   4.3 GHz, against 10 at tt): with the resistance scaled by 0.7 the worst
   error at ss_cold fell to 1.79 dB, but at tt it rose to 2.7 to 3.8 dB.

The lines of the 450 ps pulses come from the opening and the close of a
burst of two periods, which nearly cancel at 1.5 GHz, so 10 ps of timing
moves them by 2 to 4 dB. A model that holds them to 1 dB needs the
carrier's phase against the gate to a few picoseconds at every corner.
The row stays unmet and is in the pending list. With the 36 um output
pull-up of section 2.1 it reads 2.15, 0.99, 2.90 and 0.46 dB at tt,
ss_cold, ss_hot and ff_hot (model bench, extracted core), against 1.28,
0.88, 2.66 and 0.67 dB with 32 um.

The model's pulses carry 13 to 18% less energy than the transistors' at
tt, 37 to 42% less at ss_cold and ss_hot, and 39 to 47% more at ff_hot
(model bench, extracted core), which is the r.m.s. difference of 27% less
voltage at ss_cold and 17% more at ff_hot found on the long train. The
buffer is modelled as a square wave behind two resistances, and one pair
of resistances can't give both the pre-roll's charging and the window's
swing. The output stage is a pair of transistors that the pre-roll's low
load drives into saturation, so the fit takes resistances of 241 to
334 ohm at ss, about twice their value in triode, and those give too
little swing into the window's higher load. At ff_hot the fit takes
63 ohm for the pull-up and gives too much. The line rejection and the
bandwidth are ratios within one pulse and do not follow the energy,
which is why the OOK rejection agrees while the energy does not.
