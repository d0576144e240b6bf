=================
OUTGAP datasheet
=================

Gated-ring impulse-radio UWB pulse generator, hard macro on IHP SG13G2

1 Description
=============

OUTGAP generates the carrier bursts of an impulse-radio UWB transmitter for
a wearable biotelemetry chip. Each falling edge of ``trigger`` sends one
burst of a 4.0 to 4.6 GHz carrier into a 50 ohm port, at up to 500 MHz
pulse rate. On-off keying (OOK) is made by leaving out trigger edges. The
carrier is set by ``ring_tune`` and the pulse duration by ``glitch_tune``,
within one of two ranges chosen by ``range``. The core is built from the
kit's sg13_lv transistors, rppd resistors and cap_cmim capacitors only, and
runs from 1.14 to 1.26 V over 0 to 70 C.

A falling trigger edge raises ``run``, which closes one series PMOS switch
in the carrier stage of a three-stage current-starved ring oscillator. The
ring starts from one fixed stopped state, so its first edge comes one
stage delay later. A two-inverter buffer, which holds ``drive`` at vss
while the ring is stopped, drives the carrier through a 1 pF MIM DC block
into a single series NMOS switch. While the switch is still off, a clamp
on its input lets the DC block charge to the carrier's mean during a
pre-roll. A NOR glitch of 450 to 900 ps then opens the switch with sloped
edges while the clamp lets go on the same slope, so the burst leaves
``rf_out`` with a smooth envelope and low lines under 2 GHz. The window closes when the delay line ends the glitch or when
``trigger`` rises, and ``run`` falls a hold later. The ring stops, ``drive``
returns to vss and the DC block discharges through the clamp.

A 2 nH shunt inductor at the port, outside the core, forms a second-order
high-pass with the DC block and removes the baseband step that remains
when the switch opens. An rppd divider biases the PMOS starve gates of the
ring, the delay line and the NOR (``bias_p``). With ``enable`` low the
divider is open, ``bias_p`` is pulled to vdd and the edge chain ignores
``trigger``. This is the standby state.

The blocks and their signals are shown below.

::

                            run, run_b                 carrier             drive
   trigger ──►┐                ┌──────────► ring ─────────► buffer ─────────► attenuator ──► rf_out
   enable  ──►┼─ edge_chain ───┤              ▲ ▲                                ▲ ▲            │
              │    ▲           │ fire_b       │ └── ring_tune           gate,    │ │            ├── 2 nH, Q 15 ── vss
              │    │ gate_b    └──────► glitch ──────────────────────── gate_b ──┘ │            └── 50 ohm port
              │    └──────────────────── ▲  ▲ │                                    │
              │     glitch_tune, range ──┘  │ │ bias_p (PMOS starve gates)         │ DC block, clamp
              └── active ──────────────► bias ┴─┘

