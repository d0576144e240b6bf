===========================
OUTGAP design review record
===========================

1 Scope
=======

The architecture was read by reviewers who had no part in it, who worked
concrete cases through it by hand. A second reading of the plan added two
cases (R9 and R10). Nothing in the readings was simulated. The table below
gives each fault with its failing case, its severity, the fix that the
design carries and the test or run that covers it.

2 Findings
==========

The findings and their cover are listed in the following table.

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
     - The baseband step is removed at its source. The buffer's last stage
       releases ``drive`` when the ring stops, so the DC block holds the
       carrier's mean between bursts. The row is judged at 450 and 600 ps.
     - ``model.ook_rejection_db`` (model not built yet, pending) and the
       project row ``pulse.leak_db``.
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
     - All three ring nodes are reset (n1 to vdd, n2 and ``carrier`` to
       vss) with matching dummies. Start-up is taken from the later pulses
       of a 500 MHz train at 4.0, 4.3 and 4.6 GHz.
     - ``startup.startup_ps`` at every corner.
   * - R4
     - The corner spread of the starved stages is 1.3 to 1.5, so a 5.6 GHz
       top at tt lands under 4.6 GHz at ss_hot and the glitch minimums
       land over 450 and 650 ps.
     - Serious
     - Each target is sized at its bounding corner, ``bias_p`` is tapped
       low, and a one-stage ring and a delay line were run at ss_hot and
       ff_hot before the other blocks. The glitch targets are met there.
       The 4.6 GHz top at ss is out of reach with a three-stage starved
       ring on this kit (design notes, section 1), and its rows stay open.
     - The tune and glitch rows at every corner, and the first sizing runs
       in the design notes.
   * - R5
     - A 0.40 V tune floor is below threshold. The ring stalls and the low
       peak rows read the high-passed buffer step, and the glitch maximums
       read the trigger window.
     - Serious
     - The tune floor is 0.65 V in strong inversion, only the middle delay
       stage is tuned, and a figure has no value without four carrier
       cycles at ``rf_out`` or with a glitch ended by the trigger window.
     - Tune and glitch rows at ff_hot, with the guards in the measurement
       code and their unit tests.
   * - R6
     - The plan's model placed the high-pass after the switch, which
       reads 10.2 dB where the circuit gives 11.5 to 21 dB.
     - Serious
     - The model solves buffer, DC block, clamp, switch and port as one
       time-varying circuit.
     - ``model.lowband_error_db`` and ``model.bw_error_pct`` (model not
       built yet, pending).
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
     - The settled swing is taken under the same switch state as the first
       swing.
     - The start-up measurement and its unit tests.
   * - R9
     - ``run`` falls a gate delay after the glitch, unrelated to the ring's
       phase. The DC block's voltage swings about 0.25 V either side of its
       mean during the burst, so the parking error reaches 40% of vdd/2 and
       the next burst starts with that baseband step.
     - Serious
     - Partly fixed. ``run`` falls a fixed delay after a carrier falling
       edge, through a synchronizer in the edge chain clocked by
       ``carrier``, but the delay is longer than a carrier period and the
       error is still several times the row. Open.
     - Project row ``pulse.park_mv`` (30 mV or less either way), listed
       as open.
   * - R10
     - At ss_cold in the long range the hold on ``run`` is a delayed copy of
       ``line``, which clears 200 ps after the next trigger fall at 500 MHz,
       so the burst loses its start.
     - Serious
     - Only the rising edge of ``line`` is delayed for the hold, so the hold
       clears when the line returns.
     - Project row ``rearm.run_delay_ps`` (long range, longest glitch,
       500 MHz).
