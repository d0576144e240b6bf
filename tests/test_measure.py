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
@pytest.mark.parametrize("frequency", [4.0e9, 4.6e9, 12.0e9])
def test_spectral_peak_finds_the_carrier(frequency):
    t = timeline(4e-9)
    y = burst(t, frequency, 2e-9, 0.4e-9)
    assert measure.spectral_peak(t, y) == pytest.approx(frequency, rel=0.005)


def test_spectral_peak_refuses_a_peak_past_the_band():
    t = timeline(4e-9)
    with pytest.raises(MeasurementError, match="edge of the band"):
        measure.spectral_peak(t, burst(t, 25e9, 2e-9, 0.1e-9))


def test_spectral_peak_needs_energy():
    t = timeline(2e-9)
    with pytest.raises(MeasurementError, match="no spectral energy"):
        measure.spectral_peak(t, np.zeros_like(t))


def test_spectrum_keeps_the_energy():
    # Parseval: twice the one-sided density summed over frequency is the
    # energy of the signal
    t = timeline(4e-9)
    y = burst(t, 4.3e9, 2e-9, 0.4e-9)
    frequency, density = measure.spectrum(t, y)
    energy = np.sum(y ** 2) * STEP
    assert 2 * np.sum(density) * (frequency[1] - frequency[0]) == pytest.approx(energy, rel=0.01)


def test_spectrum_and_resample_refuse_bad_input():
    with pytest.raises(MeasurementError, match="too short"):
        measure.resample([0.0], [0.0])
    with pytest.raises(MeasurementError, match="too short"):
        measure.resample([1e-9, 0.0], [0.0, 1.0])
    t = timeline(4e-9)
    with pytest.raises(MeasurementError, match="exceed"):
        measure.spectrum(t, np.zeros_like(t), points=1024)


def test_bandwidth_of_a_gaussian_burst():
    # |Y(f)|^2 of exp(-(t/w)^2) sin falls by 10 dB at f0 +- sqrt(ln 10 / 2)/(pi w)
    t = timeline(6e-9)
    width = 0.3e-9
    y = burst(t, 4.3e9, 3e-9, width)
    expected = 2 * np.sqrt(np.log(10) / 2) / (np.pi * width)
    assert measure.bandwidth(t, y) == pytest.approx(expected, rel=0.01)


def test_bandwidth_refuses_a_band_that_never_drops():
    t = timeline(4e-9)
    with pytest.raises(MeasurementError, match="no spectral energy"):
        measure.bandwidth(t, np.zeros_like(t))
    with pytest.raises(MeasurementError, match="does not fall"):
        measure.bandwidth(t, burst(t, 4.3e9, 2e-9, 0.02e-9))


@pytest.mark.parametrize("frequency", [1.0e9, 11.5e9])
def test_bandwidth_refuses_a_band_open_on_one_side(frequency):
    t = timeline(4e-9)
    with pytest.raises(MeasurementError, match="does not fall"):
        measure.bandwidth(t, burst(t, frequency, 2e-9, 0.15e-9))


def test_bandwidth_halves_when_the_burst_doubles():
    t = timeline(8e-9)
    short = measure.bandwidth(t, burst(t, 4.3e9, 4e-9, 0.3e-9))
    long = measure.bandwidth(t, burst(t, 4.3e9, 4e-9, 0.6e-9))
    assert long == pytest.approx(short / 2, rel=0.02)


def ring_signals(frequency, edges, peak_frequency=None):
    """run high for a burst that holds the given number of rising carrier
    edges, and rf_out a Gaussian burst at peak_frequency."""
    t = timeline(5e-9)
    period = 1 / frequency
    start = 1e-9
    run = ramp_pulse(t, start - 0.05e-9, start + (edges - 0.5) * period, 10e-12)
    phase = (t - start) / period
    carrier = np.where((run > 0.6) & (phase >= 0), 0.6 - 0.6 * np.cos(2 * np.pi * phase), 0.0)
    center = start + 0.5 * edges * period
    rf_out = burst(t, peak_frequency or frequency, center, 0.5e-9)
    return t, rf_out, carrier, run


