# ============================================================================
# tune.py    Spectral peak at both ranges and both ring tune ends
# ============================================================================
import sys

from outgap import measure, trim
from outgap.report import figure, main
from outgap.spice import Corner, Pins, Run, simulate, trigger_pwl
from outgap.waveform import MeasurementError

TRIGGER_LOW = 3e-9
STOP = 5.4e-9
LOW_STEPS = 7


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


def low_peak(corner, long_range, high):
    """(ring tune, peak) at the lowest valid ring tune: the floor, or else
    found by halving between an invalid setting and a valid one."""
    name = "long" if long_range else "short"
    invalid, valid = trim.ring_floor(), (corner.vdd, high)
    for step in range(LOW_STEPS):
        volts = invalid if step == 0 else 0.5 * (invalid + valid[0])
        try:
            found = peak(corner, volts, long_range)
        except MeasurementError as error:
            print(f"{name} range at {volts:.3f} V: {error}", file=sys.stderr)
            invalid = volts
            continue
        valid = (volts, found)
        if step == 0:
            break
    return valid


def bench():
    corner = Corner.from_environment()
    for name, long_range in (("short", False), ("long", True)):
        high = peak(corner, corner.vdd, long_range)
        figure(f"peak_{name}_high_ghz", 1e-9 * high)
        volts, low = low_peak(corner, long_range, high)
        figure(f"{name}_low_tune_v", volts)
        figure(f"peak_{name}_low_ghz", 1e-9 * low)


if __name__ == "__main__":
    main(bench)
