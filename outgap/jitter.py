# ============================================================================
# jitter.py    Glitch end jitter estimate from delay-line noise
# ============================================================================
import re
from pathlib import Path

import numpy as np

from outgap import measure, spice
from outgap.spice import FATAL, ROOT, Run, SimulationError, simulate, trigger_pwl
from outgap.waveform import MeasurementError, column, read_table

START_DROP = 0.05
HOLD_HENRY = 1.0
WALK_STEP = 0.02
SWEEP = (1e6, 100e9, 100)
RIPPLE_STEPS = 64

# trigger low time, longer than the pre-roll and the longest glitch at ss_cold
WINDOW = {False: 4.0e-9, True: 6.5e-9}

# a refused noise run, or an operating point that fell back to a transient
NOISE_FATAL = re.compile(r"^\s*error\b|transient op", re.IGNORECASE | re.MULTILINE)


# ----------------------------------------------------------------------------
# Delay-line node
# ----------------------------------------------------------------------------
def s2_net(corner):
    """Name of the tuned node inside the core, flattened in an extracted
    netlist."""
    text = corner.netlist.read_text(errors="replace")
    return "xglitch_s2" if "xglitch_s2" in text else "xglitch.s2"


def trip_point(t, s2, line, vdd, drop=START_DROP):
    """Trip level, slew (V/s, positive) and ramp time of the s2 fall that
    raises line through half supply."""
    t = np.asarray(t, dtype=float)
    s2 = np.asarray(s2, dtype=float)
    rises = measure.crossings(t, line, vdd / 2, "rise")
    if rises.size == 0:
        raise MeasurementError("line never rises through half supply")
    trip = rises[0]

    starts = measure.crossings(t, s2, vdd - drop, "fall")
    starts = starts[starts < trip]
    if starts.size == 0:
        raise MeasurementError(f"s2 never leaves {vdd - drop:.3f} V before line trips")

    level = float(np.interp(trip, t, s2))
    slew = -float(np.interp(trip, t, np.gradient(s2, t)))
    if slew <= 0:
        raise MeasurementError(f"s2 is not falling when line trips ({-slew:.3g} V/s)")
    return level, slew, float(trip - starts[-1])


def ramp(corner, pins):
    """Trip level, slew and ramp time of one glitch from a transient."""
    node = s2_net(corner)
    window = WINDOW[pins.long_range]
    run = Run(f"jitter_ramp_{int(pins.long_range)}_{pins.glitch_tune:.4f}", pins,
              trigger_pwl([1], corner.vdd, low=window), 1e-9 + window + 0.2e-9,
              [f"v(xcore.{node})", "v(xcore.line)"])
    table = simulate(corner, run)
    return trip_point(table["time"], table[f"v(xcore.{node})"], table["v(xcore.line)"], corner.vdd)


# ----------------------------------------------------------------------------
# Noise run
# ----------------------------------------------------------------------------
def held_netlist(text, node, level):
    """The core netlist with node held at level for the operating point only.

    The inductor shorts at DC and opens at the noise frequencies, so the
    node sits where the ramp crosses the trip point and keeps its own noise."""
    ends = re.search(r"^\.ends\s+outgap\s*$", text, re.IGNORECASE | re.MULTILINE)
    if not ends:
        raise SimulationError("the core netlist has no .ends outgap")
    hold = (f"Lhold      {node}  {node}_hold  {HOLD_HENRY:g}\n"
            f"Vhold      {node}_hold  vss  {level:.6f}\n")
    return text[:ends.start()] + hold + text[ends.start():]


def core_text(path):
    """Text of a core netlist, its relative includes made whole, so a copy
    elsewhere still finds them."""
    def whole(found):
        return f"{found.group(1)}{path.parent / found.group(2)}"
    text = path.read_text(errors="replace")
    return re.sub(r"^(\.include\s+)([^/\s'\"]\S*)\s*$", whole, text,
                  flags=re.IGNORECASE | re.MULTILINE)


def held_deck(corner, pins, netlist, cards, control):
    """Text of a deck on the held core with trigger low."""
    vdd = corner.vdd

    # KLU refuses .noise, so the sparse solver is set whatever the header asks
    return f"""* outgap held delay line at {corner.name}
.include {corner.header}
.include {netlist}
.include {ROOT / 'benches' / 'conditions.spice'}
.param range_level={vdd if pins.long_range else 0.0}
.param ring_tune_level={pins.ring_tune:.5f}
.param glitch_tune_level={pins.glitch_tune:.5f}
Vtrigger trigger_source 0 0
Venable enable_source 0 {vdd if pins.enable else 0.0}
.include {ROOT / 'benches' / 'fixture.spice'}
.options sparse
{cards}
.control
set num_threads=1
{control}
.endc
.end
"""


