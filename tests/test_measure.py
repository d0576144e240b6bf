# ============================================================================
# test_measure.py    Measurements on signals with known answers
# ============================================================================
import numpy as np
import pytest

from outgap import measure
from outgap.waveform import MeasurementError

STEP = 1e-12


def timeline(stop, step=STEP):
    return np.arange(0.0, stop, step)


def ramp_pulse(t, start, end, edge, high=1.2):
    """Trapezoid from start to end (times at half height) with linear edges."""
    rise = np.clip((t - start) / edge + 0.5, 0, 1)
    fall = np.clip((end - t) / edge + 0.5, 0, 1)
    return high * np.minimum(rise, fall)


def burst(t, frequency, center, width, amplitude=0.2):
    return amplitude * np.exp(-((t - center) / width) ** 2) * np.sin(2 * np.pi * frequency * t)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
def test_crossings_interpolate_and_tell_edges_apart():
    t = timeline(2e-9)
    y = ramp_pulse(t, 0.5e-9, 1.3e-9, 50e-12)
    assert measure.crossings(t, y, 0.6, "rise") == pytest.approx([0.5e-9], abs=0.5e-12)
    assert measure.crossings(t, y, 0.6, "fall") == pytest.approx([1.3e-9], abs=0.5e-12)
    with pytest.raises(ValueError):
        measure.crossings(t, y, 0.6, "up")


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("frequency", [4.0e9, 4.6e9])
def test_spectral_peak_finds_the_carrier(frequency):
    t = timeline(4e-9)
    y = burst(t, frequency, 2e-9, 0.4e-9)
    assert measure.spectral_peak(t, y) == pytest.approx(frequency, rel=0.005)


def test_spectral_peak_needs_energy():
    t = timeline(2e-9)
    with pytest.raises(MeasurementError):
        measure.spectral_peak(t, np.zeros_like(t))


def test_bandwidth_of_a_gaussian_burst():
    # |Y(f)|^2 of exp(-(t/w)^2) sin falls by 10 dB at f0 +- sqrt(ln 10 / 2)/(pi w)
    t = timeline(6e-9)
    width = 0.3e-9
    y = burst(t, 4.3e9, 3e-9, width)
    expected = 2 * np.sqrt(np.log(10) / 2) / (np.pi * width)
    assert measure.bandwidth(t, y) == pytest.approx(expected, rel=0.01)


def test_bandwidth_halves_when_the_burst_doubles():
    t = timeline(8e-9)
    short = measure.bandwidth(t, burst(t, 4.3e9, 4e-9, 0.3e-9))
    long = measure.bandwidth(t, burst(t, 4.3e9, 4e-9, 0.6e-9))
    assert long == pytest.approx(short / 2, rel=0.02)


def test_carrier_cycles_counts_strong_cycles_only():
    t = timeline(4e-9)
    frequency = 4e9
    y = 0.2 * np.sin(2 * np.pi * frequency * t) * ((t > 1e-9) & (t < 2e-9))
    assert measure.carrier_cycles(t, y) == pytest.approx(4, abs=1)
    assert measure.carrier_cycles(t, np.zeros_like(t)) == 0


def test_carrier_cycles_of_a_baseband_step_is_small():
    t = timeline(4e-9)
    y = 0.3 * np.exp(-np.clip(t - 1e-9, 0, None) / 0.2e-9) * (t > 1e-9)
    assert measure.carrier_cycles(t, y) < 4


def test_frequency_from_rising_edges():
    t = timeline(3e-9)
    y = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 4.3e9 * t))
    assert measure.frequency(t, y, 0.6) == pytest.approx(4.3e9, rel=0.002)
    with pytest.raises(MeasurementError):
        measure.frequency(t[:300], y[:300], 0.6)


# ----------------------------------------------------------------------------
# Glitch
# ----------------------------------------------------------------------------
def glitch_signals(width, window=3e-9):
    t = timeline(5e-9)
    fire_b = 1.2 - ramp_pulse(t, 1e-9, 1e-9 + window, 100e-12)
    line = ramp_pulse(t, 1e-9 + width, 1e-9 + window + 0.3e-9, 40e-12)
    gate = 1.2 * ((fire_b < 0.6) & (line < 0.6)).astype(float)
    return t, gate, line, fire_b


def test_glitch_width_is_the_gate_pulse():
    t, gate, line, fire_b = glitch_signals(450e-12)
    assert measure.glitch_width(t, gate, line, fire_b, 0.6) == pytest.approx(450e-12, abs=2e-12)


