# ============================================================================
# post_rearm.py    Re-arm delay from the rearm deck
# ============================================================================
import os
from pathlib import Path

from outgap import measure
from outgap.report import figure, main
from outgap.waveform import MeasurementError, column, read_table

PULSES = 6


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    table = read_table(folder / "rearm.txt")
    delays = measure.edge_delays(table["time"], column(table, "v(trigger)"), "fall",
                                 column(table, "v(xcore.run)"), "rise", half)
    if len(delays) != PULSES:
        raise MeasurementError(f"{len(delays)} run pulses for {PULSES} trigger falls")

    # The first pulse starts from the operating point, so it is left out
    figure("run_delay_ps", 1e12 * max(delays[1:]))


if __name__ == "__main__":
    main(bench)
