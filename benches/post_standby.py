# ============================================================================
# post_standby.py    Standby current from the standby deck
# ============================================================================
import os
from pathlib import Path

from outgap import measure
from outgap.report import figure, main
from outgap.waveform import column, read_table


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    currents = []
    for held in ("high", "low"):
        table = read_table(folder / f"standby_{held}.txt")
        current = measure.mean_current(table["time"], column(table, "i(vsupply)"), 100e-9, 200e-9)
        figure(f"trigger_{held}_ua", 1e6 * current)
        currents.append(current)
    figure("standby_ua", 1e6 * max(currents))


if __name__ == "__main__":
    main(bench)
