# ============================================================================
# test_model.py    Model solver, spectra and fit on known answers
# ============================================================================
import numpy as np
import pytest

from outgap import measure, model
from outgap.waveform import MeasurementError


def gaussian_burst(time, frequency, centre, tau, amplitude=0.2):
    return amplitude * np.exp(-((time - centre) / tau) ** 2) * np.cos(2 * np.pi * frequency * (time - centre))


# ----------------------------------------------------------------------------
# Time-varying solver
# ----------------------------------------------------------------------------
def test_rc_step():
    ohm, farad, step = 1e3, 1e-12, 1e-12
    states = model.integrate([[farad]], lambda k, x: np.array([[1 / ohm]]),
                             lambda k: np.array([1.0 / ohm]), 5000, step, [0.0])
    time = np.arange(5001) * step
    assert np.max(np.abs(states[:, 0] - (1 - np.exp(-time / (ohm * farad))))) < 2e-3
    assert states[1000, 0] == pytest.approx(1 - np.exp(-1), abs=2e-3)


def test_parallel_rlc_step():
    ohm, farad, henry, amperes, step = 200.0, 0.5e-12, 2e-9, 1e-3, 0.25e-12
    capacitance = [[farad, 0], [0, henry]]
    conductance = np.array([[1 / ohm, 1], [-1, 0]])
    steps = 8000
    states = model.integrate(capacitance, lambda k, x: conductance,
                             lambda k: np.array([amperes, 0.0]), steps, step, [0.0, 0.0])
    time = np.arange(steps + 1) * step
    alpha = 1 / (2 * ohm * farad)
    damped = np.sqrt(1 / (henry * farad) - alpha ** 2)
    expected = amperes / (damped * farad) * np.exp(-alpha * time) * np.sin(damped * time)
    assert np.max(np.abs(states[:, 0] - expected)) < 0.01 * np.max(np.abs(expected))
    assert states[-1, 1] == pytest.approx(amperes, rel=0.01)


def test_first_step_is_backward_euler_from_the_start():
    """A charged 1 pF into 1 kohm: backward Euler, then the second-order
    difference, each from the states before it."""
    farad, siemens, step = 1e-12, 1e-3, 1e-12
    states = model.integrate([[farad]], lambda k, x: np.array([[siemens]]),
                             lambda k: np.zeros(1), 2, step, [1.0])
    first = (farad / step) / (farad / step + siemens)
    second = farad / step * (2 * first - 0.5) / (1.5 * farad / step + siemens)
    assert states[1, 0] == pytest.approx(first, rel=1e-12)
    assert states[2, 0] == pytest.approx(second, rel=1e-12)


def test_first_step_takes_the_conductance_at_the_start():
    """A conductance that grows with the voltage is read at the start state
    on the first step."""
    farad, siemens, step = 1e-12, 1e-3, 1e-12
    states = model.integrate([[farad]], lambda k, x: np.array([[siemens * (1 + 4 * x[0])]]),
                             lambda k: np.zeros(1), 1, step, [1.0])
    assert states[1, 0] == pytest.approx((farad / step) / (farad / step + 5 * siemens), rel=1e-12)


def test_charge_through_a_series_resistance():
    """A 1 V step through 100 ohm into 1 pF and 50 ohm: the output jumps
    to a third and settles to 1 V with a 150 ps time constant."""
    time = np.arange(0, 1e-9, 0.1e-12)
    volts = np.ones(time.size)
    output = model.charge(time, volts, np.ones(time.size, dtype=bool), 100.0, 500.0, 1e-12, 50.0)
    expected = 1 - (2 / 3) * np.exp(-time / 150e-12)
    assert np.max(np.abs(output[10:] - expected[10:])) < 2e-3
    slow = model.charge(time, volts, np.zeros(time.size, dtype=bool), 100.0, 500.0, 1e-12)
    assert slow[np.searchsorted(time, 500e-12)] == pytest.approx(1 - np.exp(-1), abs=2e-3)


def test_gate_drive_takes_the_lower_terminal():
    assert model.gate_drive(0.5, -0.3, 0.1) == pytest.approx(0.8)
    assert model.gate_drive(0.5, 0.1, -0.3) == pytest.approx(0.8)
    assert model.gate_drive(1.2, 0.2, 0.4) == pytest.approx(1.0)