The six blocks are listed in the following table. Each is one netlist in
``cells/``, and ``cells/outgap.spice`` joins them with four 5 pF decoupling
capacitors between vdd and vss.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Block
     - Function
   * - edge_chain
     - Run gate driven directly by the trigger pin, ``run`` and ``run_b``
       drivers, the pre-roll delay to ``fire_b`` and the two stops of the
       ring (a hold after ``fire_b`` rises, and the window's end).
   * - glitch
     - Three-stage current-starved delay line with ``glitch_tune`` on its
       middle stage and a MIM load switched in by ``range``, the sloped NOR
       that makes ``gate``, and the clamp drive ``gate_b``.
   * - ring
     - Three current-starved stages with ``ring_tune`` on the NMOS starve
       gates, a series PMOS switch on ``run_b`` in the carrier stage, a reset
       that holds ``carrier`` low, and a 5 pF MIM on ``ring_tune``.
   * - buffer
     - Two non-inverting inverter stages from ``carrier`` to ``drive``.
   * - attenuator
     - 1 pF MIM DC block, series NMOS output switch on ``gate`` and input
       clamp on ``gate_b``.
   * - bias
     - rppd divider tapped at 0.2 of vdd for ``bias_p``, its enable switch,
       the standby pull-up and a 2 pF MIM on ``bias_p``.

2 Pins
======

The core has the eight pins below. Digital pins swing from vss to vdd.

.. list-table::
   :header-rows: 1
   :widths: 14 16 18 52

   * - Pin
     - Type
     - Range
     - Function
   * - trigger
     - digital in
     - vss to vdd
     - Each falling edge fires one pulse. About 0.55 pF of gate.
   * - enable
     - digital in
     - vss to vdd
     - High closes the bias divider. Low opens it, pulls ``bias_p`` to vdd
       and blocks ``trigger`` (standby). An enable edge takes effect once
       ``run`` is low, so a window is never cut.
   * - range
     - digital in
     - vss to vdd
     - Low selects the short glitch range. High switches a MIM load onto
       the delay line for the long range.
   * - ring_tune
     - analog in, DC
     - 0.475 V to vdd
     - Gate of the ring's NMOS starve devices. Sets the carrier.
   * - glitch_tune
     - analog in, DC
     - 0.52 V to vdd
     - Gate of the delay line's tuned starve device. Sets the glitch.
   * - rf_out
     - RF out
     - about 0 V DC
     - Output switch into the 50 ohm port. Its DC path to ground is the
       port inductor.
   * - vdd
     - supply
     - 1.14 to 1.26 V
     - Supply.
   * - vss
     - supply
     - 0 V
     - Ground and substrate.

3 Operating conditions
======================

The conditions below hold for every figure in section 4. The benches set
the floors, sources, wake-up time and port network once, in
``benches/conditions.spice``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Value
   * - Supply
     - 1.14 to 1.26 V
   * - Supply source
     - 1 ohm, with no series inductance beyond the core's own decoupling.
       The start-up row needs it.
   * - Temperature
     - 0 to 70 C
   * - Ring floor (lowest ``ring_tune``)
     - 0.475 V
   * - Glitch floor (lowest ``glitch_tune``)
     - 0.52 V
   * - Tune pin source
     - 10 kohm, DC. Each tune pin draws gate leakage only, under 1 uA.
       ``ring_tune`` carries a 5 pF MIM inside the core, so a new setting
       settles through 10 kohm with a 50 ns time constant.
   * - Digital pin source
     - 50 ohm, 100 ps edges
   * - Pulse rate
     - 500 MHz or less
   * - Trigger low time
     - The glitch plus 200 ps or more, so 1.1 ns for a 900 ps long-range
       glitch. A longer glitch is cut short through ``fire_b``, up to
       0.2 ns before the trigger rises (819 ps for a 1 ns low time at
       ss_hot, in a run of the rearm bench's train with ``glitch_tune`` at
       the floor, extracted core).
   * - Trigger high time
     - 0.9 ns or more, so a 900 ps long-range glitch fits one 2 ns period.
       After a window that the delay line closed, a high time shorter than
       the ``fire_b`` delay (OUTGAP design notes, section 3.5) holds the
       next start until ``fire_b`` rises.
   * - Wake-up time
     - 100 ns from ``enable`` rising to the first trigger fall
   * - Load at ``rf_out``
     - 50 ohm port with a 2 nH shunt inductor of Q 15 (at 4.3 GHz), outside
       the core

The four corners at which every figure is taken are listed below. The
passives column sets the rppd and cap_cmim corners of the kit.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd (V)
     - Temperature (C)
     - Passives
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.14
     - 0
     - wcs
   * - ss_hot
     - ss
     - 1.14
     - 70
     - wcs
   * - ff_hot
     - ff
     - 1.26
     - 70
     - bcs

4 Electrical characteristics
============================

4.1 Figures over the corners
----------------------------

The table below gives every row at the four corners. The transistor
figures come from the clean-clone run of ``.ci/run`` of 2026-12-23
(``signoff run signoff/outgap.toml``) on the extracted layout, which is
Magic's extraction of the drawn core with the fingers of each transistor
joined (``make extract``), wiring and decoupling included. The model
figures come from the ``model`` bench in the same run, which makes the
model's tables from that extracted core at each corner (section 7). "Own" marks a row that the project adds to the specification's,
"stretch" a row that is printed and gates nothing, and a dash a corner at
which the row is not set and was not run. The benches' conditions are
given in section 4.2.

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 9 18

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source, bench
   * - Bits in error, OOK pattern (``function_tt``, ``function``)
     - 0
     - 0
     - 0
     - 0
     - 0
     - Extracted, pulse
   * - Bits in error, 10 mismatch samples at tt (``function_mismatch``)
     - 0
     - 0 in each
     - \-
     - \-
     - \-
     - Extracted, pulse
   * - Spectral peak, highest ring tune, short range (GHz)
     - 4.6 or more
     - 7.38
     - 5.36
     - 5.29
     - 9.68
     - Extracted, tune
   * - Spectral peak, highest ring tune, long range (GHz)
     - 4.6 or more
     - 7.38
     - 5.36
     - 5.29
     - 9.69
     - Extracted, tune
   * - Spectral peak, lowest valid ring tune, short range (GHz)
     - 4.0 or less
     - 2.54
     - 1.68
     - 2.01
     - 3.74
     - Extracted, tune
   * - Spectral peak, lowest valid ring tune, long range (GHz)
     - 4.0 or less
     - 2.26
     - 1.74
     - 1.95
     - 3.66
     - Extracted, tune
   * - Shortest glitch, short range (ps)
     - 450 or less
     - 255
     - 323
     - 362
     - 214
     - Extracted, glitch
   * - Longest glitch, short range (ps)
     - 600 or more
     - 1000
     - 1665
     - 1518
     - 694
     - Extracted, glitch
   * - Shortest glitch, long range (ps)
     - 650 or less
     - 342
     - 454
     - 511
     - 278
     - Extracted, glitch
   * - Longest glitch, long range (ps)
     - 900 or more
     - 1572
     - 2718
     - 2474
     - 1019
     - Extracted, glitch
   * - Shortest glitch, 10 mismatch samples, short / long range (ps), own
     - 450 / 650 or less
     - \-
     - 315 to 329 / 448 to 458
     - \-
     - \-
     - Extracted, glitch
   * - Longest glitch, 10 mismatch samples, short / long range (ps), own
     - 600 / 900 or more
     - \-
     - \-
     - \-
     - 673 to 716 / 997 to 1039
     - Extracted, glitch
   * - Output swing into 50 ohm at 4.3 GHz (mVpp)
     - 100 or more
     - 344
     - 266
     - 251
     - 319
     - Extracted, pulse
   * - Start-up, ring gate edge to 90% of settled swing, the worst of
       every pulse, after idle included (ps). The settled swing is the
       peak-to-peak of ``drive`` over the last full carrier period before
       ``run`` falls, with the switch off and the clamp on.
     - 150 or less
     - 103.1
     - 137.3
     - 131.9
     - 68.5
     - Extracted, startup
   * - Energy per pulse (pJ)
     - 15 or less
     - 12.83
     - \-
     - \-
     - \-
     - Extracted, energy
   * - Standby current (uA)
     - 5 or less
     - \-
     - \-
     - \-
     - 1.48
     - Extracted, standby
   * - Single-pulse -10 dB bandwidth at 450 ps (GHz), stretch
     - 2 or more
     - 3.78
     - 4.05
     - 3.97
     - 8.16
     - Extracted, bandwidth
   * - Sigma over mean of the spectral peak, 30 mismatch samples at tt,
       stretch
     - 0.03 or less
     - 0.0091
     - \-
     - \-
     - \-
     - Extracted, spread
   * - Lowest switch input while ``gate`` is under half supply (V), own
     - -0.25 or more
     - -0.100
     - -0.083
     - -0.109
     - -0.124
     - Extracted, pulse
   * - Leak, ``rf_out`` energy while ``gate`` is under 0.3 V against the
       energy while it is over (dB), own
     - -20 or less
     - -31.7
     - -34.2
     - -32.8
     - -27.4
     - Extracted, pulse
   * - Residual step, mean switch input over the first carrier period
       after ``gate`` passes 0.45 V (mV), own
     - 30 or less either way
     - 30.7, missed
     - 32.6, missed
     - 33.5, missed
     - -25.9
     - Extracted, pulse
   * - Mean current into ``ring_tune`` (uA), own
     - 1 or less
     - 0.037
     - 0.018
     - 0.020
     - 0.065
     - Extracted, pulse
   * - Pulses in error after wake-up, with an enable fall inside a window,
       own
     - 0
     - 0
     - 0
     - 0
     - 0
     - Extracted, standby
   * - Rearm, trigger fall to ``run`` rise after a window (ps), own
     - 150 or less
     - 73
     - 101
     - 100
     - 54
     - Extracted, rearm
   * - Switch gate stress (V), printed
     - 1.6 (kit)
     - 1.41
     - 1.24
     - 1.28
     - 1.48
     - Extracted, pulse
   * - Lines of a transistor pulse pair under 2.0 GHz under the highest
       line (dB), own
     - 15 or more
     - 22.8
     - 19.6
     - 19.5
     - 19.0
     - Extracted, model bench
   * - OOK density below 2.0 GHz under its peak (dB)
     - 15 or more
     - 25.1
     - 19.9
     - 21.8
     - 21.9
     - Model, model bench
   * - Model against transistors, single-pulse -10 dB bandwidth (%)
     - 10 or less
     - 0.81
     - 0.66
     - 0.58
     - 4.43
     - Model, model bench
   * - Model against transistors, density below 2.0 GHz under the peak
       of a pulse pair (dB), own
     - 3 or less
     - 1.10
     - 0.53
     - 1.27
     - 0.52
     - Model, model bench
   * - Model against transistors, line rejection under 2.0 GHz of a
       pulse pair (dB), own
     - 1 or less
     - 2.15, missed
     - 0.99
     - 2.90, missed
     - 0.46
     - Model, model bench
   * - Envelope fit error to A exp(-(t/tau)^2) (%), stretch
     - none
     - 41.3
     - 32.9
     - 30.5
     - 36.8
     - Model, model bench
   * - Glitch edge jitter, an estimate from .noise (fs), stretch
     - none
     - 878
     - 719
     - 735
     - 956
     - Model, model bench

The low peak rows are taken at the lowest ring tune whose carrier is
valid. A carrier is valid when the ring makes four rising edges while
``run`` is high and the spectral peak at ``rf_out`` lies within 10% of the
ring's frequency. At ff_hot that is the 0.475 V floor. At the other
corners the floor's carrier is not valid (at ss the ring makes too few
edges, and at tt the largest line is its second harmonic), so the tune
bench finds the lowest valid setting by halving.

