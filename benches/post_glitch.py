# ============================================================================
# post_glitch.py    Glitch widths from the glitch deck
# ============================================================================
import os
import sys
from pathlib import Path

from outgap import measure
from outgap.report import figure, main
from outgap.waveform import MeasurementError, column, read_table


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    for range_name in ("short", "long"):
        for tune, extreme in (("fast", "min"), ("slow", "max")):
            table = read_table(folder / f"glitch_{range_name}_{tune}.txt")

            # A glitch ended by the trigger window is left unprinted, so its
            # row has no value
            try:
                width = measure.glitch_width(table["time"], column(table, "v(xcore.gate)"),
                                             column(table, "v(xcore.line)"),
                                             column(table, "v(xcore.fire_b)"), half)
            except MeasurementError as error:
                print(f"no value: {range_name} range, {tune} tune: {error}", file=sys.stderr)
                continue
            figure(f"{range_name}_{extreme}_ps", 1e12 * width)


if __name__ == "__main__":
    main(bench)