def test_source_square_wave_held_at_vss():
    carrier = model.Carrier(4e9, 0.4, 1.1, 0.1, 0.0, 0.0, 20e-12, 40e-12, 280e-12, 100.0, 100.0)
    time = np.arange(0, 3e-9, 0.5e-12)
    volts, high = model.source(time, carrier, 1e-9, 1.8e-9)
    assert np.all(volts[time < 0.99e-9] == 0) and np.all(volts[time > 1.821e-9] == 0)
    running = (time >= 1e-9) & (time < 1.75e-9)
    assert np.mean(high[running]) == pytest.approx(0.4, abs=0.01)
    assert volts.max() == pytest.approx(1.1) and volts[running].min() == pytest.approx(0.1)
    half = time[np.nonzero(np.diff((volts > 0.6).astype(int)))[0]]
    assert half[0] == pytest.approx(1e-9, abs=1e-12)
    assert half[1] == pytest.approx(1.1e-9, abs=1e-12)
    assert half[2] == pytest.approx(1.28e-9, abs=1e-12)
    assert half[3] == pytest.approx(1.38e-9, abs=1e-12)
    assert half[4] == pytest.approx(1.53e-9, abs=1e-12)
    assert half[-1] == pytest.approx(1.8e-9, abs=1e-12)
    assert high[np.searchsorted(time, 1.79e-9)] and not high[np.searchsorted(time, 1.81e-9)]
    assert volts[np.searchsorted(time, 1e-9 + 5e-12)] == pytest.approx(0.1 + 0.75, abs=0.03)
    assert volts[np.searchsorted(time, 1.1e-9 + 10e-12)] == pytest.approx(0.1 + 0.25, abs=0.03)


def no_gate_caps(farad=0.0):
    return dict(cap_volts=np.array([0.0, 2.0]), switch_input_cap=np.full(2, farad),
                switch_output_cap=np.full(2, farad), clamp_cap=np.zeros(2))


def test_gate_charge_of_a_capacitance_that_rises_with_the_gate():
    """1 fF at 0 V rising by 10 fF a volt: Q(V) = 1 fF V + 5 fF V^2."""
    devices = model.Devices(1e-12, 0.0, 0.0, 0.0, np.zeros(2), np.zeros(2), np.zeros(2),
                            cap_volts=np.array([0.0, 1.2]),
                            switch_input_cap=np.array([1e-15, 13e-15]),
                            switch_output_cap=np.zeros(2), clamp_cap=np.zeros(2))
    for volts in (0.6, 1.2):
        expected = 1e-15 * volts + 5e-15 * volts ** 2
        assert devices.gate_charge(devices.switch_input_cap, volts) == pytest.approx(
            expected, rel=1e-4, abs=0)


def test_gate_feeds_through_its_capacitance():
    """A gate step of 1 V through 10 fF puts 10 fC on rf_out, which the
    port's 50 ohm carries off (an integral of 0.5 pV s), and 10 fC on the
    switch input, which stays on the DC block and the input's own
    capacitance."""
    devices = model.Devices(1e-12, 1e-15, 1e-15, 1e-15, gate_volts=np.array([0.0, 2.0]),
                            switch=np.zeros(2), clamp=np.zeros(2), **no_gate_caps(10e-15))
    port = model.Port(1.0, 15, 4.3e9, 50)
    step = 0.5e-12
    time = np.arange(0, 1e-9, step)
    gate = np.clip((time - 0.2e-9) / 50e-12, 0, 1)
    states = model.respond(time, np.zeros(time.size), 10.0, gate, np.zeros(time.size),
                           devices, port, step)
    assert np.sum(states[:, 2]) * step == pytest.approx(50 * 10e-15, rel=0.02, abs=0)
    assert states[-1, 1] == pytest.approx(10e-15 / (1e-12 + 1e-15), rel=0.01, abs=0)