The residual step misses its own 30 mV row at tt, ss_cold and ss_hot.
The buffer's output mean still rises when the switch opens, and the DC
block lags it (OUTGAP design notes, sections 2.1, 5.7 and 5.7.1). The port's
high-pass removes what is left of the step, and the OOK rows judge its
effect at the port. The transistors' own line rejection is met by 4.0 dB
or more and the model's OOK rejection by 4.9 dB or more at every corner,
because the clamp lets go on the glitch's own slope (section 5.8 of the
design notes). The model's error at the lines of the 450 ps pulses, which
lie 22 to 33 dB under the peak, misses its own 1 dB row at tt and ss_hot
(section 7).

The switch's gate stress is the largest voltage between its gate and its
source, drain or body over the OOK pattern. It reaches 1.48 V at ff_hot. The kit's model parameters
for the low-voltage MOS transistors (SG13G2_dev library, PSP 103.6 model
parameters, revision 200310, models sg13g2_lv_nmos_psp and
sg13g2_lv_pmos_psp) set VGS_MAX, VGD_MAX and VGB_MAX to 1.6 V, and the
SG13G2 Process Specification (Rev. 1.2, sections 2.1 and 2.2) specifies the
thin-oxide NMOS and PMOS for a VGS of 1.65 V or less at 125 C. The worst
figure stays 0.12 V under the 1.6 V limit. The models' own check of these
limits is off by default (SWSOA = 0), and no bench turns it on. The pulse
bench measures the stress on the switch alone, whose input the DC block
swings below vss, and no other device's stress is measured.