def test_valid_peak_of_a_running_ring():
    t, rf_out, carrier, run = ring_signals(4.3e9, 8)
    peak, ring = measure.valid_peak(t, rf_out, carrier, run, 0.6)
    assert peak == pytest.approx(4.3e9, rel=0.005)
    assert ring == pytest.approx(4.3e9, rel=0.01)


def test_valid_peak_needs_four_ring_edges():
    measure.valid_peak(*ring_signals(4.3e9, 4), 0.6)
    with pytest.raises(MeasurementError, match="3 rising carrier edges"):
        measure.valid_peak(*ring_signals(4.3e9, 3), 0.6)


def test_valid_peak_refuses_a_peak_away_from_the_ring():
    with pytest.raises(MeasurementError, match="from the ring"):
        measure.valid_peak(*ring_signals(4.3e9, 8, peak_frequency=3.7e9), 0.6)
    measure.valid_peak(*ring_signals(4.3e9, 8, peak_frequency=4.0e9), 0.6)


def test_ring_edges_count_only_while_run_is_high():
    t, _, carrier, run = ring_signals(4.0e9, 6)
    free = 0.6 - 0.6 * np.cos(2 * np.pi * 4.0e9 * t)
    assert measure.ring_edges(t, carrier, run, 0.6).size == 6
    assert measure.ring_edges(t, free, run, 0.6).size == 6


def test_frequency_from_rising_edges():
    t = timeline(3e-9)
    y = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 4.3e9 * t))
    assert measure.frequency(t, y, 0.6) == pytest.approx(4.3e9, rel=0.002)
    with pytest.raises(MeasurementError):
        measure.frequency(t[:300], y[:300], 0.6)


def test_frequency_skips_a_slow_first_edge():
    t = timeline(3e-9)
    y = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 4.3e9 * t))
    y[t < 0.05e-9] = 0.0
    y[(t >= 0.05e-9) & (t < 0.2e-9)] = 1.2
    assert measure.frequency(t, y, 0.6) == pytest.approx(4.3e9, rel=0.002)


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


def test_glitch_whose_line_never_rises_has_no_value():
    t, gate, _, fire_b = glitch_signals(450e-12, window=1e-9)
    with pytest.raises(MeasurementError, match="never rose"):
        measure.glitch_width(t, gate, np.zeros_like(t), fire_b, 0.6)


def test_glitch_ended_by_the_trigger_window_has_no_value():
    t, gate, line, fire_b = glitch_signals(1.5e-9, window=1e-9)
    with pytest.raises(MeasurementError, match="trigger window"):
        measure.glitch_width(t, gate, line, fire_b, 0.6)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------
PERIOD = 1 / 4.3e9


def startup_signals(first_scale=1.0, held=0.0, settled_scale=1.0):
    """drive held at held until the ring's first edge 40 ps after run_b
    falls, then a square carrier from vss to 1.0 V whose first high half is
    first_scale of the rest, and whose last period is settled_scale."""
    t = timeline(3e-9)
    run_b = 1.2 - ramp_pulse(t, 0.5e-9, 2.0e-9, 30e-12)
    run = ramp_pulse(t, 0.5e-9, 2.0e-9, 30e-12)
    period = 1 / 4.3e9
    start = 0.54e-9
    phase = (t - start) / period
    high = np.where(phase < 1, first_scale, 1.0)
    high = np.where(phase >= np.floor((2.0e-9 - start) / period) - 1, settled_scale, high)
    drive = np.where(np.mod(phase, 1.0) < 0.5, high, 0.0)
    drive = np.where((t >= start) & (t < 2.0e-9), drive, held)

    # smooth edges so the crossings are well defined
    kernel = np.ones(20) / 20
    return t, np.convolve(drive, kernel, mode="same"), run_b, run


def test_startup_of_a_clean_burst():
    # the first rise from the held vss is a full swing, and 90% of it is
    # reached 40 ps after the gate edge plus 8 ps of the smoothed edge
    delay = measure.startup_time(*startup_signals(), 0.6, PERIOD)
    assert delay == pytest.approx(48e-12, abs=2e-12)


def test_startup_waits_for_a_full_swing():
    # a 60% first high leaves the first full swing to the second rise
    clean = measure.startup_time(*startup_signals(), 0.6, PERIOD)
    weak = measure.startup_time(*startup_signals(first_scale=0.6), 0.6, PERIOD)
    assert weak == pytest.approx(clean + 1 / 4.3e9, abs=5e-12)