def threshold_devices(switch=0.0, clamp=0.0):
    """Devices whose switch and clamp conduct once their gate drive passes
    0.4 V."""
    return model.Devices(1e-12, 1e-15, 1e-15, 1e-15, gate_volts=np.array([0.0, 0.4, 0.41, 2.0]),
                         switch=np.array([0.0, 0.0, switch, switch]),
                         clamp=np.array([0.0, 0.0, clamp, clamp]), **no_gate_caps())


def step_states(devices, level, at=0.5e-9, step=0.5e-12):
    """States after the source steps from vss to level, both gates at vss."""
    time = np.arange(0, 2e-9, step)
    volts = np.where(time < at, 0.0, level)
    return model.respond(time, volts, 10.0, np.zeros(time.size), np.zeros(time.size),
                         devices, model.Port(2e-9, 15, 4.3e9, 50), step)


def test_clamp_conducts_from_its_input_side():
    """With gate_b at vss and the switch input pulled below vss, the clamp
    turns on from the input side and holds the input near -0.4 V."""
    states = step_states(threshold_devices(clamp=0.05), -1.0)
    assert states[-1, 1] == pytest.approx(-0.4, abs=0.02)


def test_port_loss_sets_the_inductor_decay():
    """After a gate step the inductor's current decays through its loss and
    the 50 ohm port: L / (R + 50) with Q = 2 at 4.3 GHz is 25.8 ps."""
    devices = model.Devices(1e-12, 1e-15, 1e-15, 1e-15, gate_volts=np.array([0.0, 2.0]),
                            switch=np.zeros(2), clamp=np.zeros(2), **no_gate_caps(10e-15))
    port = model.Port(2e-9, 2, 4.3e9, 50)
    assert port.loss == pytest.approx(np.pi * 4.3e9 * 2e-9)
    step = 0.1e-12
    time = np.arange(0, 0.6e-9, step)
    gate = np.clip((time - 0.1e-9) / 10e-12, 0, 1)
    states = model.respond(time, np.zeros(time.size), 10.0, gate, np.zeros(time.size),
                           devices, port, step)
    current = states[:, 3]
    early, late = np.searchsorted(time, 0.25e-9), np.searchsorted(time, 0.35e-9)
    decay = 0.1e-9 / np.log(current[early] / current[late])
    assert decay == pytest.approx(2e-9 / (port.loss + 50), rel=0.03, abs=0)


def test_switch_conducts_from_its_input_side():
    """With gate at vss and the switch input below vss, the lower terminal
    gives the gate drive, so the switch passes the input to the port."""
    assert step_states(threshold_devices(switch=0.02), -1.0, at=1e-9)[:, 2].min() < -0.1
    assert np.abs(step_states(threshold_devices(switch=0.02), 1.0, at=1e-9)[:, 2]).max() < 1e-3


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------
def test_density_of_a_sine_and_an_offset():
    sample = 10e-12
    time = np.arange(1000000) * sample
    frequency, bands = model.density(0.3 + 0.2 * np.sin(2 * np.pi * 500e6 * time), sample)
    assert frequency[500] == pytest.approx(500e6)
    assert bands[500] == pytest.approx(0.02, rel=0.01)
    assert bands[0] == pytest.approx(0.09, rel=0.01)
    assert bands[499] < 1e-6 * bands[500] and bands[501] < 1e-6 * bands[500]
    assert np.sum(bands) == pytest.approx(np.mean((0.3 + 0.2 * np.sin(2 * np.pi * 500e6 * time)) ** 2), rel=1e-6)


def test_density_bands_are_a_resolution_wide_about_their_centre():
    """In a 4 us record, 500.25 MHz lies a quarter band above the 500 MHz
    centre and 500.75 MHz a quarter band under the 501 MHz one."""
    sample = 10e-12
    time = np.arange(400000) * sample
    for tone, band in ((500.25e6, 500), (500.75e6, 501)):
        frequency, bands = model.density(np.sin(2 * np.pi * tone * time), sample)
        assert int(np.argmax(bands)) == band
        assert bands[band] == pytest.approx(0.5, rel=1e-6)


