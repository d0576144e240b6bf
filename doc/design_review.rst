===========================
OUTGAP design review record
===========================

1 Scope
=======

The architecture was read by reviewers who had no part in it, who worked
concrete cases through it by hand. A second reading of the plan added two
cases (R9 and R10). Nothing in those readings was simulated. The first
circuit was then read and probed (R11 to R21), which led to revision 3 of
the plan. Revision 3 was read again by hand (R22 to R28), its pre-roll was
probed on the first circuit (R29 to R31), and a fresh reading fixed ten
definitions once (R32). The drawn and modelled core was then read and run
(R33 to R40, R46 and R47), and revision 4, which adds the calibration, was
read by hand (R41 to R45). The tables below give each fault with its failing
case, its severity, the fix that the design carries and the test or run
that covers it.

2 Findings on the plan
======================

The findings on the first plan and their cover are listed in the
following table. R9 and R10 are retired by revision 3, whose DC block is
charged through the clamp before each window instead of parked, and whose
hold clears at each trigger fall.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A 450 ps glitch at tt leaves about 15.7 dB of OOK rejection on the
       1.0 GHz line, and shorter glitches less, because the high-pass of the
       real 130 ohm source gives only 4.3 dB at 2.0 GHz.
     - Serious
     - The baseband step is removed at its source. The DC block charges to
       the carrier's mean through the clamp during a pre-roll before the
       switch opens (revision 3, R11). The row is judged at 450 and 600 ps.
     - ``model.ook_rejection_db`` at every corner, with the glitch trimmed
       to 450 and 600 ps (design notes, section 8), and the project row
       ``pulse.leak_db``.
   * - R2
     - After a 450 ps glitch at ff_hot the switch input swings to about
       -0.5 V with ``gate`` at vss and the switch conducts from its input
       side, sending one-sided spikes to the port.
     - Serious
     - A clamp NMOS on ``gate_b`` holds the switch input at vss outside the
       window, and the ring stops one carrier period after the glitch.
     - Project rows ``pulse.input_min_v`` (-0.25 V or more) and
       ``pulse.leak_db`` (-20 dB or less) at every corner.
   * - R3
     - The ring restarts from the state it stopped in. A stop at
       (carrier, n1, n2) = (0, 0, 1) costs three stage delays before the
       first swing, 125 ps at 4.0 GHz plus the buffer, over 150 ps.
     - Serious
     - The stopped ring holds one static state (``carrier`` low, n1 high,
       n2 low). Start-up is taken from every pulse of a 500 MHz train with
       20 ns of zeros, at 4.0, 4.3 and 4.6 GHz.
     - ``startup.startup_ps`` at every corner.
   * - R4
     - The corner spread of the starved stages is 1.3 to 1.5, so a 5.6 GHz
       top at tt lands under 4.6 GHz at ss_hot and the glitch minimums
       land over 450 and 650 ps.
     - Serious
     - Each target is sized at its bounding corner and ``bias_p`` is
       tapped low. The first circuit's ring topped out at 3.5 GHz at ss,
       and revision 3 changed its stage form (R17, R24).
     - The tune and glitch rows at every corner, and the first sizing runs
       in the design notes.
   * - R5
     - A 0.40 V tune floor is below threshold. The ring stalls and the low
       peak rows read the high-passed buffer step, and the glitch maximums
       read the trigger window.
     - Serious
     - Only the middle delay stage is tuned, each tune pin has its own
       floor (R16), and a figure has no value without a valid carrier or
       with a glitch ended by the trigger window.
     - Tune and glitch rows at ff_hot, with the guards in the measurement
       code and their unit tests.
   * - R6
     - The plan's model placed the high-pass after the switch, which
       reads 10.2 dB where the circuit gives 11.5 to 21 dB.
     - Serious
     - The model solves buffer, DC block, clamp, switch and port as one
       time-varying circuit, with the switch's gate drive taken from its
       lower terminal and pulses formed for each preceding bit pattern.
     - ``model.lowband_error_db`` (own row, 3 dB or less) against a
       transistor pulse pair and ``model.bw_error_pct`` at every corner
       (design notes, section 8).
   * - R7
     - In standby with ``trigger`` low the delay line and NOR are
       undriven, and a mid-level line output would draw about 100 uA.
     - Moderate
     - ``enable`` gates the edge chain, so standby is the trigger-high state
       whatever ``trigger`` does.
     - ``standby.standby_ua`` with ``trigger`` held high and held low.
   * - R8
     - A settled swing taken after the window, with the switch off, makes
       the first swings read under 90%.
     - Moderate
     - The settled swing is the peak-to-peak of ``drive`` over the last
       full carrier period before ``run`` falls, with the switch off and
       the clamp on, as for the first swing.
     - The start-up measurement and its unit tests.
   * - R9
     - ``run`` falls a gate delay after the glitch, unrelated to the ring's
       phase. The DC block's voltage swings about 0.25 V either side of its
       mean during the burst, so the parking error reaches 40% of vdd/2 and
       the next burst starts with that baseband step.
     - Serious
     - Retired. ``drive`` is held at vss between bursts and the DC block
       charges through the clamp during a pre-roll, so nothing is parked
       (R11).
     - Project row ``pulse.step_mv`` (30 mV or less either way), which
       replaces the parking row.
   * - R10
     - At ss_cold in the long range the hold on ``run`` is a delayed copy of
       ``line``, which clears 200 ps after the next trigger fall at 500 MHz,
       so the burst loses its start.
     - Serious
     - Only the rising edge of ``line`` is delayed for the hold, so the hold
       clears when the line returns. The hold starts from the window's close
       and clears at the next trigger fall.
     - Project row ``rearm.run_delay_ps`` (150 ps or less, long range,
       500 MHz, glitch_tune at vdd and at 900 ps).