4.2 Bench conditions
--------------------

Each bench drives the extracted core through the pin sources of section 3
and loads ``rf_out`` with the port network. The conditions of each bench
are listed below. A trimmed bench sets ``ring_tune`` and ``glitch_tune`` by
search at each corner.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Bench
     - Conditions
   * - pulse
     - Ring trimmed to 4.3 GHz and glitch to 450 ps, short range. OOK pattern
       101110000001 at 500 MHz. The swing is the worst over the ones.
   * - tune
     - One burst with the glitch at its floor (the longest glitch), both
       ranges, ``ring_tune`` at vdd and at the lowest valid setting.
   * - glitch
     - Glitch width at half supply, both ranges, ``glitch_tune`` at vdd
       (shortest) and at the floor (longest), trigger held low for 8 ns.
   * - startup
     - Ring trimmed to 4.0, 4.3 and 4.6 GHz, ``glitch_tune`` at vdd, the
       pattern 11000000000011 at 500 MHz. Every pulse counts, the first of
       the train and the one after 20 ns of zeros included.
   * - energy
     - All ones at 500 MHz, long range, ring at 4.3 GHz, glitch trimmed to
       900 ps with the trigger held low. Supply energy per pulse, first
       pulse left out.
   * - standby
     - ``enable`` low, trigger held high and held low, supply current from a
       transient. For the wake-up row, a pulse train starts 100 ns after
       ``enable`` rises, and ``enable`` falls inside the third window.
   * - bandwidth
     - One pulse at 4.3 GHz and 450 ps, short range.
   * - rearm
     - Long range at 500 MHz, ring at 4.3 GHz, ``glitch_tune`` at vdd and
       with the glitch trimmed to 900 ps with the trigger held low. Every
       pulse after the first.
   * - spread
     - One burst with ``ring_tune`` fixed at 0.67 V (4.3 GHz at tt), long
       range, glitch at its floor, 30 mismatch samples at tt.
   * - model
     - Tables from extracted core and block runs at the same corner, random
       OOK at 500 MHz, short range, 4.3 GHz, 450 and 600 ps (section 7).