def test_density_keeps_its_last_band():
    sample = 10e-12
    values = 0.1 * (-1.0) ** np.arange(200000)
    frequency, bands = model.density(values, sample)
    assert frequency[-1] == pytest.approx(50e9)
    assert bands[-1] == pytest.approx(0.01, rel=1e-9)
    assert np.sum(bands) == pytest.approx(0.01, rel=1e-9)


def test_density_rejects_a_step_that_does_not_divide():
    with pytest.raises(MeasurementError):
        model.density(np.ones(1000), 3e-12)
    with pytest.raises(MeasurementError):
        model.density(np.array([]), 10e-12)


def ook_rows(depth=3, sample=10e-12):
    time = np.arange(int(round(model.BIT_PERIOD / sample))) * sample
    pulse = gaussian_burst(time, 4.3e9, 0.8e-9, 0.3e-9)
    rows = np.zeros((1 << depth, time.size))
    rows[1::2] = pulse
    return rows


def test_ook_lines_at_multiples_of_500_mhz():
    bits = model.random_bits(1 << 12, 7)
    frequency, bands = model.density(model.train(ook_rows(), bits), 10e-12)
    for line in (4000, 4500):
        neighbours = np.r_[bands[line - 20:line - 1], bands[line + 2:line + 21]]
        assert bands[line] > 30 * neighbours.max()
    off_line = np.r_[bands[4240:4260]]
    assert off_line.max() < 3 * np.median(off_line)


def test_train_picks_each_slot_by_its_pattern():
    rows = np.arange(8, dtype=float)[:, None] * np.ones((8, 2))
    assert list(model.train(rows, [1, 0, 1, 1])[::2]) == [1, 2, 5, 3]
    with pytest.raises(MeasurementError):
        model.train(np.zeros((6, 2)), [1, 0])


def test_rejection_of_a_known_spectrum():
    frequency = np.arange(0, 10e9, 1e6)
    bands = np.full(frequency.size, 1e-12)
    bands[4300] = 1e-6
    bands[1000] = 1e-8
    assert model.rejection_db(frequency, bands) == pytest.approx(20.0)
    bands[2000] = 1e-7
    assert model.rejection_db(frequency, bands) == pytest.approx(20.0)
    bands[1999] = 1e-7
    assert model.rejection_db(frequency, bands) == pytest.approx(10.0)
    with pytest.raises(MeasurementError):
        model.rejection_db(frequency[:1000], bands[:1000])


def test_worst_in_both_orders():
    assert model.worst([15.2, 17.9]) == model.worst([17.9, 15.2]) == 15.2
    assert model.worst([1.1, 2.4], lowest=False) == model.worst([2.4, 1.1], lowest=False) == 2.4
    with pytest.raises(MeasurementError):
        model.worst([])


@pytest.mark.parametrize("values", [(-12.0, 7.5), (7.5, -12.0)])
def test_worst_signed_keeps_the_sign_in_both_orders(values):
    assert model.worst_signed(values) == -12.0
    assert model.worst_signed([abs(value) for value in values]) == 12.0
    with pytest.raises(MeasurementError):
        model.worst_signed([])


def test_lowband_of_a_burst_with_a_baseband_part():
    time = np.arange(0, 2e-9, 1e-12)
    envelope = np.exp(-((time - 1e-9) / 0.3e-9) ** 2)
    pulse = envelope * np.cos(2 * np.pi * 4.3e9 * (time - 1e-9)) + 0.05 * envelope
    assert model.lowband_db(time, pulse) == pytest.approx(-20.0, abs=0.3)
    assert model.lowband_db(time, envelope * np.cos(2 * np.pi * 4.3e9 * time)) < -35


def test_bandwidth_of_an_exact_gaussian_burst():
    tau = 0.3e-9
    time = np.arange(0, 3e-9, 1e-12)
    expected = 2 * np.sqrt(np.log(10) / 2) / (np.pi * tau)
    measured = measure.bandwidth(time, gaussian_burst(time, 4.3e9, 1.5e-9, tau))
    assert measured == pytest.approx(expected, rel=0.02)


