# ============================================================================
# post_spread.py    Spectral peak from the spread deck
# ============================================================================
import os
from pathlib import Path

from outgap import measure
from outgap.report import figure, main
from outgap.waveform import column, read_table


def bench():
    table = read_table(Path(os.environ["SIGNOFF_DIR"]) / "spread.txt")
    figure("peak_ghz", 1e-9 * measure.spectral_peak(table["time"], column(table, "v(rf_out)")))


if __name__ == "__main__":
    main(bench)