5 Typical curves
================

The figures of this section and of section 6 are drawn by
``doc/plots.py`` (``python3 doc/plots.py`` from the project root) from the
files that the ``model`` bench writes at each corner and from the drawn
core's GDS (``make plots``). Figures 1 to 4 come from the ``model``
bench's runs in the clean-clone run of ``.ci/run`` of 2026-12-23.

.. figure:: plots/pulse.png
   :alt: Single pulse at rf_out, model and extracted layout

   Figure 1. One pulse at ``rf_out`` at tt with the ring at 4.3 GHz and a
   450 ps glitch, from the ``model`` bench. The model's pulse (dashed) is
   drawn over the pulse of the extracted layout. The model's -10 dB
   bandwidth differs from the transistors' by 0.8 %.

.. figure:: plots/spectrum.png
   :alt: Random OOK power density at rf_out, model

   Figure 2. Power density of random OOK at 500 MHz (2^15 bits), short
   range, 4.3 GHz, 450 ps, at tt, in 1 MHz resolution with its lines and
   the glitch feedthrough, from the model. The dashed lines mark 2.0 GHz
   and 15 dB under the peak. Below 2.0 GHz the density stays 25.1 dB
   under the peak at tt, and the worst corner and setting (ss_cold,
   600 ps) give 19.9 dB.

