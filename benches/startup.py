# ============================================================================
# startup.py    First full swing of drive at three carrier settings
# ============================================================================
from outgap import measure, trim
from outgap.report import figure, main
from outgap.spice import BIT_PERIOD, LEAD_IN, Corner, Pins, Run, simulate, trigger_pwl

CARRIERS = [4.0e9, 4.3e9, 4.6e9]
PULSES = 3


def bench():
    corner = Corner.from_environment()
    half = corner.vdd / 2
    worst = 0.0
    known = {}
    for carrier in CARRIERS:
        ring_tune = trim.ring_tune_for(corner, carrier, known)
        tag = f"{carrier / 1e9:.1f}ghz"
        figure(f"ring_tune_{tag.replace('.', 'p')}_v", ring_tune)
        run = Run(f"train_{tag}", Pins(ring_tune, trim.tune_floor()),
                  trigger_pwl([1] * PULSES, corner.vdd),
                  LEAD_IN + PULSES * BIT_PERIOD,
                  ["v(xcore.drive)", "v(xcore.run)", "v(xcore.gate)"])
        table = simulate(corner, run)
        t = table["time"]

        # The first pulse starts from the operating point, so it is left out
        for pulse in range(1, PULSES):
            start = LEAD_IN + pulse * BIT_PERIOD - 0.2e-9
            span = (t >= start) & (t < start + BIT_PERIOD)
            delay = measure.startup_time(t[span], table["v(xcore.drive)"][span],
                                         table["v(xcore.run)"][span], table["v(xcore.gate)"][span],
                                         half)
            worst = max(worst, delay)
    figure("startup_ps", 1e12 * worst)


if __name__ == "__main__":
    main(bench)