def walk_deck(corner, pins, netlist, level, nodefile):
    """Deck that sweeps the hold from 0 V up to level and saves the node
    voltages there for the noise run to start from.

    Newton from scratch fails at some hold levels on the long range, while
    the sweep follows the solution."""
    step = level / max(1, np.ceil(level / WALK_STEP))

    # rounding in the sweep can drop a last point that sits on its stop, and
    # wrnodev lowers the case of its path, so it writes into the run folder
    return held_deck(corner, pins, netlist, "", f"""dc v.xcore.vhold 0 {level + step / 2:.6e} {step:.6e}
wrnodev {Path(nodefile).name}""")


def noise_deck(corner, pins, netlist, nodesets, outfile, sweep=SWEEP):
    """Text of a .noise deck on the held core, out at s2, in at glitch_tune."""
    start, stop, points = sweep
    return held_deck(corner, pins, netlist, f".include {nodesets}", f"""set wr_vecnames
set wr_singlescale
alter vglitch acmag = 1
noise v(xcore.{s2_net(corner)}) vglitch dec {points} {start:.4e} {stop:.4e}
setplot previous
wrdata {outfile} onoise_spectrum""")


def nodesets(path, level):
    """The saved node voltages of a walk as .nodeset cards."""
    text = path.read_text(errors="replace") if path.is_file() else ""
    reached = re.search(r"^\* Recorded at simulation time:\s*(\S+)", text, re.MULTILINE)
    try:
        if abs(float(reached.group(1)) - level) > 1e-5:
            raise MeasurementError(f"{path}: the walk stopped at {reached.group(1)} V")
    except (AttributeError, ValueError):
        raise MeasurementError(f"{path}: no node voltages from the walk") from None
    return re.sub(r"^\.ic\s", ".nodeset ", text, flags=re.MULTILINE)


def run_deck(folder, text):
    """Run one deck in its own folder; raise on a failure in its log."""
    spice.run_deck(folder, text, checks=(FATAL, NOISE_FATAL))


def read_spectrum(path):
    """Frequency and one-sided output PSD (V^2/Hz) from a noise table."""
    table = read_table(path)
    freq = column(table, "frequency")
    density = column(table, "onoise_spectrum")
    if freq.size < 10 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError(f"{path}: no rising frequency sweep")
    if np.any(density <= 0):
        raise MeasurementError(f"{path}: a noise density is not positive")
    return freq, density ** 2


def s2_noise(corner, pins, level):
    """Sweep and PSD of s2 held at level."""
    tag = f"{int(pins.long_range)}_{pins.glitch_tune:.4f}"
    walk = corner.folder / f"jitter_walk_{tag}"
    noise = corner.folder / f"jitter_noise_{tag}"
    walk.mkdir(parents=True, exist_ok=True)
    netlist = walk / "held.spice"
    nodefile = walk / "nodes.spice"
    outfile = noise / "noise.txt"
    for stale in (nodefile, outfile):
        stale.unlink(missing_ok=True)

    netlist.write_text(held_netlist(core_text(corner.netlist), s2_net(corner), level))
    run_deck(walk, walk_deck(corner, pins, netlist, level, nodefile))
    try:
        (walk / "nodesets.spice").write_text(nodesets(nodefile, level))
        run_deck(noise, noise_deck(corner, pins, netlist, walk / "nodesets.spice", outfile))
        return read_spectrum(outfile)
    except MeasurementError as error:
        raise SimulationError(str(error)) from None


# ----------------------------------------------------------------------------
# Ramp window
# ----------------------------------------------------------------------------
def ramp_noise(freq, psd, duration, steps=RIPPLE_STEPS):
    """Variance (V^2) that a ramp of duration collects from a one-sided PSD.

    The PSD is interpolated as a power law between sweep points onto a grid
    fine enough for the window's ripple. Above the sweep it is taken to fall
    as 1/f^2, as a node capacitance sets, and the window to its mean of 2."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.size < 2 or freq.size != psd.size or np.any(np.diff(freq) <= 0):
        raise MeasurementError("no rising frequency sweep to integrate")
    if freq[0] <= 0 or np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise MeasurementError("a noise density is not positive")
    if duration <= 0:
        raise MeasurementError(f"ramp of {duration:.3g} s")

    grid = np.union1d(np.geomspace(freq[0], freq[-1], 20 * freq.size),
                      np.arange(freq[0], freq[-1], 1 / (steps * duration)))
    density = np.exp(np.interp(np.log(grid), np.log(freq), np.log(psd)))
    window = 4 * np.sin(np.pi * grid * duration) ** 2
    tail = 2 * psd[-1] * freq[-1]
    return float(np.trapezoid(density * window, grid) + tail)


def jitter_fs(corner, pins):
    """Edge jitter (fs rms) of the glitch end, an estimate from .noise."""
    level, slew, duration = ramp(corner, pins)
    freq, psd = s2_noise(corner, pins, level)
    return 1e15 * np.sqrt(ramp_noise(freq, psd, duration)) / slew
