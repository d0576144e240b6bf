# ============================================================================
# test_jitter.py    Ramp window, trip point and noise table checks
# ============================================================================
import subprocess
from pathlib import Path

import numpy as np
import pytest

from outgap import jitter
from outgap.spice import Corner, Pins, SimulationError
from outgap.waveform import MeasurementError

VDD = 1.2
WALKED = ("* Intermediate Transient Solution\n* Recorded at simulation time: 0.3\n"
          ".ic v(vdd) = 1.2\n.ic v(xcore.xglitch_s2) = 0.3\n")
SWEPT = " frequency onoise_spectrum\n" + "\n".join(f"{10 ** (k / 4):.6e} 1e-8" for k in range(24, 45))


# ----------------------------------------------------------------------------
# Ramp window
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("duration", [200e-12, 450e-12, 2e-9])
@pytest.mark.parametrize("points", [10, 100])
def test_white_current_into_a_capacitance(duration, points):
    current, capacitance = 4e-24, 20e-15
    freq = np.geomspace(1e6, 100e9, 5 * points + 1)
    psd = current / (2 * np.pi * freq * capacitance) ** 2
    expected = current * duration / (2 * capacitance ** 2)
    assert jitter.ramp_noise(freq, psd, duration) == pytest.approx(expected, rel=0.01)


def test_a_longer_ramp_collects_more():
    freq = np.geomspace(1e6, 100e9, 501)
    psd = np.full(freq.size, 1e-16)
    short, long = (jitter.ramp_noise(freq, psd, duration) for duration in (100e-12, 1e-9))
    assert long > short > 0


@pytest.mark.parametrize("freq, psd, duration", [
    ([1e6, 1e7, 1e8], [1e-16, np.nan, 1e-16], 1e-10),
    ([1e6, 1e8, 1e7], [1e-16, 1e-16, 1e-16], 1e-10),
    ([1e6, 1e7, 1e8], [1e-16, 0.0, 1e-16], 1e-10),
    ([1e6, 1e7], [1e-16], 1e-10),
    ([1e6, 1e7, 1e8], [1e-16, 1e-16, 1e-16], 0.0),
])
def test_a_bad_spectrum_is_refused(freq, psd, duration):
    with pytest.raises(MeasurementError):
        jitter.ramp_noise(freq, psd, duration)


# ----------------------------------------------------------------------------
# Trip point
# ----------------------------------------------------------------------------
def synthetic_ramp(start=1.2e-9, slew=1.5e9, trip=0.3):
    """s2 kicked over vdd, then a straight fall; line rises as s2 passes trip."""
    t = np.arange(0.0, 3e-9, 0.5e-12)
    kick = 0.04 * np.exp(-((t - start + 60e-12) / 20e-12) ** 2)
    s2 = np.clip(VDD - slew * (t - start), 0.0, VDD) + kick
    crossing = start + (VDD - trip) / slew
    line = VDD / (1 + np.exp(-(t - crossing) / 15e-12))
    return t, s2, line, crossing


def test_trip_point_of_a_straight_fall():
    t, s2, line, crossing = synthetic_ramp()
    level, slew, duration = jitter.trip_point(t, s2, line, VDD)
    assert level == pytest.approx(0.3, abs=1e-3)
    assert slew == pytest.approx(1.5e9, rel=1e-3)
    assert duration == pytest.approx(crossing - (1.2e-9 + 0.05 / 1.5e9), abs=0.5e-12)


def test_a_line_that_never_rises_fails():
    t, s2, _, _ = synthetic_ramp()
    with pytest.raises(MeasurementError, match="never rises"):
        jitter.trip_point(t, s2, np.zeros_like(t), VDD)


def test_an_s2_that_never_falls_fails():
    t, _, line, _ = synthetic_ramp()
    with pytest.raises(MeasurementError, match="never leaves"):
        jitter.trip_point(t, np.full_like(t, VDD), line, VDD)


# ----------------------------------------------------------------------------
# Noise deck and table
# ----------------------------------------------------------------------------
def test_the_hold_goes_inside_the_core():
    text = ".subckt outgap trigger vdd vss\nXn1 a b vss vss sg13_lv_nmos\n.ends outgap\n.end\n"
    held = jitter.held_netlist(text, "xglitch_s2", 0.29)
    core = held.split(".ends outgap")[0]
    assert "Lhold      xglitch_s2  xglitch_s2_hold  1" in core
    assert "Vhold      xglitch_s2_hold  vss  0.290000" in core
    with pytest.raises(SimulationError, match="ends outgap"):
        jitter.held_netlist(".subckt ring a b\n.ends ring\n", "xglitch_s2", 0.29)


