# ============================================================================
# spice.py    Core testbench decks and ngspice runs
# ============================================================================
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from outgap.waveform import MeasurementError, read_table

ROOT = Path(__file__).resolve().parent.parent
BIT_PERIOD = 2e-9
TRIGGER_LOW = 1e-9
LEAD_IN = 1e-9

# ngspice goes on after these, so the log is searched for them
FATAL = re.compile(r"timestep too small|simulation interrupted|error on line|"
                   r"could not find|unknown subckt|no such vector|"
                   r"fatal|aborted", re.IGNORECASE)


class SimulationError(Exception):
    """An ngspice run that failed or left no results."""


@dataclass
class Corner:
    """The corner a command bench runs at, from signoff's environment."""
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run through signoff") from None


@dataclass
class Pins:
    """Static pin levels of one run, in volts."""
    ring_tune: float
    glitch_tune: float
    long_range: bool = False
    enable: bool = True


@dataclass
class Run:
    """One transient of the whole core."""
    name: str
    pins: Pins
    trigger: list
    stop: float
    probes: list = field(default_factory=list)
    step: float = 1e-12


def switch_input_probe(corner):
    """Probe of the switch's input, whose name is flattened in an extracted
    netlist."""
    text = corner.netlist.read_text(errors="replace")
    return "v(xcore.xatten_sw_in)" if "xatten_sw_in" in text else "v(xcore.xatten.sw_in)"


def trigger_pwl(bits, vdd, edge=100e-12, low=TRIGGER_LOW, period=BIT_PERIOD, lead=LEAD_IN):
    """PWL points of a trigger that falls once at the start of every one."""
    ramp = edge / 0.8
    points = [(0.0, vdd)]
    for index, bit in enumerate(bits):
        if not bit:
            continue
        fall = lead + index * period
        points += [(fall, vdd), (fall + ramp, 0.0), (fall + low, 0.0), (fall + low + ramp, vdd)]
    return points


def slot_starts(bits, period=BIT_PERIOD, lead=LEAD_IN):
    return [lead + index * period for index in range(len(bits))]


def deck(corner, run, outfile):
    """The text of one ngspice deck for the whole core."""
    vdd = corner.vdd
    pwl = " ".join(f"{time:.6e} {volts:.4f}" for time, volts in run.trigger)
    probes = " ".join(run.probes)
    pins = run.pins
    return f"""* outgap core run {run.name} at {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {ROOT / 'benches' / 'conditions.spice'}
.param range_level={vdd if pins.long_range else 0.0}
.param ring_tune_level={pins.ring_tune:.5f}
.param glitch_tune_level={pins.glitch_tune:.5f}
Vtrigger trigger_source 0 PWL({pwl})
Venable enable_source 0 {vdd if pins.enable else 0.0}
.include {ROOT / 'benches' / 'fixture.spice'}
.control
set wr_vecnames
set wr_singlescale
tran {run.step:.3e} {run.stop:.4e}
wrdata {outfile} {probes}
.endc
.end
"""


def run_deck(folder, text, checks=(FATAL,)):
    """Run one deck in its own folder, raising on a failed run or on a line
    of its log that a check finds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=1800)
    log_text = (folder / "run.log").read_text(errors="replace")
    found = next((match for match in (check.search(log_text) for check in checks) if match), None)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit {result.returncode}"
        raise SimulationError(f"{folder}/run.log: {reason}")


def simulate(corner, run):
    """Run one deck in the corner's folder and return its table."""
    folder = corner.folder / run.name
    outfile = folder / "waves.txt"
    if outfile.exists():
        outfile.unlink()
    run_deck(folder, deck(corner, run, outfile))
    try:
        return read_table(outfile)
    except MeasurementError as error:
        raise SimulationError(str(error)) from None
