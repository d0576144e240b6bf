# ============================================================================
# test_posts.py    Deck post scripts on written waveforms
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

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
@pytest.mark.parametrize("high, low", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_standby_reports_the_worse_held_state(tmp_path, high, low):
    t = np.linspace(0, 200e-9, 2001)
    for held, current in (("high", high), ("low", low)):
        write_table(tmp_path / f"standby_{held}.txt",
                    {"time": t, "i(vsupply)": np.full_like(t, -current)})
    code, figures, _ = run_post("post_standby.py", tmp_path)
    assert code == 0
    assert figures["standby_ua"] == pytest.approx(3.0, rel=1e-3)


def test_standby_fails_without_one_state(tmp_path):
    t = np.linspace(0, 200e-9, 2001)
    write_table(tmp_path / "standby_high.txt", {"time": t, "i(vsupply)": np.full_like(t, -1e-6)})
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
# tune
# ----------------------------------------------------------------------------
def burst_columns(frequency, width):
    t = np.arange(0, 3.5e-9, STEP)
    y = 0.2 * np.exp(-((t - 1.5e-9) / width) ** 2) * np.sin(2 * np.pi * frequency * t)
    return {"time": t, "v(rf_out)": y}


def test_tune_reports_each_peak(tmp_path):
    settings = {("short", "low"): 3.9e9, ("short", "high"): 4.7e9,
                ("long", "low"): 3.8e9, ("long", "high"): 4.8e9}
    for (range_name, tune), frequency in settings.items():
        write_table(tmp_path / f"tune_{range_name}_{tune}.txt", burst_columns(frequency, 0.4e-9))
    code, figures, _ = run_post("post_tune.py", tmp_path)
    assert code == 0
    assert figures["peak_short_low_ghz"] == pytest.approx(3.9, abs=0.02)
    assert figures["peak_long_high_ghz"] == pytest.approx(4.8, abs=0.02)


def test_tune_refuses_a_burst_of_too_few_cycles(tmp_path):
    for range_name in ("short", "long"):
        for tune in ("low", "high"):
            write_table(tmp_path / f"tune_{range_name}_{tune}.txt", burst_columns(4.3e9, 0.12e-9))
    code, figures, error = run_post("post_tune.py", tmp_path)
    assert "peak_short_low_ghz" not in figures
    assert "peak_long_high_ghz" not in figures
    assert "carrier cycles" in error


def test_tune_fails_on_a_missing_run(tmp_path):
    write_table(tmp_path / "tune_short_low.txt", burst_columns(4.3e9, 0.4e-9))
    code, figures, error = run_post("post_tune.py", tmp_path)
    assert code != 0
    assert "tune_short_high" in error


# ----------------------------------------------------------------------------
# rearm
# ----------------------------------------------------------------------------
def rearm_columns(delays):
    t = np.arange(0, 13e-9, STEP)
    trigger = np.full_like(t, 1.2)
    run = np.zeros_like(t)
    for index, delay in enumerate(delays):
        fall = 1e-9 + 2e-9 * index
        trigger -= ramp_pulse(t, fall, fall + 1e-9, 100e-12)
        if delay is not None:
            run += ramp_pulse(t, fall + delay, fall + 0.9e-9, 30e-12)
    return {"time": t, "v(trigger)": trigger, "v(xcore.run)": run,
            "v(xcore.gate)": np.zeros_like(t)}


@pytest.mark.parametrize("delays", [[50e-12, 60e-12, 90e-12, 60e-12, 60e-12, 60e-12],
                                    [50e-12, 90e-12, 60e-12, 60e-12, 60e-12, 60e-12]])
def test_rearm_reports_the_longest_later_delay(tmp_path, delays):
    write_table(tmp_path / "rearm.txt", rearm_columns(delays))
    code, figures, _ = run_post("post_rearm.py", tmp_path)
    assert code == 0
    assert figures["run_delay_ps"] == pytest.approx(90, abs=1)


def test_rearm_fails_on_a_missing_run(tmp_path):
    write_table(tmp_path / "rearm.txt",
                rearm_columns([50e-12, 60e-12, None, 60e-12, 60e-12, 60e-12]))
    code, figures, _ = run_post("post_rearm.py", tmp_path)
    assert code != 0 and "run_delay_ps" not in figures


# ----------------------------------------------------------------------------
# spread
# ----------------------------------------------------------------------------
def test_spread_reports_the_peak(tmp_path):
    write_table(tmp_path / "spread.txt", burst_columns(4.3e9, 0.5e-9))
    code, figures, _ = run_post("post_spread.py", tmp_path)
    assert code == 0
    assert figures["peak_ghz"] == pytest.approx(4.3, abs=0.02)


def test_spread_fails_without_its_waveform(tmp_path):
    code, figures, _ = run_post("post_spread.py", tmp_path)
    assert code != 0 and "peak_ghz" not in figures