@pytest.mark.parametrize("held", [0.08, 0.3, 0.7])
def test_startup_does_not_count_a_floating_level(held):
    # a level left floating counts for nothing, so the first swing runs from
    # the first maximum to the first minimum
    clean = measure.startup_time(*startup_signals(), 0.6, PERIOD)
    floating = measure.startup_time(*startup_signals(held=held), 0.6, PERIOD)
    assert floating == pytest.approx(clean + 0.5 / 4.3e9, abs=5e-12)


def test_startup_settles_on_the_last_period():
    # a last period twice as large leaves every earlier swing short of it
    assert measure.startup_time(*startup_signals(settled_scale=2.0), 0.6, PERIOD) > 1.1e-9


def test_settled_swing_takes_the_last_period_alone():
    # a 1.0 V square wave whose last period before run falls is 0.8 V
    t = timeline(2e-9)
    end = 1.5e-9
    drive = np.where(np.mod(t / PERIOD, 1.0) < 0.5, 1.0, 0.0)
    drive = np.where(t >= end - PERIOD, 0.8 * drive, drive)
    swing, middle = measure.settled_swing(t, drive, end, PERIOD)
    assert swing == pytest.approx(0.8) and middle == pytest.approx(0.4)


def test_startup_counts_from_run_b():
    t, drive, run_b, run = startup_signals()
    late = 1.2 - ramp_pulse(t, 0.52e-9, 2.0e-9, 30e-12)
    assert measure.startup_time(t, drive, late, run, 0.6, PERIOD) == pytest.approx(
        measure.startup_time(t, drive, run_b, run, 0.6, PERIOD) - 20e-12, abs=1e-12)


def test_startup_needs_its_edges():
    t, drive, run_b, run = startup_signals()
    with pytest.raises(MeasurementError, match="run_b never falls"):
        measure.startup_time(t, drive, np.full_like(t, 1.2), run, 0.6, PERIOD)
    with pytest.raises(MeasurementError, match="run never falls"):
        measure.startup_time(t, drive, run_b, np.zeros_like(t), 0.6, PERIOD)
    with pytest.raises(MeasurementError, match="no full period"):
        measure.startup_time(t, drive, run_b, run, 0.6, 3e-9)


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


def test_bit_errors_use_half_the_mean_of_the_ones():
    # a one at 0.6 of the amplitude carries 0.36 of the energy, under half
    # the mean of the ones (0.42) but over a quarter of it
    amplitudes = [0.2 * bit for bit in PATTERN]
    amplitudes[3] = 0.12
    t, y, starts = pattern_signal(amplitudes)
    energies = measure.slot_energies(t, y, starts, 2e-9)
    assert measure.bit_errors(energies, PATTERN) == 1


def test_slot_energy_of_a_known_sine():
    t = timeline(4e-9)
    y = 0.2 * np.sin(2 * np.pi * 4e9 * t)
    # A^2 / 2 over 2 ns
    energies = measure.slot_energies(t, y, [1e-9], 2e-9)
    assert energies[0] == pytest.approx(0.02 * 2e-9, rel=0.01)
    with pytest.raises(MeasurementError, match="outside"):
        measure.slot_energies(t, y, [3e-9], 2e-9)


def test_bit_errors_need_a_one_and_matching_lengths():
    with pytest.raises(MeasurementError):
        measure.bit_errors([1.0, 2.0], [0, 0])
    with pytest.raises(MeasurementError):
        measure.bit_errors([1.0, 2.0, 3.0], [1, 0])


@pytest.mark.parametrize("amplitudes", [[0.2, 0.1], [0.1, 0.2]])
def test_worst_vpp_takes_the_smallest_pulse_in_either_order(amplitudes):
    t, y, starts = pattern_signal(amplitudes)
    assert measure.worst_vpp(t, y, starts, 2e-9) == pytest.approx(0.2, rel=0.05)
    with pytest.raises(MeasurementError, match="no samples"):
        measure.worst_vpp(t, y, [20e-9], 2e-9)


