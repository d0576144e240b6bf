# ============================================================================
# post_tune.py    Spectral peaks from the tune deck
# ============================================================================
import os
import sys
from pathlib import Path

from outgap import measure
from outgap.report import figure, main
from outgap.waveform import column, read_table

LEAST_CYCLES = 4


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for range_name in ("short", "long"):
        for tune in ("low", "high"):
            table = read_table(folder / f"tune_{range_name}_{tune}.txt")
            t, rf_out = table["time"], column(table, "v(rf_out)")
            cycles = measure.carrier_cycles(t, rf_out)
            figure(f"cycles_{range_name}_{tune}", cycles)

            # A peak without four cycles is left unprinted, so its row has no value
            if cycles < LEAST_CYCLES:
                print(f"no value: {range_name} range, {tune} tune: {cycles} carrier cycles at "
                      f"rf_out, fewer than {LEAST_CYCLES}", file=sys.stderr)
                continue
            figure(f"peak_{range_name}_{tune}_ghz", 1e-9 * measure.spectral_peak(t, rf_out))


if __name__ == "__main__":
    main(bench)