.. figure:: plots/carrier.png
   :alt: Carrier against ring_tune at four corners

   Figure 3. Carrier against ``ring_tune`` at the four corners, from the
   ring tables that the ``model`` bench takes from runs of the extracted
   core. A gap marks a setting whose carrier was not timed. The shaded band
   is 4.0 to 4.6 GHz.

.. figure:: plots/glitch.png
   :alt: Glitch width against glitch_tune at four corners, both ranges

   Figure 4. Glitch width at half supply against ``glitch_tune`` for both
   ranges at the four corners, from the glitch tables of the ``model``
   bench on the extracted core. A gap marks a setting whose glitch outlasts
   the bench's window. The lines mark the 450 and 600 ps (short) and 650
   and 900 ps (long) limits.

6 Drawn core
============

The core is drawn by ``layout/outgap.py`` with klayout.db from the kit's
PCells, and the build writes its GDS (``make gds``). The ring is drawn with
its three stages side by side, their inverters in one central row pair and
each 1536 um PMOS starve folded into 16 parts. The buffer abuts the ring's
centre rows and the attenuator abuts the buffer. vdd runs on TopMetal1 and
vss on Metal5, each with a bus along the top and the bottom of the core,
joined by vertical straps. Of the four 5 pF decoupling capacitors, one
lies below the ring, two over the edge chain and one beside the bias.

The core measures 42,325 um2, a bounding box of 210.10 um by 201.45 um
(``outgap.area_um2`` in the clean-clone run of 2026-12-23). In the GDS's
own coordinates the box runs from (-11.24, -64.23) to (198.86, 137.22) um.

.. figure:: plots/layout.png
   :alt: Drawn core with blocks, pins and main layers

   Figure 5. The drawn core with its blocks (dashed), its pins (red) and
   seven main layers, drawn by ``doc/plots.py`` from the GDS that
   ``layout/outgap.py`` writes at this revision (drawn layout).

The pins are listed in the following table. Each is a box on the metal's
pin purpose with a text label at its centre, and the place given is the
label's, in the GDS's coordinates. The six signal pins lie inside the core's
outline, at the top end of each block's Metal4 port riser, and not on its
edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - x (um)
     - y (um)
     - Pin box (um)
   * - trigger
     - Metal4
     - 179.34
     - 113.20
     - 0.2 by 1.0
   * - enable
     - Metal4
     - 178.70
     - 123.38
     - 0.2 by 1.0
   * - range
     - Metal4
     - 190.82
     - 18.70
     - 0.2 by 1.0
   * - glitch_tune
     - Metal4
     - 190.18
     - 18.26
     - 0.2 by 1.0
   * - ring_tune
     - Metal4
     - -1.92
     - 5.66
     - 0.2 by 1.0
   * - rf_out
     - Metal4
     - 126.94
     - 17.98
     - 0.2 by 1.0
   * - vdd
     - TopMetal1
     - -10.24
     - 135.72
     - 2.0 by 3.0
   * - vss
     - Metal5
     - -10.24
     - -62.73
     - 2.0 by 3.0

Nine inner nets carry a text label without a pin box, so the benches can
probe them on the extracted core: ``run``, ``run_b``, ``carrier``,
``drive``, ``gate``, ``gate_b``, ``line``, ``fire_b`` and the switch's
input ``xatten/sw_in``.

The drawn configuration (``signoff/outgap_drawn.toml``) runs the kit's
KLayout DRC deck, LVS with Magic and netgen, and Magic's extraction. In
the clean-clone run of 2026-12-23 the core passed DRC with no violation
and matched LVS, and Magic's own extraction drew 1.26 uA of standby
current at ff_hot (``idle`` deck, trigger high, divider disabled) against
5 uA. The same run matched 129 devices in LVS and extracted 3.27 pF of
wiring capacitance. Density rules run only on cells marked for them and antenna
rules are not run, so neither was checked on this core. The extraction
holds capacitance only, with no wire resistance and no inductance, and the
port inductor stays in the benches.

