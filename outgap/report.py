# ============================================================================
# report.py    Figure lines for signoff
# ============================================================================
import sys

from outgap.spice import SimulationError
from outgap.waveform import MeasurementError


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(bench):
    """Run a command bench, turning a failed simulation or measurement into
    a message and a non-zero exit."""
    try:
        bench()
    except (SimulationError, MeasurementError) as error:
        print(f"failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