def test_glitch_ended_by_the_trigger_window_has_no_value():
    t, gate, line, fire_b = glitch_signals(1.5e-9, window=1e-9)
    with pytest.raises(MeasurementError, match="trigger window"):
        measure.glitch_width(t, gate, line, fire_b, 0.6)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------
def startup_signals(first_scale):
    """A burst whose first full swing is first_scale of the later ones."""
    t = timeline(3e-9)
    run = ramp_pulse(t, 0.5e-9, 2.0e-9, 30e-12)
    gate = ramp_pulse(t, 0.55e-9, 1.6e-9, 80e-12)
    half_period = 1 / 4.3e9 / 2
    start = 0.5e-9 + 30e-12
    phase = np.floor((t - start) / half_period)
    level = np.where(phase % 2 == 0, 1.0, 0.2)
    swing = np.where(phase < 2, first_scale, 1.0)
    drive = 0.6 + (level - 0.6) * swing
    drive = np.where((t >= start) & (t < 2.0e-9), drive, 0.6)

    # smooth edges so the crossings are well defined
    kernel = np.ones(20) / 20
    return t, np.convolve(drive, kernel, mode="same"), run, gate


def test_startup_of_a_clean_burst():
    t, drive, run, gate = startup_signals(1.0)
    # first full swing starts at the first half-cycle's end (116 ps after
    # 30 ps), and 90% of it is reached about 17 ps later
    delay = measure.startup_time(t, drive, run, gate, 0.6)
    assert 130e-12 < delay < 175e-12


def test_startup_waits_for_a_full_swing():
    t, drive, run, gate = startup_signals(0.6)
    clean = measure.startup_time(*startup_signals(1.0), 0.6)
    assert measure.startup_time(t, drive, run, gate, 0.6) > clean + 100e-12


def test_startup_needs_run():
    t, drive, run, gate = startup_signals(1.0)
    with pytest.raises(MeasurementError, match="run never rises"):
        measure.startup_time(t, drive, np.zeros_like(t), gate, 0.6)


# ----------------------------------------------------------------------------
# On-off keying
# ----------------------------------------------------------------------------
PATTERN = [1, 0, 1, 1, 0, 0, 1]


def pattern_signal(amplitudes):
    t = timeline(1e-9 + 2e-9 * len(amplitudes) + 0.5e-9)
    y = np.zeros_like(t)
    for index, amplitude in enumerate(amplitudes):
        y += burst(t, 4.3e9, 1.5e-9 + 2e-9 * index, 0.3e-9, amplitude)
    starts = [1e-9 + 2e-9 * index for index in range(len(amplitudes))]
    return t, y, starts


def test_bit_errors_on_a_clean_pattern():
    t, y, starts = pattern_signal([0.2 * bit for bit in PATTERN])
    energies = measure.slot_energies(t, y, starts, 2e-9)
    assert measure.bit_errors(energies, PATTERN) == 0


def test_bit_errors_count_a_weak_one_and_a_strong_zero():
    amplitudes = [0.2 * bit for bit in PATTERN]
    amplitudes[2] = 0.05
    amplitudes[4] = 0.2
    t, y, starts = pattern_signal(amplitudes)
    energies = measure.slot_energies(t, y, starts, 2e-9)
    assert measure.bit_errors(energies, PATTERN) == 2


def test_bit_errors_need_a_one_and_matching_lengths():
    with pytest.raises(MeasurementError):
        measure.bit_errors([1.0, 2.0], [0, 0])
    with pytest.raises(MeasurementError):
        measure.bit_errors([1.0, 2.0, 3.0], [1, 0])


@pytest.mark.parametrize("amplitudes", [[0.2, 0.1], [0.1, 0.2]])
def test_worst_vpp_takes_the_smallest_pulse_in_either_order(amplitudes):
    t, y, starts = pattern_signal(amplitudes)
    assert measure.worst_vpp(t, y, starts, 2e-9) == pytest.approx(0.2, rel=0.05)


def test_leak_db_against_known_energies():
    t = timeline(4e-9)
    gate = ramp_pulse(t, 1e-9, 2e-9, 1e-12)
    inside = 0.2 * np.sin(2 * np.pi * 4.3e9 * t) * (gate > 0.6)
    outside = 0.02 * np.sin(2 * np.pi * 4.3e9 * t) * (gate <= 0.6)
    # 20 dB of amplitude and three times the time outside: -20 + 4.8 dB
    assert measure.leak_db(t, inside + outside, gate, 0.6) == pytest.approx(-15.2, abs=0.2)