def test_leak_db_against_known_energies():
    t = timeline(4e-9)
    gate = ramp_pulse(t, 1e-9, 2e-9, 1e-12)
    inside = 0.2 * np.sin(2 * np.pi * 4.3e9 * t) * (gate > 0.3)
    outside = 0.02 * np.sin(2 * np.pi * 4.3e9 * t) * (gate <= 0.3)
    # 20 dB of amplitude and three times the time outside: -20 + 4.8 dB
    assert measure.leak_db(t, inside + outside, gate, 0.3) == pytest.approx(-15.2, abs=0.2)


def test_leak_db_splits_at_its_threshold():
    # gate ramps over 1 ns, so the window at 0.3 V is 2.5 ns and at 0.9 V
    # 1.5 ns, out of 6 ns
    t = timeline(6e-9)
    gate = ramp_pulse(t, 2e-9, 4e-9, 1e-9)
    y = 0.1 * np.sin(2 * np.pi * 4.3e9 * t)
    low = measure.leak_db(t, y, gate, 0.3)
    high = measure.leak_db(t, y, gate, 0.9)
    assert low == pytest.approx(10 * np.log10(3.5 / 2.5), abs=0.05)
    assert high == pytest.approx(10 * np.log10(4.5 / 1.5), abs=0.05)


def test_leak_db_needs_energy_on_both_sides():
    t = timeline(4e-9)
    gate = ramp_pulse(t, 1e-9, 2e-9, 1e-12)
    with pytest.raises(MeasurementError, match="open"):
        measure.leak_db(t, np.zeros_like(t), gate, 0.3)
    inside = 0.2 * np.sin(2 * np.pi * 4.3e9 * t) * (gate > 0.3)
    with pytest.raises(MeasurementError, match="shut"):
        measure.leak_db(t, inside, gate, 0.3)


# ----------------------------------------------------------------------------
# Lines of a pulse train
# ----------------------------------------------------------------------------
LINE_PERIOD = 2e-9


def line_signal(t, offset=0.0):
    """DC of 0.05 V, 0.1 V at 1.5 GHz and 1 V at 4.5 GHz."""
    phase = 2 * np.pi * (t - offset)
    return 0.05 + 0.1 * np.sin(1.5e9 * phase) + np.cos(4.5e9 * phase)


def test_lines_of_known_harmonics():
    t = timeline(2.5e-9)
    frequency, power = measure.lines(t, line_signal(t), 0.0, LINE_PERIOD, 20e9)
    assert frequency[:4] == pytest.approx([0.0, 0.5e9, 1.0e9, 1.5e9])
    assert frequency[-1] == pytest.approx(20e9)
    assert power[0] == pytest.approx(0.05 ** 2, rel=1e-3)
    assert power[3] == pytest.approx(0.1 ** 2 / 2, rel=1e-3)
    assert power[9] == pytest.approx(0.5, rel=1e-3)
    assert np.delete(power, [0, 3, 9]).max() < 1e-9


def test_lines_take_one_period_from_start():
    t = timeline(5e-9)
    outside = np.where(t < 1e-9, 0.3 * np.sin(2 * np.pi * 0.5e9 * t), 0.0)
    _, power = measure.lines(t, line_signal(t, 1e-9) + outside, 1e-9, LINE_PERIOD, 5e9)
    assert power[1] < 1e-9
    assert power[3] == pytest.approx(0.1 ** 2 / 2, rel=1e-3)


def test_lines_need_a_whole_period():
    t = timeline(2.5e-9)
    with pytest.raises(MeasurementError, match="outside the waveform"):
        measure.lines(t, line_signal(t), 1e-9, LINE_PERIOD, 5e9)
    with pytest.raises(MeasurementError, match="outside the waveform"):
        measure.lines(t + 0.1e-9, line_signal(t), 0.0, LINE_PERIOD, 5e9)


def test_line_rejection_against_the_highest_line():
    t = timeline(2.5e-9)
    frequency, power = measure.lines(t, line_signal(t), 0.0, LINE_PERIOD, 20e9)
    assert measure.line_rejection_db(frequency, power) == pytest.approx(
        10 * np.log10(0.5 / 0.005), abs=0.01)


@pytest.mark.parametrize("low", [(0.02, 0.01), (0.01, 0.02)])
def test_line_rejection_takes_the_highest_low_line_in_either_order(low):
    frequency = np.array([0.5e9, 1.5e9, 4.5e9])
    power = np.array([*low, 1.0])
    assert measure.line_rejection_db(frequency, power) == pytest.approx(10 * np.log10(50))


