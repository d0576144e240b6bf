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
    peak, _ = measure.valid_peak(table["time"], column(table, "v(rf_out)"),
                                 column(table, "v(xcore.carrier)"), column(table, "v(xcore.run)"),
                                 float(os.environ["SIGNOFF_VDD"]) / 2)
    figure("peak_ghz", 1e-9 * peak)


if __name__ == "__main__":
    main(bench)
