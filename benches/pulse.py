# ============================================================================
# pulse.py    OOK pattern at 500 MHz with the ring at 4.3 GHz
# ============================================================================
import sys

from outgap import measure, trim
from outgap.report import figure, main
from outgap.spice import (BIT_PERIOD, Corner, Run, simulate, slot_starts, switch_input_probe,
                          trigger_pwl)

PATTERN = [1, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1]
CARRIER = 4.3e9
GLITCH = 450e-12
LEAK_GATE = 0.3
STEP_GATE = 0.45


def bench():
    corner = Corner.from_environment()
    half = corner.vdd / 2
    pins, reached = trim.trimmed(corner, CARRIER, GLITCH, False)
    figure("ring_tune_v", pins.ring_tune)
    figure("glitch_tune_v", pins.glitch_tune)

    probe = switch_input_probe(corner)
    run = Run("pattern", pins,
              trigger_pwl(PATTERN, corner.vdd), 1e-9 + len(PATTERN) * BIT_PERIOD + 0.5e-9,
              ["v(rf_out)", "v(xcore.gate)", "v(xcore.run)", "v(xcore.carrier)",
               probe, "i(vring)"])
    table = simulate(corner, run)
    t = table["time"]
    rf_out = table["v(rf_out)"]
    gate = table["v(xcore.gate)"]
    switch_input = table[probe]
    starts = slot_starts(PATTERN)
    ones = [start for start, bit in zip(starts, PATTERN) if bit]

    # Bits
    energies = measure.slot_energies(t, rf_out, starts, BIT_PERIOD)
    figure("ook_errors", measure.bit_errors(energies, PATTERN))

    # Carrier and swing, only at the 4.3 GHz setting
    bursts = measure.high_windows(t, table["v(xcore.run)"], half)
    carrier = measure.burst_frequency(t, table["v(xcore.carrier)"], bursts, half)
    if reached:
        figure("carrier_ghz", 1e-9 * carrier)
        figure("vpp_mv", 1e3 * measure.worst_vpp(t, rf_out, ones, BIT_PERIOD))
    else:
        print(f"no value: carrier_ghz and vpp_mv, 4.3 GHz is out of the ring's range "
              f"({1e-9 * carrier:.3f} GHz at {pins.ring_tune:.3f} V)", file=sys.stderr)

    # Switch input, leak and stress
    figure("input_min_v", measure.input_min(t, switch_input, gate, half))
    figure("leak_db", measure.leak_db(t, rf_out, gate, LEAK_GATE))
    figure("step_mv", 1e3 * measure.opening_step(t, switch_input, gate, STEP_GATE, 1 / carrier))
    figure("stress_v", measure.gate_stress(gate, [switch_input, rf_out, 0 * gate]))

    # Tune pin
    start, end = starts[0], starts[-1] + BIT_PERIOD
    figure("tune_ua", 1e6 * abs(measure.mean_current(t, table["i(vring)"], start, end)))


if __name__ == "__main__":
    main(bench)
