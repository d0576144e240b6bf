# ============================================================================
# test_trim.py    Tune search on known curves
# ============================================================================
import pytest

from outgap import trim
from outgap.spice import SimulationError
from outgap.waveform import MeasurementError


def counted(function):
    calls = []

    def evaluate(volts):
        calls.append(volts)
        return function(volts)
    return evaluate, calls


def test_search_finds_a_rising_curve():
    evaluate, calls = counted(lambda volts: 3.0e9 + 2.5e9 * (volts - 0.65) ** 0.7)
    volts = trim.search(evaluate, 4.3e9, 0.65, 1.2, 0.005, rising=True)
    assert evaluate(volts) == pytest.approx(4.3e9, rel=0.005)
    assert len(calls) <= trim.SEARCH_STEPS + 1


def test_search_finds_a_falling_curve():
    evaluate, _ = counted(lambda volts: 1.2e-9 / (volts - 0.3))
    volts = trim.search(evaluate, 2.0e-9, 0.65, 1.2, 0.01, rising=False)
    assert volts == pytest.approx(0.9, abs=0.01)


@pytest.mark.parametrize("curve, root", [
    (lambda volts: volts ** 10, 0.5 ** 0.1),
    (lambda volts: 1 - (1 - volts) ** 10, 1 - 0.5 ** 0.1),
])
def test_search_halves_a_stuck_end_on_a_steep_curve(curve, root):
    """Plain false position creeps up on a tenth power from one side and
    runs out of its nine runs; halving the stuck end's error meets it in
    eight, whichever end sticks."""
    evaluate, calls = counted(curve)
    assert trim.search(evaluate, 0.5, 0.0, 1.0, 0.005, rising=True) == pytest.approx(root, abs=0.002)
    assert len(calls) <= 8


def test_search_refuses_a_target_out_of_range():
    with pytest.raises(SimulationError, match="outside"):
        trim.search(lambda volts: 4.0e9 + volts * 1e8, 4.6e9, 0.65, 1.2, 0.005, rising=True)


def test_search_stops_after_its_count():
    # a step the regula falsi can't land on within tolerance
    with pytest.raises(SimulationError, match="no trim"):
        trim.search(lambda volts: 0.0 if volts < 0.9 else 1.0, 0.5, 0.65, 1.2, 0.001, rising=True)


def test_floors_come_from_the_conditions():
    assert 0.4 < trim.ring_floor() < 0.8
    assert 0.4 < trim.glitch_floor() < 0.8


def test_a_garbled_condition_fails(tmp_path):
    path = tmp_path / "conditions.spice"
    path.write_text(".param ring_floor = low\n.param glitch_floor = 1e\n")
    for name in ("ring_floor", "glitch_floor", "wake_time"):
        with pytest.raises(SimulationError, match=name):
            trim.condition(name, path)


def test_search_widens_a_guess_that_misses():
    evaluate, calls = counted(lambda volts: 3.0e9 + 2.5e9 * (volts - 0.65) ** 0.7)
    volts = trim.search(evaluate, 3.3e9, 0.65, 1.2, 0.005, rising=True, guess=(0.8, 1.0))
    assert evaluate(volts) == pytest.approx(3.3e9, rel=0.005)
    assert 0.65 in calls


def test_search_widens_upwards_on_a_falling_curve():
    evaluate, calls = counted(lambda volts: 1.2e-9 / (volts - 0.3))
    volts = trim.search(evaluate, 1.45e-9, 0.65, 1.2, 0.01, rising=False, guess=(0.8, 1.0))
    assert volts == pytest.approx(1.1276, abs=0.01)
    assert 1.2 in calls


def ring_curve(monkeypatch):
    calls = []

    def frequency(corner, volts):
        calls.append(volts)
        return 3.0e9 + 2.5e9 * (volts - 0.5) ** 0.7
    monkeypatch.setattr(trim, "carrier_frequency", frequency)
    monkeypatch.setattr(trim, "ring_floor", lambda: 0.5)
    return frequency, calls


