# ============================================================================
# model.py    Behavioural model of the pulse, its train and spectrum
# ============================================================================
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

from outgap import measure
from outgap.waveform import MeasurementError

BIT_PERIOD = 2e-9
STEP = 0.5e-12
SAMPLE = 10e-12
DEPTH = 3
LOW_BAND = 2.0e9
RESOLUTION = 1e6
PORT_OHM_DBM = 50.0

# A waveform entry serves only the glitch_tune it was simulated at
ENTRY_TOLERANCE = 1e-3


def _checked(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name}: not a list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: a value is missing or not finite")
    if length is not None and array.size != length:
        raise MeasurementError(f"{name}: {array.size} values where {length} are needed")
    return array


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
@dataclass
class Carrier:
    """The buffer's open-circuit output at one ring_tune. duty is taken
    between half-level crossings, rise and fall are whole edge times, and
    first is the first period, which starts from the reset."""
    frequency: float
    duty: float
    high: float
    low: float
    start: float
    stop: float
    rise: float
    fall: float
    first: float
    pull_up: float
    pull_down: float


class RingTable:
    """Carrier against ring_tune. start runs from run_b's fall to the
    source's first rise, stop from run_b's rise to its last fall."""

    FIELDS = ("frequency", "duty", "high", "low", "start", "stop", "rise", "fall", "first",
              "pull_up", "pull_down")

    def __init__(self, ring_tune, **columns):
        self.ring_tune = _checked("ring table ring_tune", ring_tune)
        if self.ring_tune.size < 2 or np.any(np.diff(self.ring_tune) <= 0):
            raise MeasurementError("ring table: ring_tune must rise through two or more rows")
        for name in self.FIELDS:
            if name not in columns:
                raise MeasurementError(f"ring table: no {name} column")
            setattr(self, name, _checked(f"ring table {name}", columns[name], self.ring_tune.size))
        if np.any(self.frequency <= 0) or np.any((self.duty <= 0) | (self.duty >= 1)):
            raise MeasurementError("ring table: a frequency or duty out of range")
        if min(self.rise.min(), self.fall.min(), self.first.min(), self.pull_up.min(),
               self.pull_down.min()) <= 0:
            raise MeasurementError("ring table: an edge time or resistance out of range")

    def at(self, ring_tune):
        if not self.ring_tune[0] <= ring_tune <= self.ring_tune[-1]:
            raise MeasurementError(f"ring_tune {ring_tune:.4f} V lies outside the ring table")
        return Carrier(*(float(np.interp(ring_tune, self.ring_tune, getattr(self, name)))
                         for name in self.FIELDS))

    def tune_for(self, frequency):
        """ring_tune of a carrier frequency, over the table's rising part."""
        if np.any(np.diff(self.frequency) <= 0):
            raise MeasurementError("ring table: frequency does not rise with ring_tune")
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise MeasurementError(f"{frequency / 1e9:.3f} GHz lies outside the ring table")
        return float(np.interp(frequency, self.frequency, self.ring_tune))


@dataclass
class Glitch:
    """Gate and clamp drive of one glitch_tune and preceding bit, in time
    from the trigger's fall, with run_b's edges."""
    glitch_tune: float
    previous: int
    time: np.ndarray
    gate: np.ndarray
    gate_b: np.ndarray
    run_b_fall: float
    run_b_rise: float

    def __post_init__(self):
        self.time = _checked("glitch time", self.time)
        for name in ("gate", "gate_b"):
            setattr(self, name, _checked(f"glitch {name}", getattr(self, name), self.time.size))
        if np.any(np.diff(self.time) <= 0):
            raise MeasurementError("glitch time does not rise")
        if not 0 <= self.run_b_fall < self.run_b_rise <= self.time[-1]:
            raise MeasurementError("glitch run_b edges lie outside the entry")


class GlitchTable:
    """Glitch entries by glitch_tune and preceding bit. The delay line's
    recovery shortens a glitch that follows a one."""

    def __init__(self, entries):
        self.entries = list(entries)
        if not self.entries:
            raise MeasurementError("glitch table: no entries")

    def at(self, glitch_tune, previous=0):
        entries = [entry for entry in self.entries if entry.previous == previous]
        nearest = min(entries, key=lambda entry: abs(entry.glitch_tune - glitch_tune),
                      default=None)
        if nearest is None or abs(nearest.glitch_tune - glitch_tune) > ENTRY_TOLERANCE:
            raise MeasurementError(f"glitch table holds no waveform at {glitch_tune:.4f} V "
                                   f"after a {previous}")
        return nearest