# ----------------------------------------------------------------------------
# Envelope fit
# ----------------------------------------------------------------------------
def test_fit_of_an_exact_gaussian():
    time = np.arange(0, 2e-9, 1e-12)
    amplitude, centre, tau, error = model.envelope_fit(time, gaussian_burst(time, 4.3e9, 1e-9, 0.25e-9, 0.15))
    assert amplitude == pytest.approx(0.15, rel=0.01)
    assert centre == pytest.approx(1e-9, abs=2e-12)
    assert tau == pytest.approx(0.25e-9, rel=0.01)
    assert error < 0.5


def test_fit_of_a_triangle_against_a_brute_force_fit():
    time = np.arange(0, 2e-9, 1e-12)
    triangle = np.clip(1 - np.abs(time - 1e-9) / 0.5e-9, 0, None)
    pulse = triangle * np.cos(2 * np.pi * 4.3e9 * (time - 1e-9))
    _, _, _, error = model.envelope_fit(time, pulse)

    from scipy import signal
    envelope = np.abs(signal.hilbert(pulse))
    best = np.inf
    for tau in np.linspace(0.2e-9, 0.6e-9, 801):
        for centre in np.linspace(0.99e-9, 1.01e-9, 21):
            shape = np.exp(-((time - centre) / tau) ** 2)
            amplitude = np.dot(shape, envelope) / np.dot(shape, shape)
            best = min(best, np.linalg.norm(envelope - amplitude * shape))
    expected = 100 * best / np.linalg.norm(envelope)
    assert expected > 5
    assert error == pytest.approx(expected, abs=0.1)


def test_fit_of_nothing_fails():
    with pytest.raises(MeasurementError):
        model.envelope_fit(np.arange(100) * 1e-12, np.zeros(100))


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def ring_columns(rows=3):
    return {"frequency": np.linspace(3.5e9, 5.5e9, rows), "duty": [0.45] * rows,
            "high": [1.1] * rows, "low": [0.1] * rows, "start": [60e-12] * rows,
            "stop": [40e-12] * rows, "rise": [20e-12] * rows, "fall": [35e-12] * rows,
            "first": [260e-12] * rows, "pull_up": [150.0] * rows, "pull_down": [250.0] * rows}


def test_ring_table_lookup():
    table = model.RingTable([0.5, 0.8, 1.1], **ring_columns())
    assert table.tune_for(4.0e9) == pytest.approx(0.65)
    assert table.at(0.65).frequency == pytest.approx(4.0e9)
    with pytest.raises(MeasurementError):
        table.at(1.2)
    with pytest.raises(MeasurementError):
        table.tune_for(6e9)


@pytest.mark.parametrize("change", ["missing", "nan", "order", "duty", "short", "edge"])
def test_garbled_ring_table_fails(change):
    columns = ring_columns()
    volts = [0.5, 0.8, 1.1]
    if change == "missing":
        del columns["duty"]
    elif change == "nan":
        columns["high"] = [1.1, float("nan"), 1.1]
    elif change == "order":
        volts = [0.5, 1.1, 0.8]
    elif change == "duty":
        columns["duty"] = [0.45, 1.2, 0.45]
    elif change == "edge":
        columns["rise"] = [20e-12, 0.0, 20e-12]
    else:
        columns["low"] = [0.1, 0.1]
    with pytest.raises(MeasurementError):
        model.RingTable(volts, **columns)


def glitch(volts=0.9, previous=0, **change):
    time = np.arange(0, 2e-9, 1e-12)
    values = dict(glitch_tune=volts, previous=previous, time=time, gate=np.zeros(time.size),
                  gate_b=np.ones(time.size),
                  run_b_fall=0.1e-9, run_b_rise=1.4e-9)
    values.update(change)
    return model.Glitch(**values)


def test_glitch_table_holds_only_its_settings():
    table = model.GlitchTable([glitch(0.9), glitch(1.0), glitch(0.9, 1)])
    assert table.at(0.9005).glitch_tune == 0.9
    assert table.at(0.9, 1).previous == 1 and table.at(0.9, 0).previous == 0
    with pytest.raises(MeasurementError):
        table.at(0.95)
    with pytest.raises(MeasurementError):
        table.at(1.0, 1)
    with pytest.raises(MeasurementError):
        model.GlitchTable([])


