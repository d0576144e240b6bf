# ============================================================================
# energy.py    Energy per pulse, all ones at 500 MHz, long range
# ============================================================================
from outgap import measure, trim
from outgap.report import figure, main
from outgap.spice import BIT_PERIOD, LEAD_IN, Corner, Run, simulate, trigger_pwl

PULSES = 6
GLITCH = 900e-12


def bench():
    corner = Corner.from_environment()
    pins, _ = trim.trimmed(corner, 4.3e9, GLITCH, True)
    figure("ring_tune_v", pins.ring_tune)
    figure("glitch_tune_v", pins.glitch_tune)

    run = Run("ones", pins,
              trigger_pwl([1] * PULSES, corner.vdd), LEAD_IN + PULSES * BIT_PERIOD + 0.2e-9,
              ["v(supply)", "i(vsupply)"])
    table = simulate(corner, run)

    # The first pulse starts from the operating point, so it is left out
    start, end = LEAD_IN + BIT_PERIOD, LEAD_IN + PULSES * BIT_PERIOD
    energy = measure.supply_energy(table["time"], table["v(supply)"], table["i(vsupply)"],
                                   start, end)
    figure("energy_pj", 1e12 * energy / (PULSES - 1))


if __name__ == "__main__":
    main(bench)
