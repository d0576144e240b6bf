# ============================================================================
# post_standby.py    Standby current and wake-up errors
# ============================================================================
import os
from pathlib import Path

from outgap import measure, trim
from outgap.report import figure, main
from outgap.waveform import column, read_table

WAKE_START = 2e-9
WAKE_BITS = [1, 1, 1, 0]
SLOT = 2e-9
WINDOW_SHARE = 0.9


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    currents = []
    for held in ("high", "low"):
        table = read_table(folder / f"standby_{held}.txt")
        current = measure.mean_current(table["time"], column(table, "i(vsupply)"), 100e-9, 200e-9)
        figure(f"trigger_{held}_ua", 1e6 * current)
        currents.append(current)
    figure("standby_ua", 1e6 * max(currents))

    # Wake-up, a pulse with enable falling inside it, then a blocked trigger
    table = read_table(folder / "standby_wake.txt")
    first = WAKE_START + trim.condition("wake_time")
    starts = [first + index * SLOT for index in range(len(WAKE_BITS))]
    t = table["time"]
    energies = measure.slot_energies(t, column(table, "v(rf_out)"), starts, SLOT)
    errors = measure.bit_errors(energies, WAKE_BITS)

    # The enable fall must not shorten the third run window
    windows = measure.high_windows(t, column(table, "v(xcore.run)"), half)
    lengths = [end - start for start, end in windows]
    if len(lengths) != sum(WAKE_BITS):
        errors += 1
    elif lengths[2] < WINDOW_SHARE * lengths[1]:
        errors += 1
    figure("wake_errors", errors)


if __name__ == "__main__":
    main(bench)