@dataclass
class Devices:
    """DC block, switch and clamp from the extracted devices, and the wires
    of drive."""
    block: float
    drive_cap: float
    input_cap: float
    output_cap: float
    gate_volts: np.ndarray
    switch: np.ndarray
    clamp: np.ndarray
    cap_volts: np.ndarray
    switch_input_cap: np.ndarray
    switch_output_cap: np.ndarray
    clamp_cap: np.ndarray

    def __post_init__(self):
        for name in ("block", "drive_cap", "input_cap", "output_cap"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value >= 0) or (name == "block" and value == 0):
                raise MeasurementError(f"devices: {name} is {value}")
        self.gate_volts = _checked("devices gate_volts", self.gate_volts)
        self.switch = _checked("devices switch", self.switch, self.gate_volts.size)
        self.clamp = _checked("devices clamp", self.clamp, self.gate_volts.size)
        self.cap_volts = _checked("devices cap_volts", self.cap_volts)
        for name in ("switch_input_cap", "switch_output_cap", "clamp_cap"):
            setattr(self, name, _checked(f"devices {name}", getattr(self, name),
                                         self.cap_volts.size))

    def conductance(self, table, drive):
        return float(np.interp(drive, self.gate_volts, table))

    def gate_charge(self, table, volts):
        """Charge that a gate at volts has put on a channel terminal, from
        the capacitance table, integrated from 0 V."""
        grid = np.linspace(0, self.cap_volts[-1], 256)
        charge = np.concatenate(([0.0], np.cumsum(np.diff(grid) * np.interp(
            0.5 * (grid[1:] + grid[:-1]), self.cap_volts, table))))
        return np.interp(volts, grid, charge)


@dataclass
class Port:
    """Shunt inductor with its loss, and the 50 ohm port."""
    henry: float
    q: float
    centre: float
    ohm: float

    @property
    def loss(self):
        return 2 * np.pi * self.centre * self.henry / self.q


# ----------------------------------------------------------------------------
# Time-varying circuit
# ----------------------------------------------------------------------------
def integrate(capacitance, conductance, excitation, steps, step, start):
    """Solve C x' + G(k, x) x = b(k) by the second-order backward
    difference, the first step by backward Euler. G is taken at the last
    state, which keeps each step linear."""
    capacitance = np.asarray(capacitance, dtype=float)
    states = np.empty((steps + 1, len(start)))
    states[0] = start
    for k in range(1, steps + 1):
        if k == 1:
            matrix = capacitance / step + conductance(k, states[0])
            right = capacitance @ states[0] / step + excitation(k)
        else:
            matrix = 1.5 * capacitance / step + conductance(k, states[k - 1])
            right = capacitance @ (2 * states[k - 1] - 0.5 * states[k - 2]) / step + excitation(k)
        states[k] = np.linalg.solve(matrix, right)
    return states


def gate_drive(gate, first, second):
    """A switch's gate drive, taken from the lower of its two terminals."""
    return gate - min(first, second)


def source(time, carrier, start, stop):
    """Square wave between the carrier's levels with its edge times, rising
    through half level at start, after the first period and once a period
    after that, falling at the duty and at stop, and at vss while stopped."""
    period = 1 / carrier.frequency
    second = start + carrier.first
    first_cycle = time < second - carrier.rise / 2
    local = np.where(first_cycle, time - start, np.mod(time - second, period))
    local = np.where(~first_cycle & (local > period - carrier.rise / 2), local - period, local)
    rising = local / carrier.rise + 0.5
    falling = (carrier.duty * period - local) / carrier.fall + 0.5
    stopping = (stop - time) / carrier.fall + 0.5
    level = np.clip(np.minimum(np.minimum(rising, falling), stopping), 0, 1)
    running = (time >= start - carrier.rise / 2) & (time < stop + carrier.fall / 2)
    level = np.where(running, level, 0.0)
    return np.where(running, carrier.low + (carrier.high - carrier.low) * level, 0.0), level > 0.5


