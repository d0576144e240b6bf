# ============================================================================
# pulse.py    OOK pattern at 500 MHz with the ring at 4.3 GHz
# ============================================================================
from outgap import measure, trim
from outgap.report import figure, main
from outgap.spice import BIT_PERIOD, Corner, Pins, Run, simulate, slot_starts, trigger_pwl

PATTERN = [1, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1]
CARRIER = 4.3e9


def bench():
    corner = Corner.from_environment()
    half = corner.vdd / 2
    ring_tune = trim.ring_tune_for(corner, CARRIER)
    figure("ring_tune_v", ring_tune)

    run = Run("pattern", Pins(ring_tune, corner.vdd),
              trigger_pwl(PATTERN, corner.vdd), 1e-9 + len(PATTERN) * BIT_PERIOD + 0.5e-9,
              ["v(rf_out)", "v(xcore.gate)", "v(xcore.run)", "v(xcore.carrier)",
               "v(xcore.drive)", "v(xcore.xatten.sw_in)"])
    table = simulate(corner, run)
    t = table["time"]
    rf_out = table["v(rf_out)"]
    gate = table["v(xcore.gate)"]
    starts = slot_starts(PATTERN)
    ones = [start for start, bit in zip(starts, PATTERN) if bit]

    # Bits and swing
    energies = measure.slot_energies(t, rf_out, starts, BIT_PERIOD)
    figure("ook_errors", measure.bit_errors(energies, PATTERN))
    figure("vpp_mv", 1e3 * measure.worst_vpp(t, rf_out, ones, BIT_PERIOD))

    # Carrier over the bursts
    bursts = measure.high_windows(t, table["v(xcore.run)"], half)
    figure("carrier_ghz",
           1e-9 * measure.burst_frequency(t, table["v(xcore.carrier)"], bursts, half))

    # Input side of the switch
    switch_input = table["v(xcore.xatten.sw_in)"]
    figure("input_min_v", measure.input_min(t, switch_input, gate, half))
    figure("leak_db", measure.leak_db(t, rf_out, gate, half))
    across = table["v(xcore.drive)"] - switch_input
    figure("park_mv", 1e3 * measure.park_error(t, across, table["v(xcore.run)"], half,
                                                1 / CARRIER))


if __name__ == "__main__":
    main(bench)