def test_line_rejection_leaves_out_the_limit_itself():
    frequency = np.array([1.5e9, 2.0e9, 4.5e9])
    power = np.array([0.01, 0.5, 1.0])
    assert measure.line_rejection_db(frequency, power) == pytest.approx(20.0)
    t = timeline(2.5e-9)
    y = line_signal(t) + 0.5 * np.sin(2 * np.pi * 2.0e9 * t)
    frequency, power = measure.lines(t, y, 0.0, LINE_PERIOD, 20e9)
    assert measure.line_rejection_db(frequency, power) == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("frequency, power, message", [
    ([2.5e9, 4.5e9], [0.1, 1.0], "do not span"),
    ([0.5e9, 1.5e9], [0.1, 1.0], "do not span"),
    ([0.5e9, 4.5e9], [0.1], "do not span"),
    ([0.5e9, 4.5e9], [0.0, 0.0], "carry no power"),
    ([0.5e9, 4.5e9], [np.nan, 1.0], "carry no power"),
    ([0.5e9, 4.5e9], [0.0, 1.0], "no line below the limit"),
])
def test_line_rejection_refuses_a_garbled_set(frequency, power, message):
    with pytest.raises(MeasurementError, match=message):
        measure.line_rejection_db(np.array(frequency), np.array(power))


def test_pulse_energy_of_a_known_sine():
    t = timeline(2e-9)
    y = 0.2 * np.sin(2 * np.pi * 4e9 * t)
    assert measure.pulse_energy(t, y, 50.0) == pytest.approx(0.2 ** 2 / 2 * 2e-9 / 50, rel=2e-3)
    with pytest.raises(MeasurementError, match="too short"):
        measure.pulse_energy(t[:1], y[:1], 50.0)


def test_input_min_looks_only_outside_the_window():
    t = timeline(4e-9)
    gate = ramp_pulse(t, 1e-9, 2e-9, 1e-12)
    switch_input = np.where(gate > 0.6, -0.45, np.where(t < 1e-9, -0.1, 0.3))
    assert measure.input_min(t, switch_input, gate, 0.6) == pytest.approx(-0.1)
    with pytest.raises(MeasurementError):
        measure.input_min(t, switch_input, np.full_like(t, 1.2), 0.6)


@pytest.mark.parametrize("offsets", [(0.04, -0.02), (-0.02, 0.04), (-0.04, 0.02)])
def test_opening_step_keeps_the_largest_with_its_sign(offsets):
    t = timeline(6e-9)
    period = 1 / 4.3e9
    gate = ramp_pulse(t, 1e-9, 2e-9, 50e-12) + ramp_pulse(t, 3e-9, 4e-9, 50e-12)
    ripple = 0.25 * np.sin(2 * np.pi * 4.3e9 * t)
    offset = np.where(t < 2.5e-9, offsets[0], offsets[1])
    switch_input = ripple + offset
    expected = max(offsets, key=abs)
    assert measure.opening_step(t, switch_input, gate, 0.45, period) == pytest.approx(
        expected, abs=0.003)


def test_opening_step_averages_one_period():
    # an input decaying from 0.1 V with 100 ps averages 0.0388 V over one
    # period of 4.3 GHz
    t = timeline(3e-9)
    gate = ramp_pulse(t, 1e-9, 2.5e-9, 20e-12)
    switch_input = np.where(t >= 1e-9, 0.1 * np.exp(-(t - 1e-9) / 100e-12), 0.0)
    step = measure.opening_step(t, switch_input, gate, 0.45, 1 / 4.3e9)
    assert step == pytest.approx(0.0388, abs=0.001)


def test_opening_step_needs_a_full_period():
    t = timeline(2e-9)
    gate = ramp_pulse(t, 1.9e-9, 3e-9, 20e-12)
    with pytest.raises(MeasurementError, match="too close"):
        measure.opening_step(t, np.zeros_like(t), gate, 0.45, 1 / 4.3e9)
    with pytest.raises(MeasurementError, match="never opens"):
        measure.opening_step(t, np.zeros_like(t), np.zeros_like(t), 0.45, 1 / 4.3e9)