def charge(time, volts, high, pull_up, pull_down, farad, series=0.0):
    """Output of a source through the pull-up while it is high and the
    pull-down while it is low into a capacitance and a series resistance
    from rest, by backward Euler."""
    step = np.diff(time, prepend=time[0])
    resistance = np.where(high, pull_up, pull_down) + series
    rate = step / (resistance * farad)
    output = np.empty(time.size)
    held = 0.0
    for index in range(time.size):
        held = (held + rate[index] * volts[index]) / (1 + rate[index])
        output[index] = held + (volts[index] - held) * series / resistance[index]
    return output


def respond(time, volts, resistance, gate, gate_b, devices, port, step):
    """States [drive, switch input, rf_out, inductor current] of the buffer's
    resistance (one value or one a step), DC block, clamp, switch and port
    from rest. The gates feed through their capacitance to the channel's
    terminals as injected charge."""
    block = devices.block
    capacitance = np.array([[devices.drive_cap + block, -block, 0, 0],
                            [-block, block + devices.input_cap, 0, 0],
                            [0, 0, devices.output_cap, 0],
                            [0, 0, 0, port.henry]])
    source_conductance = 1 / np.broadcast_to(np.asarray(resistance, dtype=float), time.shape)

    def conductance(k, state):
        drive_input, output = state[1], state[2]
        clamp = devices.conductance(devices.clamp, gate_drive(gate_b[k], drive_input, 0.0))
        switch = devices.conductance(devices.switch, gate_drive(gate[k], drive_input, output))
        return np.array([[source_conductance[k], 0, 0, 0],
                         [0, clamp + switch, -switch, 0],
                         [0, -switch, switch + 1 / port.ohm, 1],
                         [0, 0, -1, port.loss]])

    input_charge = (devices.gate_charge(devices.switch_input_cap, gate)
                    + devices.gate_charge(devices.clamp_cap, gate_b))
    output_charge = devices.gate_charge(devices.switch_output_cap, gate)
    input_current = np.diff(input_charge, prepend=input_charge[0]) / step
    output_current = np.diff(output_charge, prepend=output_charge[0]) / step

    def excitation(k):
        return np.array([source_conductance[k] * volts[k], input_current[k],
                         output_current[k], 0])

    return integrate(capacitance, conductance, excitation, len(time) - 1, step, np.zeros(4))


# ----------------------------------------------------------------------------
# Pulses
# ----------------------------------------------------------------------------
def pattern_response(bits, carrier, glitches, glitch_tune, devices, port, step=STEP):
    """Time and states over a bit pattern from rest, each one's trigger
    falling at the start of its slot."""
    slots = len(bits)
    time = np.arange(int(round(slots * BIT_PERIOD / step)) + 1) * step
    idle = glitches.at(glitch_tune, 0)
    gate = np.full(time.size, idle.gate[0])
    gate_b = np.full(time.size, idle.gate_b[0])
    volts = np.zeros(time.size)
    high = np.zeros(time.size, dtype=bool)
    for slot, bit in enumerate(bits):
        if not bit:
            continue
        glitch = glitches.at(glitch_tune, bits[slot - 1] if slot else 0)
        fall = slot * BIT_PERIOD
        inside = (time >= fall) & (time < fall + BIT_PERIOD)
        local = time[inside] - fall
        gate[inside] = np.interp(local, glitch.time, glitch.gate, right=idle.gate[0])
        gate_b[inside] = np.interp(local, glitch.time, glitch.gate_b, right=idle.gate_b[0])
        start = fall + glitch.run_b_fall + carrier.start
        stop = fall + glitch.run_b_rise + carrier.stop
        slot_volts, slot_high = source(time, carrier, start, stop)
        volts += slot_volts
        high |= slot_high
    resistance = np.where(high, carrier.pull_up, carrier.pull_down)
    states = respond(time, volts, resistance, gate, gate_b, devices, port, step)
    return time, states


def segments(carrier, glitches, glitch_tune, devices, port, depth=DEPTH, step=STEP,
             sample=SAMPLE):
    """rf_out over one slot for every pattern of depth bits, its own bit
    last, at the sample step. Row index is the pattern read as a binary
    number with the oldest bit first."""
    per_slot = int(round(BIT_PERIOD / sample))
    stride = int(round(sample / step))
    rows = np.empty((1 << depth, per_slot))
    for code in range(1 << depth):
        bits = [(code >> (depth - 1 - index)) & 1 for index in range(depth)]
        time, states = pattern_response(bits, carrier, glitches, glitch_tune, devices, port, step)
        last = int(round((depth - 1) * BIT_PERIOD / step))
        rows[code] = states[last:last + per_slot * stride:stride, 2]
    return rows