Magic lists every finger of a multi-finger transistor as a transistor of
its own, and the kit's model gives a lone finger about 45% more gate
capacitance than the same finger inside a multi-finger device. On that
netlist the ring read 4.33 GHz at ss_hot with ``ring_tune`` at vdd,
against 5.42 GHz with its fingers joined, where the row asks for 4.6 GHz. The rows of
section 4 are therefore judged on Magic's extraction with the fingers of
each transistor joined again into one device (``make extract``), which is
the form that the schematic and the kit's model use and which keeps every
extracted capacitor. Magic's own netlist is simulated only by the standby
row of the drawn configuration. This stays an open item (section 8).

7 Behavioural model
===================

The behavioural model (``outgap/model.py``, numpy and scipy) gives the
figures that the transistor benches can't give within CI's time, which
are the spectra of long random OOK trains, the envelope fit and the
jitter estimate.

The model treats the buffer as a square wave between table levels, with
its table duty, edges and first period, behind a pull-up resistance while
high and a pull-down resistance while low, and held at vss while the ring
is stopped. The resistances and a lag of the loaded edges are fitted to
the output stage loaded as in the pre-roll and as in the window. The DC block, the clamp's resistance on ``gate_b(t)``, the
switch's resistance on ``gate(t)`` and the port network (2 nH, Q 15,
50 ohm) form one time-varying circuit, which is integrated from the
ring's start. Each gate drive is taken from the lower of the device's two
terminals. Because the integration starts with the ring, the pre-roll
sets the DC block's voltage at the switch's opening as it does on the
transistors. The glitch feeds through the gate capacitance of the switch
and the clamp, from tables against gate voltage. The tables come from
runs of the extracted core, and of its switch, clamp, DC block and
buffer output stage as drawn, that the ``model`` bench makes at the same
corner (OUTGAP design notes, section 8).

Pulses are formed for each preceding bit pattern, and random OOK trains of
2^15 bits at 500 MHz give the spectrum at 1 MHz resolution with its
lines. The model gives the figures below at every corner.

.. list-table::
   :header-rows: 1
   :widths: 22 50 14 14

   * - Figure
     - Definition
     - Limit
     - Row
   * - ``ook_rejection_db``
     - Density below 2.0 GHz under the spectrum's peak, random OOK at
       500 MHz, short range, 4.3 GHz, the worse of 450 and 600 ps
     - 15 dB or more
     - ook_rejection
   * - ``bw_error_pct``
     - Single-pulse -10 dB bandwidth of the model against a transistor
       pulse of the extracted core
     - 10% or less
     - model_agreement
   * - ``lowband_error_db``
     - Density below 2.0 GHz under the peak, model against a transistor
       pulse pair (a one after a zero and after a one), the worse of both
       pulses at 450 and 600 ps
     - 3 dB or less
     - own row
   * - ``lines_transistor_db``
     - Highest line under 2.0 GHz under the highest line, from the
       transistor pulse pair's Fourier series over its slot, the worse of
       both pulses at 450 and 600 ps (a transistor figure)
     - 15 dB or more
     - own row
   * - ``lines_error_db``
     - The model's line rejection against the transistor pulse pair's, the
       largest error over both pulses at 450 and 600 ps
     - 1 dB or less
     - own row, unmet
   * - ``energy_error_pct``
     - Pulse energy of the model against the transistor pulse, the largest
       error with its sign
     - none
     - printed
   * - ``fit_error_pct``
     - Error of the envelope's fit to A exp(-(t/tau)^2)
     - none
     - envelope_fit, stretch
   * - ``jitter_fs``
     - Glitch edge jitter, an estimate
     - none
     - jitter_estimate, stretch