def test_ring_searches_share_their_runs(monkeypatch):
    frequency, calls = ring_curve(monkeypatch)
    corner = type("Corner", (), {"vdd": 1.2})()
    known = {}
    for target in (4.0e9, 4.3e9, 4.6e9):
        volts, reached = trim.ring_tune_for(corner, target, known)
        assert reached
        assert frequency(corner, volts) == pytest.approx(target, rel=0.005)
    assert calls.count(0.5) == 1 and calls.count(1.2) == 1


def test_ring_searches_share_untimed_runs_and_start_between_earlier_ones(monkeypatch):
    calls = []

    def frequency(corner, volts):
        calls.append(volts)
        if volts < 0.6:
            raise MeasurementError("only 2 rising edges to time")
        return 2.0e9 + 4.0e9 * ((volts - 0.5) / 0.7) ** 3
    monkeypatch.setattr(trim, "carrier_frequency", frequency)
    monkeypatch.setattr(trim, "ring_floor", lambda: 0.5)
    corner = type("Corner", (), {"vdd": 1.2})()
    known = {}
    counts = []
    for target in (4.0e9, 4.3e9, 4.6e9):
        before = len(calls)
        volts, reached = trim.ring_tune_for(corner, target, known)
        counts.append(len(calls) - before)
        assert reached
        assert 2.0e9 + 4.0e9 * ((volts - 0.5) / 0.7) ** 3 == pytest.approx(target, rel=0.005)
    assert len(calls) == len(set(calls))
    assert max(counts[1:]) <= 2 < counts[0]


@pytest.mark.parametrize("target, volts", [(6.0e9, 1.2), (2.5e9, 0.5)])
def test_ring_out_of_range_takes_the_nearest_end(monkeypatch, target, volts):
    ring_curve(monkeypatch)
    corner = type("Corner", (), {"vdd": 1.2})()
    assert trim.ring_tune_for(corner, target) == (volts, False)


def test_ring_steps_up_from_an_untimed_floor(monkeypatch):
    def frequency(corner, volts):
        if volts < 0.6:
            raise MeasurementError("only 2 rising edges to time")
        return 3.0e9 + 2.5e9 * (volts - 0.5) ** 0.7
    monkeypatch.setattr(trim, "carrier_frequency", frequency)
    monkeypatch.setattr(trim, "ring_floor", lambda: 0.5)
    corner = type("Corner", (), {"vdd": 1.2})()
    volts, reached = trim.ring_tune_for(corner, 4.3e9)
    assert reached and frequency(corner, volts) == pytest.approx(4.3e9, rel=0.005)


def test_ring_never_timed_fails(monkeypatch):
    def frequency(corner, volts):
        if volts < 1.2:
            raise MeasurementError("only 2 rising edges to time")
        return 5e9
    monkeypatch.setattr(trim, "carrier_frequency", frequency)
    monkeypatch.setattr(trim, "ring_floor", lambda: 0.5)
    corner = type("Corner", (), {"vdd": 1.2})()
    with pytest.raises(SimulationError, match="no ring tune"):
        trim.ring_tune_for(corner, 4.3e9)


@pytest.mark.parametrize("target", [550e-12, 900e-12, 1.4e-9])
def test_glitch_trim_steps_past_window_ended_glitches(monkeypatch, target):
    # width 0.4 ns / (volts - 0.55) ** 0.5, and no width over 2 ns
    def width(corner, volts, long_range, ring_tune):
        value = 0.4e-9 / (volts - 0.55) ** 0.5
        if value > 2e-9:
            raise MeasurementError("the trigger window ended the glitch before the delay line")
        return value
    monkeypatch.setattr(trim, "glitch_width", width)
    monkeypatch.setattr(trim, "glitch_floor", lambda: 0.56)
    corner = type("Corner", (), {"vdd": 1.2})()
    volts = trim.glitch_tune_for(corner, target, True, 0.65)
    assert width(corner, volts, True, 0.65) == pytest.approx(target, rel=trim.GLITCH_TOLERANCE)


def test_glitch_trim_refuses_an_unreachable_width(monkeypatch):
    monkeypatch.setattr(trim, "glitch_width", lambda corner, volts, long_range, ring_tune: 500e-12)
    corner = type("Corner", (), {"vdd": 1.2})()
    with pytest.raises(SimulationError, match="shortest glitch"):
        trim.glitch_tune_for(corner, 450e-12, False, 0.65)
