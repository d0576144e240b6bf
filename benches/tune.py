# ============================================================================
# tune.py    Spectral peak at both ranges and both ring tune ends
# ============================================================================
import sys

import numpy as np

from outgap import measure, trim
from outgap.report import figure, main
from outgap.spice import Corner, Pins, Run, simulate, trigger_pwl
from outgap.waveform import MeasurementError

TRIGGER_LOW = 3e-9
STOP = 5.4e-9
LOW_STEP = 0.05


def peak(corner, ring_tune, long_range):
    """Valid spectral peak of one burst with the longest glitch of the range."""
    pins = Pins(ring_tune, trim.glitch_floor(), long_range=long_range)
    run = Run(f"{'long' if long_range else 'short'}_{ring_tune:.3f}", pins,
              trigger_pwl([1], corner.vdd, low=TRIGGER_LOW), STOP,
              ["v(rf_out)", "v(xcore.carrier)", "v(xcore.run)"])
    table = simulate(corner, run)
    found, _ = measure.valid_peak(table["time"], table["v(rf_out)"], table["v(xcore.carrier)"],
                                  table["v(xcore.run)"], corner.vdd / 2)
    return found


def bench():
    corner = Corner.from_environment()
    floor = trim.ring_floor()
    for name, long_range in (("short", False), ("long", True)):
        figure(f"peak_{name}_high_ghz", 1e-9 * peak(corner, corner.vdd, long_range))

        # Lowest valid ring tune, stepping up from the floor
        for ring_tune in np.arange(floor, corner.vdd, LOW_STEP):
            try:
                low = peak(corner, ring_tune, long_range)
            except MeasurementError as error:
                print(f"{name} range at {ring_tune:.3f} V: {error}", file=sys.stderr)
                continue
            figure(f"{name}_low_tune_v", ring_tune)
            figure(f"peak_{name}_low_ghz", 1e-9 * low)
            break
        else:
            print(f"no value: {name} range has no valid carrier below vdd", file=sys.stderr)


if __name__ == "__main__":
    main(bench)
