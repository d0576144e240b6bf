# ============================================================================
# test_posts.py    Deck post scripts on written waveforms
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from outgap import trim

ROOT = Path(__file__).resolve().parent.parent
STEP = 1e-12


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def run_post(script, folder, vdd=1.2):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def ramp_pulse(t, start, end, edge, high=1.2):
    rise = np.clip((t - start) / edge + 0.5, 0, 1)
    fall = np.clip((end - t) / edge + 0.5, 0, 1)
    return high * np.minimum(rise, fall)


# ----------------------------------------------------------------------------
# standby
# ----------------------------------------------------------------------------
def wake_columns(amplitudes, runs=(1.0, 1.0, 1.0)):
    first = 2e-9 + trim.condition("wake_time")
    t = np.arange(first - 1e-9, first + 8.5e-9, STEP)
    y = np.zeros_like(t)
    run = np.zeros_like(t)
    for index, amplitude in enumerate(amplitudes):
        center = first + 2e-9 * index + 0.8e-9
        y += amplitude * np.exp(-((t - center) / 0.3e-9) ** 2) * np.sin(2 * np.pi * 4.3e9 * t)
    for index, length in enumerate(runs):
        start = first + 2e-9 * index + 0.1e-9
        run += ramp_pulse(t, start, start + length * 1.2e-9, 20e-12)
    return {"time": t, "v(rf_out)": y, "v(xcore.run)": run}


def write_standby(folder, high, low, wake=(0.2, 0.2, 0.2, 0.0), runs=(1.0, 1.0, 1.0)):
    t = np.linspace(0, 200e-9, 2001)
    for held, current in (("high", high), ("low", low)):
        write_table(folder / f"standby_{held}.txt",
                    {"time": t, "i(vsupply)": np.full_like(t, -current)})
    write_table(folder / "standby_wake.txt", wake_columns(wake, runs))


@pytest.mark.parametrize("high, low", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_standby_reports_the_worse_held_state(tmp_path, high, low):
    write_standby(tmp_path, high, low)
    code, figures, _ = run_post("post_standby.py", tmp_path)
    assert code == 0
    assert figures["standby_ua"] == pytest.approx(3.0, rel=1e-3)
    assert figures["wake_errors"] == 0


@pytest.mark.parametrize("wake", [(0.0, 0.2, 0.2, 0.0), (0.2, 0.2, 0.05, 0.0),
                                  (0.2, 0.2, 0.2, 0.2)])
def test_standby_counts_wake_errors(tmp_path, wake):
    # a missing first pulse, a window cut by enable, a trigger not blocked
    write_standby(tmp_path, 1e-6, 1e-6, wake)
    code, figures, _ = run_post("post_standby.py", tmp_path)
    assert code == 0
    assert figures["wake_errors"] == 1


@pytest.mark.parametrize("runs", [(1.0, 1.0, 0.7), (1.0, 1.0), (1.0, 1.0, 1.0, 1.0)])
def test_standby_counts_a_cut_or_extra_run_window(tmp_path, runs):
    write_standby(tmp_path, 1e-6, 1e-6, runs=runs)
    code, figures, _ = run_post("post_standby.py", tmp_path)
    assert code == 0
    assert figures["wake_errors"] == 1


def test_standby_fails_without_one_state(tmp_path):
    write_standby(tmp_path, 1e-6, 1e-6)
    (tmp_path / "standby_low.txt").unlink()
    code, figures, error = run_post("post_standby.py", tmp_path)
    assert code != 0 and "standby_ua" not in figures
    assert "standby_low" in error


# ----------------------------------------------------------------------------
# glitch
# ----------------------------------------------------------------------------
def glitch_columns(width):
    t = np.arange(0, 5e-9, STEP)
    fire_b = 1.2 - ramp_pulse(t, 1e-9, 4e-9, 100e-12)
    line = ramp_pulse(t, 1e-9 + width, 4.3e-9, 40e-12)
    gate = 1.2 * ((fire_b < 0.6) & (line < 0.6)).astype(float)
    return {"time": t, "v(xcore.gate)": gate, "v(xcore.line)": line, "v(xcore.fire_b)": fire_b}


def run_glitch(tmp_path, short_slow):
    widths = {("short", "fast"): 400e-12, ("short", "slow"): short_slow,
              ("long", "fast"): 600e-12, ("long", "slow"): 950e-12}
    for (range_name, tune), width in widths.items():
        write_table(tmp_path / f"glitch_{range_name}_{tune}.txt", glitch_columns(width))
    return run_post("post_glitch.py", tmp_path)


def test_glitch_ended_by_the_window_has_no_value(tmp_path):
    code, figures, error = run_glitch(tmp_path, 3.5e-9)
    assert "short_max_ps" not in figures
    assert figures["short_min_ps"] == pytest.approx(400, abs=2)
    assert "trigger window" in error


def test_glitch_names_each_width(tmp_path):
    code, figures, _ = run_glitch(tmp_path, 650e-12)
    assert code == 0
    assert figures["short_min_ps"] == pytest.approx(400, abs=2)
    assert figures["short_max_ps"] == pytest.approx(650, abs=2)
    assert figures["long_min_ps"] == pytest.approx(600, abs=2)
    assert figures["long_max_ps"] == pytest.approx(950, abs=2)


# ----------------------------------------------------------------------------
# spread
# ----------------------------------------------------------------------------
def burst_columns(frequency, width, edges=8):
    t = np.arange(0, 3.5e-9, STEP)
    y = 0.2 * np.exp(-((t - 1.5e-9) / width) ** 2) * np.sin(2 * np.pi * frequency * t)
    run = ramp_pulse(t, 1.0e-9, 1.0e-9 + edges / frequency, 20e-12)
    carrier = np.where(run > 0.6, 0.6 - 0.6 * np.cos(2 * np.pi * frequency * (t - 1e-9)), 0.0)
    return {"time": t, "v(rf_out)": y, "v(xcore.carrier)": carrier, "v(xcore.run)": run}


def test_spread_reports_the_peak(tmp_path):
    write_table(tmp_path / "spread.txt", burst_columns(4.3e9, 0.5e-9))
    code, figures, _ = run_post("post_spread.py", tmp_path)
    assert code == 0
    assert figures["peak_ghz"] == pytest.approx(4.3, abs=0.02)


def test_spread_fails_on_a_stalled_ring(tmp_path):
    write_table(tmp_path / "spread.txt", burst_columns(4.3e9, 0.5e-9, edges=2))
    code, figures, error = run_post("post_spread.py", tmp_path)
    assert code != 0 and "peak_ghz" not in figures
    assert "rising carrier edges" in error


def test_spread_fails_without_its_waveform(tmp_path):
    code, figures, _ = run_post("post_spread.py", tmp_path)
    assert code != 0 and "peak_ghz" not in figures
