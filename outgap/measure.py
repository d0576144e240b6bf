# ============================================================================
# measure.py    Pulse, spectrum, timing and supply measurements
# ============================================================================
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


def spectral_peak(t, y, low=1e9, high=20e9):
    """Frequency of the largest spectral density between low and high. The
    band reaches 20 GHz because the ring at ring_tune = vdd runs over 10 GHz
    at the fast cold crossing."""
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
    if not np.any(density[index] > 0):
        raise MeasurementError("no spectral energy in the band")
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


def ring_edges(t, carrier, run, level):
    """Rising edges of carrier while run is high."""
    edges = crossings(t, carrier, level, "rise")
    return edges[inside(edges, high_windows(t, run, level))]


def valid_peak(t, rf_out, carrier, run, level, least_edges=4, tolerance=0.1):
    """Spectral peak of rf_out, valid only when the ring ran.

    The ring must show least_edges rising edges while run is high, and the
    peak must lie within tolerance of the ring frequency from those edges."""
    edges = ring_edges(t, carrier, run, level)
    if edges.size < least_edges:
        raise MeasurementError(f"{edges.size} rising carrier edges while run is high, "
                               f"fewer than {least_edges}")
    ring = (edges.size - 1) / (edges[-1] - edges[0])
    peak = spectral_peak(t, rf_out)
    if abs(peak - ring) > tolerance * ring:
        raise MeasurementError(f"spectral peak {peak / 1e9:.3f} GHz is more than "
                               f"{tolerance:.0%} from the ring's {ring / 1e9:.3f} GHz")
    return peak, float(ring)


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
def settled_swing(t, drive, end, period):
    """Peak-to-peak of drive over the last period before end, with its mid
    level."""
    last = (t >= end - period) & (t <= end)
    if end - period < t[0] or np.count_nonzero(last) < 4:
        raise MeasurementError("drive has no full period before run falls")
    low, high = float(np.min(drive[last])), float(np.max(drive[last]))
    return high - low, 0.5 * (high + low)


def half_cycle_extremes(t, y, start, end, middle):
    """(time, value) of the extreme of each half-cycle of y about middle
    between start and end; the part before the first crossing is the first."""
    span = (t >= start) & (t <= end)
    ts, ys = t[span], y[span]
    edges = np.concatenate(([start], crossings(ts, ys, middle)))
    extremes = []
    for left, right in zip(edges[:-1], edges[1:]):
        part = (ts >= left) & (ts <= right)
        if not np.any(part):
            continue
        values = ys[part]
        pick = np.argmax(np.abs(values - middle))
        extremes.append((float(ts[part][pick]), float(values[pick])))
    return extremes


def startup_time(t, drive, run_b, run, level, period, held=0.0, tolerance=0.05):
    """Time from the ring's gate edge (run_b falling through level) to the
    first swing of drive that reaches 90% of the settled swing, the swing
    over the last carrier period before run falls.

    The level that drive holds at the edge counts as the first extreme only
    when it lies within tolerance (a fraction of the settled swing) of the
    held rail, so a floating level never opens a swing. An extreme counts
    only once the buffer has moved drive away from that level."""
    t = np.asarray(t, dtype=float)
    drive = np.asarray(drive, dtype=float)
    edges = crossings(t, run_b, level, "fall")
    if edges.size == 0:
        raise MeasurementError("run_b never falls")
    edge = edges[0]
    falls = crossings(t, run, level, "fall")
    falls = falls[falls > edge]
    if falls.size == 0:
        raise MeasurementError("run never falls after the gate edge")
    settled, middle = settled_swing(t, drive, falls[0], period)

    extremes = half_cycle_extremes(t, drive, edge, falls[0], middle)
    before = float(np.interp(edge, t, drive))
    if extremes and abs(extremes[0][1] - before) <= tolerance * settled:
        extremes.pop(0)
    if abs(before - held) <= tolerance * settled:
        extremes.insert(0, (edge, before))
    if len(extremes) < 2:
        raise MeasurementError("drive makes no swing after the gate edge")

    for (t1, v1), (t2, v2) in zip(extremes[:-1], extremes[1:]):
        if abs(v2 - v1) >= 0.9 * settled:
            target = v1 + 0.9 * settled * np.sign(v2 - v1)
            span = (t >= t1) & (t <= t2)
            reach = crossings(t[span], drive[span], target)
            if reach.size == 0:
                raise MeasurementError("swing reached its size but no crossing was found")
            return float(reach[0] - edge)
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