def test_a_copied_core_finds_its_includes(tmp_path):
    path = tmp_path / "cells" / "outgap.spice"
    path.parent.mkdir()
    path.write_text(".include glitch.spice\n.include /kit/models.lib\n.subckt outgap vdd vss\n"
                    ".ends outgap\n")
    lines = jitter.core_text(path).splitlines()
    assert lines[0] == f".include {tmp_path / 'cells' / 'glitch.spice'}"
    assert lines[1] == ".include /kit/models.lib"


def test_a_good_noise_table_reads(tmp_path):
    path = tmp_path / "noise.txt"
    rows = "\n".join(f"{f:.6e} {1e-8:.6e}" for f in np.geomspace(1e6, 1e11, 21))
    path.write_text(f" frequency onoise_spectrum\n{rows}\n")
    freq, psd = jitter.read_spectrum(path)
    assert freq.size == 21
    assert psd == pytest.approx(np.full(21, 1e-16), rel=1e-6, abs=0)


@pytest.mark.parametrize("text", [
    None,
    "",
    " frequency onoise_spectrum\n1e6 1e-8\n1e7 nan\n",
    " frequency onoise_spectrum\n1e6 1e-8\n1e7 garbled\n",
    " frequency inoise_spectrum\n" + "\n".join(f"{10 ** k} 1e-8" for k in range(6, 18)),
    " frequency onoise_spectrum\n" + "\n".join(f"{10 ** k} 0" for k in range(6, 18)),
    " frequency onoise_spectrum\n1e6 1e-8\n1e7 1e-8\n1e8 1e-8\n",
])
def test_a_garbled_noise_table_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError):
        jitter.read_spectrum(path)


def test_walked_voltages_become_nodesets(tmp_path):
    path = tmp_path / "nodes.spice"
    path.write_text(WALKED)
    cards = jitter.nodesets(path, 0.3)
    assert ".nodeset v(xcore.xglitch_s2) = 0.3" in cards
    assert ".ic" not in cards
    with pytest.raises(MeasurementError, match="stopped at 0.3"):
        jitter.nodesets(path, 0.32)
    with pytest.raises(MeasurementError, match="no node voltages"):
        jitter.nodesets(tmp_path / "missing.spice", 0.3)


# ----------------------------------------------------------------------------
# Noise run, with ngspice stood in for
# ----------------------------------------------------------------------------
def stand_in(walk_log, nodes, noise_log, table):
    """A stand-in for the ngspice call that leaves the given log and files."""
    def run(command, cwd, stdout, **options):
        walking = Path(cwd).name.startswith("jitter_walk")
        stdout.write(walk_log if walking else noise_log)
        output = ("nodes.spice", nodes) if walking else ("noise.txt", table)
        if output[1] is not None:
            Path(cwd, output[0]).write_text(output[1])
        return subprocess.CompletedProcess(command, 0)
    return run


@pytest.fixture
def corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt outgap vdd vss\nCw1 xglitch_s2 vss 1f\n.ends outgap\n")
    return Corner("tt", VDD, tmp_path / "header.spice", netlist, tmp_path / "runs")


def test_a_clean_noise_run_reads(corner, monkeypatch):
    monkeypatch.setattr(subprocess, "run", stand_in("", WALKED, "", SWEPT))
    freq, psd = jitter.s2_noise(corner, Pins(0.67, 0.9), 0.3)
    assert freq.size == 21
    assert psd == pytest.approx(np.full(21, 1e-16), rel=1e-6, abs=0)


@pytest.mark.parametrize("walk_log, nodes, noise_log, table, reason", [
    ("", None, "", SWEPT, "no node voltages"),
    ("", WALKED.replace("time: 0.3", "time: 0.22"), "", SWEPT, "stopped at"),
    ("", WALKED, "", None, "no such waveform file"),
    ("", WALKED, "", SWEPT.replace("1e-8", "garbled", 1), "not a number"),
    ("", WALKED, "Error: Noise simulation is not (yet) supported with 'option KLU'.\n",
     SWEPT, "Error"),
    ("", WALKED, "Note: Transient op started\n", SWEPT, "Transient op"),
    ("Error: DC Transfer Function: source is not in the circuit\n", WALKED, "", SWEPT, "Error"),
])
def test_a_failed_noise_run_raises(corner, monkeypatch, walk_log, nodes, noise_log, table, reason):
    monkeypatch.setattr(subprocess, "run", stand_in(walk_log, nodes, noise_log, table))
    with pytest.raises(SimulationError, match=reason):
        jitter.s2_noise(corner, Pins(0.67, 0.9), 0.3)


def test_the_walk_writes_its_nodes_into_its_own_folder(corner):
    """wrnodev lowers the case of a path, so the walk names a bare file in
    the folder that the run starts in."""
    folder = corner.folder / "Walk_With_Capitals"
    deck = jitter.walk_deck(corner, Pins(0.67, 0.9), folder / "held.spice", 0.3,
                            folder / "nodes.spice")
    assert "wrnodev nodes.spice" in deck
    assert "Walk_With_Capitals/nodes.spice" not in deck
