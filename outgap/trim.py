# ============================================================================
# trim.py    Tune-pin searches on the whole core
# ============================================================================
import re
from pathlib import Path

import numpy as np

from outgap import measure
from outgap.spice import Pins, Run, SimulationError, simulate, trigger_pwl
from outgap.waveform import MeasurementError

SEARCH_STEPS = 9
RING_TOLERANCE = 0.005
FLOOR_STEP = 0.05
GLITCH_TOLERANCE = 0.015

# first bracket of the glitch, from the typical corner
GLITCH_GUESS = (0.7, 0.95)


CONDITIONS = Path(__file__).resolve().parent.parent / "benches" / "conditions.spice"


def condition(name, path=CONDITIONS):
    """A number set by .param in the shared bench conditions."""
    text = Path(path).read_text()
    found = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    try:
        return float(found.group(1))
    except (AttributeError, ValueError):
        raise SimulationError(f"the bench conditions set no number for {name}") from None


def ring_floor():
    return condition("ring_floor")


def glitch_floor():
    return condition("glitch_floor")


def search(evaluate, target, low, high, tolerance, rising, guess=None):
    """Pin voltage in [low, high] at which evaluate meets target.

    A bracketed regula falsi (Illinois), limited to SEARCH_STEPS runs. The
    bracket starts at guess, a pair of voltages, and widens to the pin's
    range on the side where the target lies outside it."""
    sign = 1.0 if rising else -1.0
    left, right = guess if guess else (low, high)
    left_error, right_error = evaluate(left) - target, evaluate(right) - target
    runs = 2
    if sign * left_error > 0 and left > low:
        right, right_error = left, left_error
        left, left_error = low, evaluate(low) - target
        runs += 1
    elif sign * right_error < 0 and right < high:
        left, left_error = right, right_error
        right, right_error = high, evaluate(high) - target
        runs += 1
    if not (sign * left_error <= 0 <= sign * right_error):
        raise SimulationError(
            f"target {target:.4g} lies outside {left_error + target:.4g} to "
            f"{right_error + target:.4g} over {left:.3f} to {right:.3f} V")

    side, error = 0, right_error
    while runs < SEARCH_STEPS:
        point = right - right_error * (right - left) / (right_error - left_error)
        error = evaluate(point) - target
        runs += 1
        if abs(error) <= tolerance * abs(target):
            return point
        if np.sign(error) == np.sign(right_error):
            right, right_error = point, error
            if side == 1:
                left_error /= 2
            side = 1
        else:
            left, left_error = point, error
            if side == -1:
                right_error /= 2
            side = -1
    raise SimulationError(f"no trim within {SEARCH_STEPS} runs (last error {error:.4g})")


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------
def carrier_frequency(corner, ring_tune, tag="ring"):
    """Ring frequency over one burst with the glitch at its floor."""
    run = Run(f"{tag}_{ring_tune:.4f}", Pins(ring_tune, glitch_floor()),
              trigger_pwl([1], corner.vdd, low=1.5e-9), 3.2e-9,
              ["v(xcore.carrier)", "v(xcore.run)"])
    table = simulate(corner, run)
    t = table["time"]
    run_level = table["v(xcore.run)"]
    rises = measure.crossings(t, run_level, corner.vdd / 2, "rise")
    if rises.size == 0:
        raise SimulationError("run never rises")
    falls = measure.crossings(t, run_level, corner.vdd / 2, "fall")
    falls = falls[falls > rises[0]]
    end = falls[0] if falls.size else t[-1]
    span = (t >= rises[0]) & (t <= end)
    return measure.frequency(t[span], table["v(xcore.carrier)"][span], corner.vdd / 2)


def ring_tune_for(corner, target, known=None):
    """Ring tune for a carrier target, and whether the target was reached.

    Where the target lies beyond the ring's range, the nearest end of the
    pin's range is returned with reached False. known, a dict of earlier runs
    by voltage, lets several targets share their runs, untimed ones too, and
    start their search from the closest runs either side of the target."""
    known = {} if known is None else known

    def evaluate(volts):
        if volts not in known:
            try:
                known[volts] = carrier_frequency(corner, volts)
            except MeasurementError as error:
                known[volts] = error
        if isinstance(known[volts], MeasurementError):
            raise known[volts]
        return known[volts]

    low, high = ring_floor(), corner.vdd
    if evaluate(high) < target:
        return high, False

    # Near the floor a slow corner may give too few edges in the burst to
    # time, so the bracket starts at the lowest setting that can be timed
    while True:
        try:
            floor_frequency = evaluate(low)
            break
        except MeasurementError:
            low = round(low + FLOOR_STEP, 4)
            if low >= high:
                raise SimulationError("no ring tune under vdd gives a carrier to time") from None
    if floor_frequency > target:
        if low == ring_floor():
            return low, False
        raise SimulationError(f"{target / 1e9:.2f} GHz lies between an untimed setting and "
                              f"{low:.3f} V")

    timed = {volts: value for volts, value in known.items()
             if low <= volts <= high and not isinstance(value, MeasurementError)}
    below = [volts for volts, value in timed.items() if value < target]
    above = [volts for volts, value in timed.items() if value > target]
    guess = (max(below), min(above)) if below and above else None
    return search(evaluate, target, low, high, RING_TOLERANCE, rising=True, guess=guess), True


# ----------------------------------------------------------------------------
# Glitch
# ----------------------------------------------------------------------------
def glitch_width(corner, glitch_tune, long_range, ring_tune, tag="glitch"):
    """Glitch width at half supply, trigger low for 2.5 ns."""
    run = Run(f"{tag}_{int(long_range)}_{glitch_tune:.4f}",
              Pins(ring_tune, glitch_tune, long_range=long_range),
              trigger_pwl([1], corner.vdd, low=2.5e-9), 4.5e-9,
              ["v(xcore.gate)", "v(xcore.line)", "v(xcore.fire_b)"])
    table = simulate(corner, run)
    return measure.glitch_width(table["time"], table["v(xcore.gate)"], table["v(xcore.line)"],
                                table["v(xcore.fire_b)"], corner.vdd / 2)


def glitch_tune_for(corner, target, long_range, ring_tune):
    """Glitch tune for a target width.

    A glitch that outlasts the trim run's trigger window has no width, but
    it is longer than the target, so the bracket's low end is found by
    halving between such a setting and one that is short enough."""
    known = {}

    def evaluate(volts):
        if volts not in known:
            known[volts] = glitch_width(corner, volts, long_range, ring_tune)
        return known[volts]

    long_end, short_end = glitch_floor(), corner.vdd
    if evaluate(short_end) > target:
        raise SimulationError(f"the shortest glitch is longer than {target * 1e12:.0f} ps")
    volts = GLITCH_GUESS[0]
    for _ in range(SEARCH_STEPS):
        try:
            width = evaluate(volts)
        except MeasurementError:
            long_end = volts
        else:
            if width >= target:
                long_end = volts
                break
            short_end = volts
        volts = round(0.5 * (long_end + short_end), 4)
    else:
        raise SimulationError(f"no glitch tune gives {target * 1e12:.0f} ps inside the trim window")
    return search(evaluate, target, long_end, short_end, GLITCH_TOLERANCE, rising=False)


def trimmed(corner, carrier, glitch, long_range):
    """Pins with the ring trimmed to carrier (or its nearest setting) and the
    glitch to glitch, and whether the carrier was reached."""
    ring_tune, reached = ring_tune_for(corner, carrier)
    pins = Pins(ring_tune, glitch_tune_for(corner, glitch, long_range, ring_tune), long_range)
    return pins, reached