@pytest.mark.parametrize("change", [dict(gate=np.zeros(10)), dict(run_b_rise=3e-9),
                                    dict(gate_b=None), dict(run_b_fall=-1e-12)])
def test_garbled_glitch_entry_fails(change):
    with pytest.raises((MeasurementError, TypeError)):
        glitch(**change)


def test_a_table_must_be_one_row_of_numbers():
    with pytest.raises(MeasurementError, match="not a list"):
        model.Devices(1e-12, 0.0, 0.0, 0.0, np.zeros((2, 3)), np.zeros(3), np.zeros(3),
                      **no_gate_caps())
    with pytest.raises(MeasurementError, match="not a list"):
        model.Devices(1e-12, 0.0, 0.0, 0.0, np.zeros(0), np.zeros(0), np.zeros(0),
                      **no_gate_caps())


def test_devices_refuse_a_missing_value():
    with pytest.raises(MeasurementError):
        model.Devices(1e-12, float("nan"), 1e-15, 1e-15, np.zeros(3), np.zeros(3), np.zeros(3),
                      **no_gate_caps())
    with pytest.raises(MeasurementError):
        model.Devices(1e-12, 1e-15, 1e-15, 1e-15, np.zeros(3), np.zeros(2), np.zeros(3),
                      **no_gate_caps())


# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------
def pattern_parts():
    carrier = model.Carrier(4.3e9, 0.5, 1.2, 0.0, 60e-12, 40e-12, 20e-12, 20e-12,
                            1 / 4.3e9, 100.0, 100.0)
    devices = model.Devices(1e-12, 1e-15, 1e-15, 1e-15, gate_volts=np.array([0.0, 0.4, 1.2]),
                            switch=np.array([0.0, 0.0, 0.05]), clamp=np.array([0.0, 0.0, 0.05]),
                            **no_gate_caps())
    time = np.arange(0, 2.3e-9, 1e-12)

    def entry(previous, opening):
        gate = 1.2 * ((time > opening) & (time < opening + 0.45e-9))
        return model.Glitch(0.9, previous, time, gate, 1.2 - gate, 0.1e-9, 1.3e-9)

    glitches = model.GlitchTable([entry(0, 0.6e-9), entry(1, 0.7e-9)])
    return carrier, glitches, devices, model.Port(2e-9, 15, 4.3e9, 50)


def test_segments_follow_the_pattern_and_the_preceding_bit():
    carrier, glitches, devices, port = pattern_parts()
    rows = model.segments(carrier, glitches, 0.9, devices, port, step=2e-12)
    time = np.arange(rows.shape[1]) * model.SAMPLE
    energy = np.sum(rows ** 2, axis=1)
    assert energy[0] == 0 and energy[2] < 1e-3 * energy[1]
    assert energy[1] > 0 and energy[3] > 0
    assert np.max(np.abs(rows[1] - rows[5])) < 1e-3 * np.max(np.abs(rows[1]))
    assert np.max(np.abs(rows[3] - rows[7])) < 1e-3 * np.max(np.abs(rows[3]))
    after_zero = time[np.argmax(np.abs(rows[1]) > 0.01)]
    after_one = time[np.argmax(np.abs(rows[3]) > 0.01)]
    assert after_zero == pytest.approx(0.6e-9, abs=30e-12)
    assert after_one == pytest.approx(0.7e-9, abs=30e-12)


def test_pattern_uses_the_pull_up_while_the_source_is_high():
    carrier, glitches, devices, port = pattern_parts()
    carrier.pull_up, carrier.pull_down = 50.0, 500.0
    time, states = model.pattern_response([1], carrier, glitches, 0.9, devices, port, step=2e-12)
    assert states[:, 0].max() > 0.6


def test_pattern_drive_is_held_at_vss_between_bursts():
    carrier, glitches, devices, port = pattern_parts()
    time, states = model.pattern_response([1, 0], carrier, glitches, 0.9, devices, port, step=2e-12)
    assert np.all(states[time < 0.1e-9 + 60e-12 - 11e-12, 0] == 0)
    assert states[np.searchsorted(time, 0.3e-9), 0] > 0.1
    assert abs(states[-1, 0]) < 1e-3