def lines(t, y, start, period, highest):
    """Lines that a train repeating y every period would carry: the mean
    square of each harmonic of y's Fourier series over one period from
    start, at the multiples of 1/period up to highest, DC included."""
    t = np.asarray(t, dtype=float)
    count = int(round(period / SAMPLE_STEP))
    if period <= 0 or start < t[0] - SAMPLE_STEP or start + period > t[-1] + SAMPLE_STEP:
        raise MeasurementError("the line period lies outside the waveform")
    grid = start + np.arange(count) * SAMPLE_STEP
    values = np.interp(grid, t, np.asarray(y, dtype=float))
    harmonics = np.arange(int(np.floor(highest * period + 1e-9)) + 1)
    phase = np.exp(-2j * np.pi * np.outer(harmonics, grid - start) / period)
    coefficients = phase @ values / count
    power = 2 * np.abs(coefficients) ** 2
    power[0] /= 2
    # Whole hertz, so a line that sits on a band's limit is not read as under it
    return np.round(harmonics / period), power


def line_rejection_db(frequency, power, limit=2.0e9):
    """Highest line over the highest line below limit, in dB."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    low = frequency < limit
    if frequency.shape != power.shape or not np.any(low) or np.all(low):
        raise MeasurementError("the lines do not span the low band and the peak")
    if not np.all(np.isfinite(power)) or power.max() <= 0:
        raise MeasurementError("the lines carry no power")
    if power[low].max() <= 0:
        raise MeasurementError("no line below the limit carries power, so the rejection has no figure")
    return float(10 * np.log10(power.max() / power[low].max()))


def pulse_energy(t, y, ohm):
    """Energy of y into a load of ohm, in joules."""
    grid, values = resample(t, y)
    return float(np.sum(values ** 2) * SAMPLE_STEP / ohm)


def leak_db(t, y, gate, threshold):
    """Energy of y while gate is under threshold against the energy while
    it is over."""
    grid, values = resample(t, y)
    window = np.interp(grid, t, gate) >= threshold
    inner = np.sum(values[window] ** 2)
    outer = np.sum(values[~window] ** 2)
    if inner <= 0:
        raise MeasurementError("no energy while the gate is open")
    if outer <= 0:
        raise MeasurementError("no energy while the gate is shut, so the leak has no figure")
    return float(10 * np.log10(outer / inner))


def input_min(t, switch_input, gate, level):
    """Lowest switch input voltage while gate is below level."""
    low = np.asarray(gate) < level
    if not np.any(low):
        raise MeasurementError("gate is never low")
    return float(np.min(np.asarray(switch_input)[low]))


def opening_step(t, switch_input, gate, level, period):
    """Mean of the switch input over the first period after each rise of
    gate through level; the largest magnitude, with its sign."""
    rises = crossings(t, gate, level, "rise")
    if rises.size == 0:
        raise MeasurementError("gate never opens")
    steps = []
    for rise in rises:
        if rise + period > t[-1]:
            raise MeasurementError(f"gate rise at {rise:.3e} s is too close to the end")
        grid = np.linspace(rise, rise + period, 201)
        steps.append(float(np.mean(np.interp(grid, t, switch_input))))
    return max(steps, key=abs)


def gate_stress(gate, terminals):
    """Largest voltage between gate and any of the other terminals."""
    gate = np.asarray(gate, dtype=float)
    if not terminals:
        raise MeasurementError("no terminal to hold the gate against")
    return float(max(np.max(np.abs(gate - np.asarray(node, dtype=float))) for node in terminals))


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