3 Findings on the first circuit and revision 3
==============================================

The findings on the first circuit and on revision 3 are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R11
     - With ``drive`` parked at mid-supply the first full swing between
       carrier extremes comes 255 to 290 ps after the run edge at tt; the
       old figure counted the step out of the parked level.
     - Serious
     - ``drive`` is held at vss while stopped, so the first edge is a full
       swing. The DC block charges to the carrier's mean through the clamp
       during a pre-roll and discharges through it after the window.
     - ``startup.startup_ps`` at every corner, a start-up test with a
       floating level, and ``pulse.step_mv``.
   * - R12
     - The stop latch's arm stage took 146 ps at ss_cold, longer than half
       a carrier period, and a late stop waited for an 830 ps timeout.
     - Serious
     - No carrier synchronizer. ``run`` falls a fixed hold after the window
       closes.
     - The pulse bench at every corner and the rearm bench.
   * - R13
     - ``ring_tune`` was a switched-capacitor load of 0.118 pC a pulse,
       which moves the carrier with the data through a real source.
     - Serious
     - The starve gates sit on the tune pins at DC and the ring is gated by
       a series switch. Every bench drives the tune pins through 10 kohm.
     - Project row ``pulse.tune_ua`` (1 uA or less) and the tune rows.
   * - R14
     - No whole-core pulse ran at ss, because each trimmed bench stopped
       where 4.3 GHz was out of reach.
     - Serious
     - A trimmed bench runs at the nearest setting and prints every figure
       that does not name the carrier.
     - ``function`` at every corner.
   * - R15
     - The rearm bench ran with the glitch at its floor, where the long
       glitch outlasts the trigger's low phase, so ``line`` never rose.
     - Serious
     - The bench runs with ``glitch_tune`` at vdd and with the glitch
       trimmed to 900 ps, and has no value where ``line`` did not rise.
     - ``rearm.run_delay_ps`` at every corner.
   * - R16
     - Four cycles at ``rf_out`` can't pass a specified short pulse at
       4.0 GHz, and one floor can't serve both tune pins.
     - Serious
     - Validity comes from the ring (four rising carrier edges while
       ``run`` is high and a spectral peak within 10% of the ring's
       frequency). Each tune pin has its own floor, set in the bench
       conditions.
     - The tune rows at every corner and the validity tests.
   * - R17
     - The ring topped out at 3.52 GHz at ss with a 0.65 V floor, load
       dummies and a synchronizer clock on its nodes.
     - Serious
     - The ring's floor is set for ff_hot, its nodes carry only the next
       stage, the buffer's input and the resets, and the stage form is
       chosen from the probe figures.
     - The tune rows.
   * - R18
     - The glitch cell had no wire load, not even on its timing node.
     - Moderate
     - Every internal net carries an estimated wire load until it is drawn.
     - The glitch rows at ss, then the extracted core.
   * - R19
     - Twenty of twenty-six one-line breaks of the measurement code passed
       every test.
     - Moderate
     - Tests that fail on each listed break, and a new round of breaks
       recorded in the design notes.
     - The unit tests.
   * - R20
     - ``leak_db`` read -6.0 dB at ff_hot from a 236 ps window, and counted
       the envelope's own tails.
     - Moderate
     - The pulse bench trims the glitch to 450 ps, and the leak counts
       energy while ``gate`` is under 0.3 V.
     - ``pulse.leak_db``.
   * - R21
     - In standby the delay line's middle node and ``drive`` floated, and
       no bench covered waking up.
     - Moderate
     - Every node is held in standby, and the standby bench fires pulses
       at the stated wake-up time.
     - ``standby.wake_errors``.
   * - R22
     - A pre-roll timed from the trigger leaves about 0.6 time constants
       of charging at tt, because the DC block starts to charge at the
       first ``drive`` edge.
     - Serious
     - The pre-roll counts from the first ``drive`` edge, and trigger to
       ``run`` is 150 ps or less at ss.
     - ``pulse.step_mv`` and ``rearm.run_delay_ps`` at every corner.
   * - R23
     - With the held level never counted, the first swing runs a whole
       period after the start.
     - Serious
     - The held vss is the carrier's low state and counts as the first
       extreme. A floating level does not.
     - ``startup.startup_ps`` and its unit tests.
   * - R24
     - No form with ``ring_tune`` at DC had been shown to reach 4.6 GHz at
       ss.
     - Serious
     - The DC-tune forms were probed, and the carrier-stage PMOS switch
       form was chosen.
     - The tune rows.
   * - R25
     - A 3 ns trigger window ends the long glitch at ss_cold, so
       ``glitch_long_max`` had no value there.
     - Serious
     - The glitch bench holds the trigger low for 8 ns.
     - The glitch rows.
   * - R26
     - An enable fall inside a window dropped ``drive`` with the DC block
       charged, and a trigger soon after enable rose found ``bias_p`` still
       high.
     - Moderate
     - Enable acts on ``run``, ``drive`` and the bias only once ``run`` is
       low, and ``run`` also falls a hold after ``fire_b`` rises.
     - ``standby.wake_errors``, whose train holds an enable fall inside a
       window.
   * - R27
     - The switch's gate stress was added wrong in the plan.
     - Moderate
     - The pulse bench prints the largest gate-to-terminal voltage.
     - ``pulse.stress_v``, stated against the kit's 1.6 V rating.
   * - R28
     - Doubled for extraction, five benches would pass 6 CPU-minutes.
     - Moderate
     - Every bench is cut to its share of 150 CPU-minutes.
     - The CPU times in the README.
   * - R29
     - An inverting first buffer stage made ``drive`` rise with ``run`` and
       fall back on the ring's first edge.
     - Serious
     - The buffer does not invert, so the held vss is its response to the
       stopped carrier and ``drive`` first moves on the ring's first edge.
     - ``startup.startup_ps``.
   * - R30
     - A pre-roll of gate delays shrinks faster than the DC block's time
       constant at ff_hot, so the step read 42 mV there.
     - Serious
     - The pre-roll holds at least about 2.5 time constants at ff_hot.
     - ``pulse.step_mv`` at ff_hot.
   * - R31
     - The switch's input went under -0.25 V at the window's edges at ss
       and ff_hot.
     - Serious
     - ``gate_b`` falls only after ``gate`` has crossed the switch's
       threshold and rises before ``gate`` falls back under it.
     - ``pulse.input_min_v``.
   * - R32
     - Ten definitions could be read two ways.
     - Moderate
     - Each is stated once: the gate edge and settled swing of start-up,
       the figures with no value at an unreachable 4.3 GHz, the drawn top
       listed alone, the 150 ps rearm row, t_return from ``fire_b``, the
       CPU shares, the passive crossings, the drawn ring stages, and the
       leak threshold of 0.3 V.
     - The benches and rows named above.