def test_leak_db_needs_energy_in_the_window():
    t = timeline(4e-9)
    gate = ramp_pulse(t, 1e-9, 2e-9, 1e-12)
    with pytest.raises(MeasurementError):
        measure.leak_db(t, np.zeros_like(t), gate, 0.6)


def test_input_min_looks_only_outside_the_window():
    t = timeline(4e-9)
    gate = ramp_pulse(t, 1e-9, 2e-9, 1e-12)
    switch_input = np.where(gate > 0.6, -0.45, -0.1)
    assert measure.input_min(t, switch_input, gate, 0.6) == pytest.approx(-0.1)
    with pytest.raises(MeasurementError):
        measure.input_min(t, switch_input, np.full_like(t, 1.2), 0.6)


@pytest.mark.parametrize("offsets", [(0.05, -0.02), (-0.02, 0.05), (-0.05, 0.02)])
def test_park_error_keeps_the_largest_with_its_sign(offsets):
    t = timeline(6e-9)
    period = 1 / 4.3e9
    run = ramp_pulse(t, 0.5e-9, 1.5e-9, 20e-12) + ramp_pulse(t, 3e-9, 4e-9, 20e-12)
    ripple = 0.25 * np.sin(2 * np.pi * 4.3e9 * t)
    across = np.where(run > 0.6, 0.6 + ripple, 0.0)
    across = np.where((t >= 1.5e-9) & (t < 3e-9), 0.6 + offsets[0], across)
    across = np.where(t >= 4e-9, 0.6 + offsets[1], across)
    expected = max(offsets, key=abs)
    assert measure.park_error(t, across, run, 0.6, period) == pytest.approx(expected, abs=0.01)


# ----------------------------------------------------------------------------
# Supply and edges
# ----------------------------------------------------------------------------
def test_supply_energy_of_a_constant_draw():
    t = timeline(10e-9, 1e-11)
    volts = np.full_like(t, 1.2)
    amperes = np.full_like(t, -5e-3)
    assert measure.supply_energy(t, volts, amperes, 2e-9, 4e-9) == pytest.approx(12e-12, rel=1e-3)
    with pytest.raises(MeasurementError):
        measure.supply_energy(t, volts, amperes, 2e-9, 20e-9)


def test_mean_current_sign():
    t = timeline(201e-9, 1e-10)
    assert measure.mean_current(t, np.full_like(t, -2e-6), 100e-9, 200e-9) == pytest.approx(2e-6)


def test_edge_delays_pair_each_cause_with_its_effect():
    t = timeline(6e-9)
    cause = 1.2 - ramp_pulse(t, 1e-9, 2e-9, 50e-12) - ramp_pulse(t, 3e-9, 4e-9, 50e-12)
    effect = ramp_pulse(t, 1.06e-9, 2.2e-9, 20e-12) + ramp_pulse(t, 3.09e-9, 4.2e-9, 20e-12)
    delays = measure.edge_delays(t, cause, "fall", effect, "rise", 0.6)
    assert delays == pytest.approx([60e-12, 90e-12], abs=1e-12)


def test_edge_delays_fail_on_a_missing_effect():
    t = timeline(6e-9)
    cause = 1.2 - ramp_pulse(t, 1e-9, 2e-9, 50e-12) - ramp_pulse(t, 3e-9, 4e-9, 50e-12)
    effect = ramp_pulse(t, 1.06e-9, 2.2e-9, 20e-12)
    with pytest.raises(MeasurementError, match="no rise edge"):
        measure.edge_delays(t, cause, "fall", effect, "rise", 0.6)


def test_burst_frequency_pools_short_bursts():
    t = timeline(6e-9)
    run = ramp_pulse(t, 1e-9, 1.8e-9, 20e-12) + ramp_pulse(t, 3e-9, 3.8e-9, 20e-12)
    carrier = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 4.3e9 * (t - 1e-9))) * (run > 0.6)
    windows = measure.high_windows(t, run, 0.6)
    assert measure.burst_frequency(t, carrier, windows, 0.6) == pytest.approx(4.3e9, rel=0.005)
    with pytest.raises(MeasurementError, match="carrier periods"):
        measure.burst_frequency(t, carrier, windows[:1], 0.6, skip=2)