def train(rows, bits):
    """rf_out of a bit train, slot by slot from each slot's pattern."""
    depth = int(round(np.log2(len(rows))))
    if len(rows) != 1 << depth:
        raise MeasurementError(f"{len(rows)} pattern rows is not a power of two")
    bits = np.asarray(bits, dtype=int)
    padded = np.concatenate((np.zeros(depth - 1, dtype=int), bits))
    codes = np.zeros(bits.size, dtype=int)
    for index in range(depth):
        codes = codes * 2 + padded[index:index + bits.size]
    return rows[codes].ravel()


def random_bits(count, seed):
    return np.random.default_rng(seed).integers(0, 2, count)


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------
def density(values, sample, resolution=RESOLUTION):
    """Mean-square volts over the record in bands of the resolution,
    centred on its multiples. The record is padded with silence to a whole
    number of resolution periods, so lines at those multiples fall on a
    band's centre."""
    values = np.asarray(values, dtype=float)
    per_band = int(round(1 / (resolution * sample)))
    if values.size == 0 or abs(per_band * resolution * sample - 1) > 1e-9:
        raise MeasurementError("the sample step does not divide the resolution period")
    length = -(-values.size // per_band) * per_band
    bins = length // per_band
    transform = np.fft.rfft(values, n=length)
    power = 2 * np.abs(transform) ** 2 / (length * values.size)
    power[0] /= 2
    if length % 2 == 0:
        power[-1] /= 2
    half = bins // 2
    edges = np.concatenate(([0], np.arange(half, power.size, bins), [power.size]))
    edges = np.unique(edges)
    bands = np.add.reduceat(power, edges[:-1])
    centres = np.arange(bands.size) * resolution
    return centres, bands


def rejection_db(frequency, bands, limit=LOW_BAND):
    """Peak density over the highest density below limit, in dB."""
    low = frequency < limit
    if not np.any(low) or np.all(low) or not np.any(bands > 0):
        raise MeasurementError("the spectrum does not span the low band and the peak")
    return float(10 * np.log10(bands.max() / bands[low].max()))


def dbm(bands, ohm=PORT_OHM_DBM):
    return 10 * np.log10(np.maximum(bands, 1e-30) / ohm / 1e-3)


def lowband_db(time, values, limit=LOW_BAND):
    """Highest energy density of one pulse below limit, against its peak."""
    frequency, energy = measure.spectrum(time, values)
    low = frequency < limit
    if not np.any(energy > 0):
        raise MeasurementError("the pulse has no energy")
    return float(10 * np.log10(energy[low].max() / energy.max()))


def worst(values, lowest=True):
    """The worse of several figures: the lowest, or else the highest."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no figures to choose from")
    return min(values) if lowest else max(values)


def worst_signed(values):
    """The figure of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no figures to choose from")
    return max(values, key=abs)


# ----------------------------------------------------------------------------
# Envelope
# ----------------------------------------------------------------------------
def gaussian(time, amplitude, centre, tau):
    return amplitude * np.exp(-((time - centre) / tau) ** 2)


def envelope_fit(time, values):
    """Fit of the envelope to A exp(-((t - t0)/tau)^2): amplitude, centre,
    tau, and the error as the residual's norm over the envelope's, in %."""
    time = np.asarray(time, dtype=float)
    envelope = np.abs(signal.hilbert(np.asarray(values, dtype=float)))
    if not np.any(envelope > 0):
        raise MeasurementError("the pulse has no envelope")
    weight = envelope ** 2 / np.sum(envelope ** 2)
    centre = np.sum(weight * time)
    spread = np.sqrt(np.sum(weight * (time - centre) ** 2))
    guess = (envelope.max(), centre, 2 * spread)
    try:
        found, _ = optimize.curve_fit(gaussian, time, envelope, p0=guess, maxfev=4000)
    except RuntimeError as error:
        raise MeasurementError(f"envelope fit failed: {error}") from None
    residual = envelope - gaussian(time, *found)
    error = 100 * np.linalg.norm(residual) / np.linalg.norm(envelope)
    return found[0], found[1], abs(found[2]), float(error)
