# ============================================================================
# startup.py    First full swing of drive at three carrier settings
# ============================================================================
import sys

from outgap import measure, trim
from outgap.report import figure, main
from outgap.spice import BIT_PERIOD, LEAD_IN, Corner, Pins, Run, simulate, trigger_pwl

CARRIERS = [4.0e9, 4.3e9, 4.6e9]
BEFORE = 0.05e-9

# The first one starts from the operating point, the third after 20 ns of
# zeros, both with the DC block discharged. The others follow a one.
PATTERN = [1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1]
CASES = {"idle": (0, 12), "after_one": (1, 13)}


def bench():
    corner = Corner.from_environment()
    half = corner.vdd / 2
    worst, missing = 0.0, False
    known = {}
    for carrier in CARRIERS:
        ring_tune, reached = trim.ring_tune_for(corner, carrier, known)
        tag = f"{carrier / 1e9:.1f}".replace(".", "p")
        figure(f"ring_tune_{tag}_v", ring_tune)
        if not reached:
            print(f"no value: {carrier / 1e9:.1f} GHz is out of the ring's range",
                  file=sys.stderr)
            missing = True
            continue
        run = Run(f"train_{tag}", Pins(ring_tune, corner.vdd),
                  trigger_pwl(PATTERN, corner.vdd), LEAD_IN + len(PATTERN) * BIT_PERIOD,
                  ["v(xcore.drive)", "v(xcore.run)", "v(xcore.run_b)"])
        table = simulate(corner, run)
        t = table["time"]

        # The shortest glitch keeps each burst inside its bit
        for case, slots in CASES.items():
            delays = []
            for slot in slots:
                start = LEAD_IN + slot * BIT_PERIOD
                span = (t >= start - BEFORE) & (t < start + BIT_PERIOD - BEFORE)
                delays.append(measure.startup_time(t[span], table["v(xcore.drive)"][span],
                                                   table["v(xcore.run_b)"][span],
                                                   table["v(xcore.run)"][span], half,
                                                   1 / carrier))
            figure(f"startup_{tag}_{case}_ps", 1e12 * max(delays))
            worst = max(worst, *delays)
    if not missing:
        figure("startup_ps", 1e12 * worst)


if __name__ == "__main__":
    main(bench)
