# ============================================================================
# bandwidth.py    Single-pulse -10 dB bandwidth at the 450 ps setting
# ============================================================================
import sys

from outgap import measure, trim
from outgap.report import figure, main
from outgap.spice import Corner, Run, simulate, trigger_pwl

GLITCH = 450e-12


def bench():
    corner = Corner.from_environment()
    pins, reached = trim.trimmed(corner, 4.3e9, GLITCH, False)
    figure("ring_tune_v", pins.ring_tune)
    figure("glitch_tune_v", pins.glitch_tune)

    run = Run("single", pins, trigger_pwl([1], corner.vdd), 3.5e-9,
              ["v(rf_out)"])
    if not reached:
        print("no value: bw_ghz, 4.3 GHz is out of the ring's range", file=sys.stderr)
        return
    table = simulate(corner, run)
    figure("bw_ghz", 1e-9 * measure.bandwidth(table["time"], table["v(rf_out)"]))


if __name__ == "__main__":
    main(bench)
