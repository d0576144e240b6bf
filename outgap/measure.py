# ============================================================================
# measure.py    Pulse, spectrum, timing and supply measurements
# ============================================================================
"""Every function takes time in seconds and volts or amperes, and raises
MeasurementError where the signal gives no valid figure."""

import numpy as np

from outgap.waveform import MeasurementError

SAMPLE_STEP = 1e-12
SPECTRUM_POINTS = 1 << 18


# ----------------------------------------------------------------------------
# Crossings and windows
# ----------------------------------------------------------------------------
def crossings(t, y, level, direction="both"):
    """Times at which y crosses level, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    above = np.asarray(y, dtype=float) >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        index = index[above[index + 1]]
    elif direction == "fall":
        index = index[~above[index + 1]]
    elif direction != "both":
        raise ValueError(f"direction {direction!r}")
    y = np.asarray(y, dtype=float)
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def high_windows(t, y, level):
    """(start, end) pairs where y stays above level; an open end is dropped."""
    rises = crossings(t, y, level, "rise")
    falls = crossings(t, y, level, "fall")
    windows = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            windows.append((start, later[0]))
    return windows


def inside(t, windows):
    """Mask of the samples of t that lie in any window."""
    mask = np.zeros(len(t), dtype=bool)
    for start, end in windows:
        mask |= (t >= start) & (t <= end)
    return mask


def resample(t, y, step=SAMPLE_STEP):
    """y on a uniform grid from the first to the last time point."""
    t = np.asarray(t, dtype=float)
    if t.size < 2 or t[-1] <= t[0]:
        raise MeasurementError("waveform is too short to resample")
    grid = np.arange(t[0], t[-1], step)
    return grid, np.interp(grid, t, y)


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
def spectrum(t, y, step=SAMPLE_STEP, points=SPECTRUM_POINTS):
    """Energy spectral density |Y(f)|^2 of y, zero-padded to points."""
    grid, values = resample(t, y, step)
    if values.size > points:
        raise MeasurementError(f"{values.size} samples exceed {points} spectrum points")
    transform = np.fft.rfft(values, n=points) * step
    frequency = np.fft.rfftfreq(points, step)
    return frequency, np.abs(transform) ** 2


def spectral_peak(t, y, low=1e9, high=10e9):
    """Frequency of the largest spectral density between low and high."""
    frequency, density = spectrum(t, y)
    band = (frequency >= low) & (frequency <= high)
    if not np.any(density[band] > 0):
        raise MeasurementError("no spectral energy in the band")
    index = np.nonzero(band)[0][np.argmax(density[band])]
    if index in (np.nonzero(band)[0][0], np.nonzero(band)[0][-1]):
        raise MeasurementError("spectral peak sits on the edge of the band")
    return float(frequency[index])


def bandwidth(t, y, drop_db=10.0, low=0.5e9, high=12e9):
    """Width of the band around the spectral peak within drop_db of it."""
    frequency, density = spectrum(t, y)
    band = (frequency >= low) & (frequency <= high)
    index = np.nonzero(band)[0]
    peak = index[np.argmax(density[index])]
    floor = density[peak] * 10 ** (-drop_db / 10)
    below = density < floor

    lower = peak
    while lower > index[0] and not below[lower - 1]:
        lower -= 1
    upper = peak
    while upper < index[-1] and not below[upper + 1]:
        upper += 1
    if lower == index[0] or upper == index[-1]:
        raise MeasurementError("the band does not fall by the drop inside the span")
    return float(frequency[upper] - frequency[lower])


def carrier_cycles(t, y, fraction=0.1):
    """Full cycles of y whose half-cycle peaks both exceed fraction of the largest."""
    y = np.asarray(y, dtype=float)
    edges = crossings(t, y, 0.0)
    if edges.size < 3:
        return 0
    threshold = fraction * np.max(np.abs(y))
    peaks = []
    for start, end in zip(edges[:-1], edges[1:]):
        span = (t >= start) & (t <= end)
        peaks.append(np.max(np.abs(y[span])) if np.any(span) else 0.0)
    strong = np.array(peaks) > threshold

    # count runs of strong half-cycles, two to a cycle
    cycles, run = 0, 0
    for flag in strong:
        run = run + 1 if flag else 0
        if run == 2:
            cycles += 1
            run = 0
    return cycles


def frequency(t, y, level, skip=1):
    """Mean frequency from rising crossings, after skipping the first few."""
    edges = crossings(t, y, level, "rise")[skip:]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising edges to time")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def burst_frequency(t, y, windows, level, skip=1):
    """Mean frequency from the periods between rising crossings inside each
    window, after skipping the first few crossings of every window."""
    periods = []
    for start, end in windows:
        span = (t >= start) & (t <= end)
        edges = crossings(t[span], y[span], level, "rise")[skip:]
        periods.extend(np.diff(edges))
    if len(periods) < 3:
        raise MeasurementError(f"only {len(periods)} carrier periods in the bursts")
    return float(1 / np.mean(periods))


# ----------------------------------------------------------------------------
# Glitch
# ----------------------------------------------------------------------------
def glitch_width(t, gate, line, fire_b, level):
    """Width of the first gate pulse at level, ended by the delay line.

    A glitch that ends because fire_b rose (the trigger window closed)
    before line did has no value."""
    windows = high_windows(t, gate, level)
    if not windows:
        raise MeasurementError("gate never makes a complete pulse")
    start, end = windows[0]
    line_rise = crossings(t, line, level, "rise")
    line_rise = line_rise[line_rise > start]
    fire_rise = crossings(t, fire_b, level, "rise")
    fire_rise = fire_rise[fire_rise > start]
    if line_rise.size == 0:
        raise MeasurementError("the delay line never rose, so the trigger window ended the glitch")
    if fire_rise.size and fire_rise[0] < line_rise[0]:
        raise MeasurementError("the trigger window ended the glitch before the delay line")
    return float(end - start)


# ----------------------------------------------------------------------------
# Start-up of the buffer
# ----------------------------------------------------------------------------
def half_cycle_extremes(t, y, start, end):
    """(time, value) of the extreme of each half-cycle of y in [start, end]."""
    span = (t >= start) & (t <= end)
    ts, ys = t[span], y[span]
    if ts.size < 4:
        raise MeasurementError("too few samples in the burst")
    middle = 0.5 * (np.max(ys) + np.min(ys))
    edges = np.concatenate(([ts[0]], crossings(ts, ys, middle), [ts[-1]]))
    extremes = []
    for left, right in zip(edges[:-1], edges[1:]):
        part = (ts >= left) & (ts <= right)
        if not np.any(part):
            continue
        values = ys[part]
        pick = np.argmax(np.abs(values - middle))
        extremes.append((ts[part][pick], values[pick]))
    return extremes


def startup_time(t, drive, run, gate, level):
    """Time from run's rise to the first swing of drive reaching 90% of the
    settled swing, that swing taken with gate in the state it has then."""
    t = np.asarray(t, dtype=float)
    drive = np.asarray(drive, dtype=float)
    gate = np.asarray(gate, dtype=float)
    rise = crossings(t, run, level, "rise")
    if rise.size == 0:
        raise MeasurementError("run never rises")
    fall = crossings(t, run, level, "fall")
    fall = fall[fall > rise[0]]
    if fall.size == 0:
        raise MeasurementError("run never falls after its rise")
    extremes = half_cycle_extremes(t, drive, rise[0], fall[0])
    if len(extremes) < 4:
        raise MeasurementError("drive makes fewer than three swings in the burst")

    swings = []
    for (t1, v1), (t2, v2) in zip(extremes[:-1], extremes[1:]):
        state = np.interp(t2, t, gate) >= level
        swings.append((t1, v1, t2, v2, abs(v2 - v1), state))

    first_state = swings[0][5]
    same = [swing[4] for swing in swings[1:] if swing[5] == first_state]
    if not same:
        raise MeasurementError("no later swing in the first swing's switch state")
    settled = float(np.median(same))

    for t1, v1, t2, v2, size, _ in swings:
        if size >= 0.9 * settled:
            target = v1 + 0.9 * settled * np.sign(v2 - v1)
            span = (t >= t1) & (t <= t2)
            reach = crossings(t[span], drive[span], target)
            if reach.size == 0:
                raise MeasurementError("swing reached its size but no crossing was found")
            return float(reach[0] - rise[0])
    raise MeasurementError("no swing of the burst reaches 90% of the settled swing")


# ----------------------------------------------------------------------------
# On-off keying
# ----------------------------------------------------------------------------
def slot_energies(t, y, starts, length):
    """Energy of y (V^2 s) in each slot [start, start + length)."""
    grid, values = resample(t, y)
    energies = []
    for start in starts:
        if start < grid[0] or start + length > grid[-1]:
            raise MeasurementError(f"slot at {start:.3e} s lies outside the waveform")
        part = (grid >= start) & (grid < start + length)
        energies.append(float(np.sum(values[part] ** 2) * SAMPLE_STEP))
    return np.array(energies)


def bit_errors(energies, bits):
    """Slots on the wrong side of half the mean energy of the ones."""
    energies = np.asarray(energies, dtype=float)
    bits = np.asarray(bits, dtype=bool)
    if energies.shape != bits.shape:
        raise MeasurementError("one energy is needed for each bit")
    if not np.any(bits):
        raise MeasurementError("the pattern holds no one")
    threshold = 0.5 * np.mean(energies[bits])
    return int(np.sum(energies[bits] < threshold) + np.sum(energies[~bits] >= threshold))


def worst_vpp(t, y, starts, length):
    """Smallest peak-to-peak of y over the given slots."""
    values = []
    for start in starts:
        part = (t >= start) & (t < start + length)
        if not np.any(part):
            raise MeasurementError(f"no samples in the slot at {start:.3e} s")
        values.append(float(np.max(y[part]) - np.min(y[part])))
    return min(values)


def leak_db(t, y, gate, level):
    """Energy of y outside the gate windows against the energy inside them."""
    grid, values = resample(t, y)
    gate_grid = np.interp(grid, t, gate)
    window = gate_grid >= level
    inner = np.sum(values[window] ** 2)
    outer = np.sum(values[~window] ** 2)
    if inner <= 0:
        raise MeasurementError("no energy inside the gate windows")
    if outer <= 0:
        return -300.0
    return float(10 * np.log10(outer / inner))


def input_min(t, switch_input, gate, level):
    """Lowest switch input voltage while gate is below level."""
    low = np.asarray(gate) < level
    if not np.any(low):
        raise MeasurementError("gate is never low")
    return float(np.min(np.asarray(switch_input)[low]))


def park_error(t, across, run, level, period):
    """Voltage across the DC block one period after each run fall, less its
    mean over the two periods before; the largest magnitude, with sign."""
    falls = crossings(t, run, level, "fall")
    if falls.size == 0:
        raise MeasurementError("run never falls")
    errors = []
    for fall in falls:
        before = (t >= fall - 2 * period) & (t < fall)
        if fall - 2 * period < t[0] or fall + period > t[-1]:
            raise MeasurementError(f"run fall at {fall:.3e} s is too close to an end")
        _, values = resample(t[before], across[before])
        held = float(np.interp(fall + period, t, across))
        errors.append(held - float(np.mean(values)))
    return max(errors, key=abs)


# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------
def supply_energy(t, volts, amperes, start, end):
    """Energy delivered by a source between start and end.

    ngspice's branch current flows into the positive terminal, so a source
    that delivers power has a negative current."""
    if start < t[0] or end > t[-1] or end <= start:
        raise MeasurementError("energy window lies outside the waveform")
    grid = np.linspace(start, end, max(2, int((end - start) / SAMPLE_STEP)))
    power = -np.interp(grid, t, volts) * np.interp(grid, t, amperes)
    return float(np.trapezoid(power, grid))


def mean_current(t, amperes, start, end):
    """Mean current drawn from a source between start and end."""
    if start < t[0] or end > t[-1] or end <= start:
        raise MeasurementError("current window lies outside the waveform")
    grid = np.linspace(start, end, 20001)
    return float(-np.trapezoid(np.interp(grid, t, amperes), grid) / (end - start))


# ----------------------------------------------------------------------------
# Edge timing
# ----------------------------------------------------------------------------
def edge_delays(t, cause, cause_edge, effect, effect_edge, level):
    """Delay from each cause edge to the first effect edge after it and
    before the next cause edge; a cause with no effect fails."""
    causes = crossings(t, cause, level, cause_edge)
    effects = crossings(t, effect, level, effect_edge)
    if causes.size == 0:
        raise MeasurementError(f"no {cause_edge} edge of the cause")
    delays = []
    for index, start in enumerate(causes):
        end = causes[index + 1] if index + 1 < causes.size else t[-1]
        found = effects[(effects > start) & (effects < end)]
        if found.size == 0:
            raise MeasurementError(f"no {effect_edge} edge after the cause at {start:.3e} s")
        delays.append(float(found[0] - start))
    return delays