def test_gate_stress_takes_the_worst_terminal():
    t = timeline(2e-9)
    gate = ramp_pulse(t, 0.5e-9, 1.5e-9, 20e-12, high=1.26)
    source = np.where(gate > 0.6, 0.1, -0.3)
    drain = np.where(gate > 0.6, 0.2, 0.0)
    # gate low against a source at -0.3 V, gate high against 0.1 V
    assert measure.gate_stress(gate, [source, drain]) == pytest.approx(1.16, abs=1e-3)
    assert measure.gate_stress(gate, [drain, source]) == pytest.approx(1.16, abs=1e-3)
    assert measure.gate_stress(gate, [np.full_like(t, -0.5)]) == pytest.approx(1.76, abs=1e-3)
    # a terminal above the gate counts too
    assert measure.gate_stress(gate, [np.full_like(t, 1.5)]) == pytest.approx(1.5, abs=1e-3)
    with pytest.raises(MeasurementError):
        measure.gate_stress(gate, [])


# ----------------------------------------------------------------------------
# Supply and edges
# ----------------------------------------------------------------------------
def test_supply_energy_of_a_constant_draw():
    t = timeline(10e-9, 1e-11)
    volts = np.full_like(t, 1.2)
    amperes = np.full_like(t, -5e-3)
    assert measure.supply_energy(t, volts, amperes, 2e-9, 4e-9) == pytest.approx(12e-12, rel=1e-3, abs=0)
    with pytest.raises(MeasurementError):
        measure.supply_energy(t, volts, amperes, 2e-9, 20e-9)


def test_mean_current_sign():
    t = timeline(201e-9, 1e-10)
    assert measure.mean_current(t, np.full_like(t, -2e-6), 100e-9, 200e-9) == pytest.approx(2e-6)


@pytest.mark.parametrize("start, end", [(-1e-9, 100e-9), (100e-9, 300e-9), (150e-9, 150e-9),
                                        (150e-9, 100e-9)])
def test_current_and_energy_windows_must_lie_inside(start, end):
    t = timeline(201e-9, 1e-10)
    amperes = np.full_like(t, -2e-6)
    with pytest.raises(MeasurementError):
        measure.mean_current(t, amperes, start, end)
    with pytest.raises(MeasurementError):
        measure.supply_energy(t, np.full_like(t, 1.2), amperes, start, end)


def test_edge_delays_pair_each_cause_with_its_effect():
    t = timeline(6e-9)
    cause = 1.2 - ramp_pulse(t, 1e-9, 2e-9, 50e-12) - ramp_pulse(t, 3e-9, 4e-9, 50e-12)
    effect = ramp_pulse(t, 1.06e-9, 2.2e-9, 20e-12) + ramp_pulse(t, 3.09e-9, 4.2e-9, 20e-12)
    delays = measure.edge_delays(t, cause, "fall", effect, "rise", 0.6)
    assert delays == pytest.approx([60e-12, 90e-12], abs=1e-12)


def test_edge_delays_take_the_first_effect():
    t = timeline(4e-9)
    cause = 1.2 - ramp_pulse(t, 1e-9, 3e-9, 50e-12)
    effect = ramp_pulse(t, 1.06e-9, 1.5e-9, 20e-12) + ramp_pulse(t, 2e-9, 2.5e-9, 20e-12)
    assert measure.edge_delays(t, cause, "fall", effect, "rise", 0.6) == pytest.approx(
        [60e-12], abs=1e-12)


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


def test_burst_frequency_skips_each_first_edge():
    # each burst's first rise comes 90 ps late
    t = timeline(6e-9)
    run = ramp_pulse(t, 0.99e-9, 2.5e-9, 20e-12) + ramp_pulse(t, 2.99e-9, 4.5e-9, 20e-12)
    carrier = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 4.3e9 * (t - 1e-9)))
    for start in (1e-9, 3e-9):
        carrier[(t >= start - 0.005e-9) & (t < start + 0.09e-9)] = 0.0
    carrier = np.where(run > 0.6, carrier, 0.0)
    windows = measure.high_windows(t, run, 0.6)
    assert measure.burst_frequency(t, carrier, windows, 0.6) == pytest.approx(4.3e9, rel=0.005)