4 Findings on the drawn and modelled core
=========================================

The findings on the drawn core, its model and its tests are listed in the
following table. R36 and R39 are planned for the calibration and the views
of the hard macro, which are not built yet and stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R33
     - Ten mismatch samples at ff_hot gave a long-range maximum of 849 to
       1008 ps against 900 ps, and at ss_cold a short-range minimum up to
       450.0 ps against 450 ps. The tuned starve sits near threshold at the
       glitch floor, where its current spreads most.
     - Serious
     - The tuned starve is sized for matching near the floor, and each
       transistor row is held 5% inside its limit at its worst corner.
     - The own rows ``glitch_*_mismatch`` (ten samples at ss_cold and
       ff_hot) and the margin goals.
   * - R34
     - On a 127-bit train on the extracted core the line at 1.5 GHz stood
       14.9 dB under the peak at tt and 13.6 dB at ss_cold, where the model
       gave 16.9 and 15.0 dB. ``lowband_error_db`` compared each pulse's
       highest density under 2 GHz and not the lines.
     - Serious
     - Own rows on the transistor pulse pair's line rejection and on the
       model's error at those lines, and a circuit that gives 16 dB.
     - ``model.lines_transistor_db``, ``model.lines_error_db`` and their
       goals.
   * - R35
     - The energy row had no room for new blocks (14.27 pJ against 15).
     - Serious
     - Energy goals of 14.25 pJ, and of 13.75 pJ before the calibration
       blocks are added.
     - ``spec.energy`` goals.
   * - R36
     - Near 4.3 GHz the carrier moves 13 to 17 GHz a volt of
       ``ring_tune``, too steep for the radio's channel setting.
     - Serious
     - Planned: the calibration of the carrier against the data clock.
     - Planned, in the pending list.
   * - R37
     - Sixteen of forty one-line breaks of the measurement, model, table
       and trim code passed every unit test.
     - Moderate
     - Tests for each kind, then a round of new breaks.
     - The unit tests, and the count in the design notes.
   * - R38
     - The finger-extraction row was doubted.
     - Moderate
     - None. It was checked and holds (29% more gate capacitance on ten
       single fingers).
     - The ``tool:`` row ``finger_extraction``.
   * - R39
     - The hard macro has no LEF, Verilog model of its pins or symbol.
     - Moderate
     - Planned: the views of the hard macro.
     - Planned, in the pending list.
   * - R40
     - The drawing script carries its own device tables and a large row
       placer.
     - Moderate
     - None. It is a working script for this core, and new blocks follow
       its form.
     - LVS of the drawn configuration.
   * - R46
     - The startup bench skipped its train's first pulse, so a pulse after
       idle, with the DC block empty, was never counted (150.4 ps at
       ss_cold).
     - Moderate
     - Every pulse counts, and the output pull-up is 36 um.
     - ``startup.startup_ps``.
   * - R47
     - The trigger times let its rise cut a 900 ps long glitch at 500 MHz,
       and no supply source was named.
     - Moderate
     - Trigger low 1.1 ns, high 0.9 ns, and a 1 ohm supply source.
     - One rearm train at ss_hot.

