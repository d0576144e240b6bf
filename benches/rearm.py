# ============================================================================
# rearm.py    Trigger fall to run rise after a window, 500 MHz
# ============================================================================
import sys

import numpy as np

from outgap import measure, trim
from outgap.report import figure, main
from outgap.spice import BIT_PERIOD, Corner, Pins, Run, simulate, trigger_pwl
from outgap.waveform import MeasurementError

PULSES = 4
CARRIER = 4.3e9
GLITCH = 900e-12


def delays(corner, pins, tag):
    """Trigger fall to run rise for every pulse after the first, each after
    a window that the delay line closed."""
    half = corner.vdd / 2
    run = Run(tag, pins, trigger_pwl([1] * PULSES, corner.vdd),
              1e-9 + PULSES * BIT_PERIOD,
              ["v(trigger)", "v(xcore.run)", "v(xcore.line)"])
    table = simulate(corner, run)
    t = table["time"]
    falls = measure.crossings(t, table["v(trigger)"], half, "fall")
    if falls.size != PULSES:
        raise MeasurementError(f"{falls.size} trigger falls for {PULSES} pulses")
    line_rises = measure.crossings(t, table["v(xcore.line)"], half, "rise")
    for start, end in zip(falls[:-1], falls[1:]):
        if not np.any((line_rises > start) & (line_rises < end)):
            raise MeasurementError(f"line did not rise in the window from {start:.3e} s")
    found = measure.edge_delays(t, table["v(trigger)"], "fall", table["v(xcore.run)"], "rise",
                                half)
    return max(found[1:])


def bench():
    corner = Corner.from_environment()
    ring_tune, _ = trim.ring_tune_for(corner, CARRIER)
    figure("ring_tune_v", ring_tune)
    glitch_tune = trim.glitch_tune_for(corner, GLITCH, True, ring_tune)
    figure("glitch_tune_v", glitch_tune)

    # A case whose line did not rise has no value, and neither has the row
    found = {}
    for name, volts in (("fastest", corner.vdd), ("trimmed", glitch_tune)):
        try:
            found[name] = delays(corner, Pins(ring_tune, volts, long_range=True), name)
        except MeasurementError as error:
            print(f"no value: {name} glitch: {error}", file=sys.stderr)
            continue
        figure(f"{name}_delay_ps", 1e12 * found[name])
    if len(found) == 2:
        figure("run_delay_ps", 1e12 * max(found.values()))


if __name__ == "__main__":
    main(bench)