The jitter is an estimate and is labelled as one wherever it is printed.
ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is the noise voltage from ``.noise`` on the
delay line's timing node divided by that node's slew at the crossing. At
tt the estimate is 878 fs at the 450 ps setting in the clean-clone run.
The kit's ``rppd`` resistors were checked to make their 4kTR noise in
``.noise``.

8 Verification status
=====================

8.1 Run and met
---------------

The clean-clone run of ``.ci/run`` of 2026-12-23 (``make test``) at this
revision drew and extracted the core, ran the unit tests, and then ran
``signoff run`` on each configuration. It took 23.7 minutes on 8 cores and
159.2 CPU-minutes, and a second clean-clone run, after the documents had
changed, gave the same figures in 21.5 minutes and 144.2 CPU-minutes.
Every item that failed in it stands on the open list
below, so the core's configuration reads SIGNOFF OPEN, which is not a
sign-off, and the drawn configuration SIGNOFF PASS. In that run the
extracted core met, at every corner, the tune, glitch, output swing and
start-up rows and the function rows, also over 10 mismatch samples at tt,
and the glitch rows over 10 mismatch samples at ss_cold and ff_hot. It met
the energy row at tt, the standby row at ff_hot, and the project's own
rows for switch input, leak, tune current, wake-up, rearm and the
transistors' line rejection. The stretch rows for bandwidth and for the
spread of the spectral peak were met. On the behavioural model, the OOK
rejection and the model agreement rows and the project's own row on the
low-band error were met at every corner (section 7). Every goal 5% inside
its limit was met except those listed below. The drawn core passed DRC
and LVS (section 6). Three planted faults were caught: the divider's
enable switch with its gate on vdd by the standby row, the pre-roll's
discharge device entered ten times too wide by the model's OOK rejection
row, and the glitch NOR's pull-down drawn with its gate on ``fire_b`` by
LVS.

Outside CI, ``make crossings`` ran the glitch, tune, pulse and standby
benches once on the extracted core at six crossing corners (ff at 0 C and
1.26 V, ff at 70 C and 1.14 V, tt at 0 C and at 70 C, ss at 70 C with fast
passives, ff at 70 C with slow passives) at this revision. Every row
held there. No bit was in error, the output swing stayed at 248 mVpp or
more, the standby current at 1.48 uA or less, and the residual step
within 28.8 mV either way. The figures are in the OUTGAP design notes,
section 7.1.

The measurement, model, table and trim code has unit tests with known
answers, both orders of unequal values and garbled inputs. In the last
round of 61 one-line breaks of that code the tests caught 59, and the two
left are described in the OUTGAP design notes, section 6.

8.2 Open items
--------------

The items below are open, and no release is cut while one stands.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - State
   * - Residual step (``step``)
     - Unmet, with 30.7 mV at tt, 32.6 mV at ss_cold, 33.5 mV at ss_hot
       and -25.9 mV at ff_hot, against 30 mV either way (OUTGAP design
       notes, sections 2.1, 5.7 and 5.7.1).
   * - Model's error at the OOK lines (``lines_error``)
     - Unmet, with 2.15 dB at tt, 0.99 dB at ss_cold, 2.90 dB at ss_hot
       and 0.46 dB at ff_hot, against 1 dB. The lines of the 450 ps pulses
       lie 22 to 33 dB under the peak and move 2 to 4 dB with 10 ps of the
       carrier's phase (OUTGAP design notes, section 8.6).
   * - Goals
     - The goals of the two unmet rows above.
   * - Planted faults on the glitch NOR's slope devices
     - Not caught. With both slope devices bypassed, or the pull-down pair
       past its slope device, the model's OOK rejection stays over 18 dB
       at every corner (OUTGAP design notes, section 8.5).
   * - Finger-by-finger extraction
     - The rows are judged on Magic's extraction with the fingers joined
       (section 6). Magic's own netlist is simulated only by the standby
       row of the drawn configuration.