5 Findings on revision 4
========================

Revision 4 was read whole by hand, and nothing was simulated. Its
findings, all on the calibration, changed the plan before any block was
built. They are planned with the calibration, and the pending list holds
them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R41
     - With the upper counter on ``div[3]``'s rises, a window that ends
       with ``div[3]`` high reads 16 high.
     - Serious
     - Planned: the counter takes ``div[3]``'s falls.
     - Planned: ``controller.failures``.
   * - R42
     - Seven bits gave neither a 1% step nor the whole range.
     - Serious
     - Planned: nine bits, the least segments as matched longer-gate
       units.
     - Planned: ``cal.step_max_pct``, ``cal.low_ghz``, ``cal.high_ghz``.
   * - R43
     - A calibration started at wake-up or in standby returned a wrong
       code and raised done.
     - Serious
     - Planned: the controller waits the wake-up time and raises fail on
       a zero count or a short count at all ones.
     - Planned: ``controller.failures``.
   * - R44
     - The closed loop on the extracted core would take about seven times
       its CPU allowance.
     - Serious
     - Planned: a table from short core runs, the RTL against a
       behavioural ring, one window on the core.
     - Planned: the ``cal`` bench.
   * - R45
     - The energy goal had no room for the calibration parts.
     - Serious
     - The energy is brought to 13.75 pJ before they are added.
     - The 13.75 pJ goal on ``spec.energy``.
