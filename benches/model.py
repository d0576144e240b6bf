# ============================================================================
# model.py    Model tables, OOK spectrum and agreement with transistors
# ============================================================================
import json
import sys

import numpy as np

from outgap import measure, model, tables, trim
from outgap.report import figure, main
from outgap.spice import (BIT_PERIOD, LEAD_IN, Corner, Pins, Run, simulate, trigger_pwl)
from outgap.waveform import MeasurementError

CARRIER = 4.3e9
GLITCHES = (450e-12, 600e-12)
RING_ROWS = 5
EXTRA_ROWS = 3
TUNE_ROWS = 3
TUNE_TOLERANCE = 0.003
SHORT_ROWS = 5
LONG_ROWS = 4
OOK_BITS = 1 << 15
OOK_SEED = 1
PAIR = [0, 1, 1]
PLOT_BAND = 10e9
LINE_SPAN = 20e9
ENTRY_LEAD = 0.1e-9

# The pre-roll delays the glitch by about 0.8 ns at tt, so the window of the
# floor setting closes near 3.3 ns
RING_STOP = 4.2e-9


# ----------------------------------------------------------------------------
# Ring table
# ----------------------------------------------------------------------------
def ring_run(corner, ring_tune, devices, port):
    """A burst of the core, then the buffer's output stage driven by its
    middle node: open, for the source, and loaded as in the pre-roll and as
    in the window, for the pull-up and pull-down resistances and the lag of
    the loaded edges, which start and stop then include."""
    mid = tables.inner_probe(corner, "buffer", "mid")
    name = f"ring_{ring_tune:.4f}"
    run = Run(name, Pins(ring_tune, trim.glitch_floor()),
              trigger_pwl([1], corner.vdd, low=1.5e-9), RING_STOP, [mid, "v(xcore.run_b)"])
    table = simulate(corner, run)
    time, open_circuit, loaded, window = tables.run_buffer(corner, f"{name}/buffer",
                                                           table["time"], table[mid], port)
    run_b = np.interp(time, table["time"], table["v(xcore.run_b)"])
    row = tables.ring_row(time, open_circuit, run_b, corner.vdd)
    run_b_fall = measure.crossings(time, run_b, corner.vdd / 2, "fall")[0]
    run_b_rise = measure.crossings(time, run_b, corner.vdd / 2, "rise")[-1]
    row["pull_up"], row["pull_down"], lag = tables.buffer_fit(time, loaded, window, row, run_b_fall,
                                                               run_b_rise, devices, port)
    row["start"] += lag
    row["stop"] += lag
    return row


def ring_table(corner, devices, port):
    """Rows over the pin's range, then rows at the 4.3 GHz setting. A
    setting whose burst is too short to time has no row; where 4.3 GHz lies
    under the lowest timed row, rows are added halfway towards the highest
    untimed one."""
    rows, untimed = {}, []

    def add(ring_tune):
        ring_tune = round(float(ring_tune), 4)
        try:
            rows[ring_tune] = ring_run(corner, ring_tune, devices, port)
        except MeasurementError as error:
            untimed.append(ring_tune)
            print(f"no ring row at {ring_tune:.3f} V: {error}", file=sys.stderr)

    def table():
        volts = sorted(rows)
        return model.RingTable(volts, **{name: [rows[v][name] for v in volts]
                                         for name in model.RingTable.FIELDS})

    for ring_tune in np.linspace(trim.ring_floor(), corner.vdd, RING_ROWS):
        add(ring_tune)
    for _ in range(EXTRA_ROWS):
        lowest = min(rows, default=None)
        if lowest is None or rows[lowest]["frequency"] <= CARRIER or not untimed:
            break
        below = [volts for volts in untimed if volts < lowest]
        if not below:
            break
        add(0.5 * (max(below) + lowest))

    # The carrier is curved in ring_tune, so rows are added at the setting
    # that the table gives until one lies on the target
    for _ in range(TUNE_ROWS):
        guess = round(table().tune_for(CARRIER), 4)
        if guess in rows:
            break
        add(guess)
        if guess in rows and abs(rows[guess]["frequency"] / CARRIER - 1) < TUNE_TOLERANCE:
            break
    return table(), rows


# ----------------------------------------------------------------------------
# Glitch table
# ----------------------------------------------------------------------------
def glitch_widths(corner, ring_tune, long_range, count):
    widths = {}
    for glitch_tune in np.linspace(trim.glitch_floor(), corner.vdd, count):
        volts = round(float(glitch_tune), 4)
        try:
            widths[volts] = trim.glitch_width(corner, volts, long_range, ring_tune)
        except MeasurementError as error:
            widths[volts] = None
            print(f"no glitch width at {volts:.3f} V: {error}", file=sys.stderr)
    return widths


# ----------------------------------------------------------------------------
# Transistor pulses
# ----------------------------------------------------------------------------
def transistor_pair(corner, pins):
    """A zero, a one and a one on the core: the glitch entries of both ones,
    their widths, and their pulses."""
    probes = ["v(rf_out)", "v(xcore.gate)", "v(xcore.gate_b)", "v(xcore.run_b)",
              "v(xcore.line)", "v(xcore.fire_b)"]
    run = Run(f"pair_{pins.glitch_tune:.4f}", pins, trigger_pwl(PAIR, corner.vdd),
              LEAD_IN + len(PAIR) * BIT_PERIOD + tables.OVERRUN + 0.1e-9, probes)
    table = simulate(corner, run)
    t = table["time"]
    entries, widths = [], []
    for index, bit in enumerate(PAIR):
        if not bit:
            continue
        fall = LEAD_IN + index * BIT_PERIOD
        previous = PAIR[index - 1] if index else 0
        after = t >= fall
        widths.append(measure.glitch_width(t[after], table["v(xcore.gate)"][after],
                                           table["v(xcore.line)"][after],
                                           table["v(xcore.fire_b)"][after], corner.vdd / 2))
        entries.append(tables.glitch_entry(t, table["v(xcore.gate)"], table["v(xcore.gate_b)"],
                                           table["v(xcore.run_b)"], fall, pins.glitch_tune,
                                           previous, corner.vdd))
    return entries, widths, slots(t, table["v(rf_out)"], LEAD_IN)


def slots(time, values, origin):
    """(time from the slot's start, values) of every one of PAIR."""
    found = []
    for index, bit in enumerate(PAIR):
        if bit:
            start = origin + index * BIT_PERIOD
            inside = (time >= start) & (time <= start + BIT_PERIOD)
            found.append((time[inside] - start, values[inside]))
    return found


def model_pair(carrier, glitches, glitch_tune, devices, port):
    time, states = model.pattern_response(PAIR, carrier, glitches, glitch_tune, devices, port)
    return slots(time, states[:, 2], 0.0)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
FIGURES = {}


def show(name, value):
    FIGURES[name] = float(value)
    figure(name, value)


def bench():
    corner = Corner.from_environment()
    port = model.Port(trim.condition("port_l"), trim.condition("port_q"),
                      trim.condition("port_f0"), trim.condition("port_ohm"))
    devices = tables.run_devices(corner)
    show("block_pf", 1e12 * devices.block)

    ring, ring_rows = ring_table(corner, devices, port)
    ring_tune = ring.tune_for(CARRIER)
    carrier = ring.at(ring_tune)
    show("ring_tune_v", ring_tune)
    show("carrier_ghz", 1e-9 * carrier.frequency)
    show("duty", carrier.duty)
    show("pull_up_ohm", carrier.pull_up)
    show("pull_down_ohm", carrier.pull_down)

    short = glitch_widths(corner, ring_tune, False, SHORT_ROWS)
    long = glitch_widths(corner, ring_tune, True, LONG_ROWS)
    settings = []
    for target in GLITCHES:
        volts = tables.tune_for_width(short, target)
        short[volts] = trim.glitch_width(corner, volts, False, ring_tune)
        settings.append(tables.tune_for_width(short, target))
    rejections, pairs, spectra = [], {}, {}
    bits = model.random_bits(OOK_BITS, OOK_SEED)
    for target, volts in zip(GLITCHES, settings):
        label = f"{target * 1e12:.0f}"
        entries, widths, transistor = transistor_pair(corner, Pins(ring_tune, volts))
        glitches = model.GlitchTable(entries)
        show(f"glitch_tune_{label}_v", volts)
        show(f"glitch_{label}_ps", 1e12 * widths[0])
        show(f"glitch_{label}_after_one_ps", 1e12 * widths[1])
        rows = model.segments(carrier, glitches, volts, devices, port)
        frequency, bands = model.density(model.train(rows, bits), model.SAMPLE)
        rejection = model.rejection_db(frequency, bands)
        show(f"ook_rejection_{label}_db", rejection)
        rejections.append(rejection)
        spectra[label] = (frequency, bands)
        pairs[label] = (transistor, model_pair(carrier, glitches, volts, devices, port))
    show("ook_rejection_db", model.worst(rejections, lowest=True))

    # Agreement with the transistors
    lowband_errors = []
    for label, (transistor, modelled) in pairs.items():
        for name, (t_time, t_values), (m_time, m_values) in zip(("after_zero", "after_one"),
                                                                transistor, modelled):
            t_low = model.lowband_db(t_time, t_values)
            m_low = model.lowband_db(m_time, m_values)
            show(f"lowband_{name}_{label}_transistor_db", t_low)
            show(f"lowband_{name}_{label}_model_db", m_low)
            lowband_errors.append(abs(m_low - t_low))
    show("lowband_error_db", model.worst(lowband_errors, lowest=False))

    # Lines of the train under 2 GHz, which set the OOK row, and pulse energy
    rejections, line_errors, energy_errors = [], [], []
    for label, (transistor, modelled) in pairs.items():
        for name, (t_time, t_values), (m_time, m_values) in zip(("after_zero", "after_one"),
                                                                transistor, modelled):
            t_lines = measure.line_rejection_db(*measure.lines(t_time, t_values, 0.0, BIT_PERIOD,
                                                               LINE_SPAN))
            m_lines = measure.line_rejection_db(*measure.lines(m_time, m_values, 0.0, BIT_PERIOD,
                                                               LINE_SPAN))
            show(f"lines_{name}_{label}_transistor_db", t_lines)
            show(f"lines_{name}_{label}_model_db", m_lines)
            rejections.append(t_lines)
            line_errors.append(abs(m_lines - t_lines))
            t_energy = measure.pulse_energy(t_time, t_values, port.ohm)
            m_energy = measure.pulse_energy(m_time, m_values, port.ohm)
            show(f"energy_{name}_{label}_transistor_fj", 1e15 * t_energy)
            show(f"energy_{name}_{label}_model_fj", 1e15 * m_energy)
            energy_errors.append(100 * (m_energy - t_energy) / t_energy)
    show("lines_transistor_db", model.worst(rejections, lowest=True))
    show("lines_error_db", model.worst(line_errors, lowest=False))
    show("energy_error_pct", model.worst_signed(energy_errors))

    (t_time, t_values), _ = pairs["450"][0]
    (m_time, m_values), _ = pairs["450"][1]
    bw_transistor = measure.bandwidth(t_time, t_values)
    bw_model = measure.bandwidth(m_time, m_values)
    show("bw_transistor_ghz", 1e-9 * bw_transistor)
    show("bw_model_ghz", 1e-9 * bw_model)
    show("bw_error_pct", 100 * abs(bw_model - bw_transistor) / bw_transistor)

    amplitude, centre, tau, fit_error = model.envelope_fit(m_time, m_values)
    show("tau_ps", 1e12 * tau)
    show("fit_error_pct", fit_error)

    from outgap import jitter
    show("jitter_fs", jitter.jitter_fs(corner, Pins(ring_tune, settings[0])))

    record(corner, ring_rows, short, long, pairs["450"], ring_tune, settings[0], spectra["450"])


def record(corner, ring_rows, short, long, pair, ring_tune, glitch_tune, spectrum):
    """The tables, the 450 ps pulse and its spectrum, for the datasheet's
    plots."""
    volts = sorted(ring_rows)
    (t_time, t_values), _ = pair[0]
    (m_time, m_values), _ = pair[1]
    frequency, bands = spectrum
    shown = frequency <= PLOT_BAND
    data = {
        "corner": corner.name, "vdd": corner.vdd,
        "ring": {"ring_tune_v": volts,
                 "carrier_ghz": [1e-9 * ring_rows[v]["frequency"] for v in volts],
                 "duty": [ring_rows[v]["duty"] for v in volts],
                 "high_v": [ring_rows[v]["high"] for v in volts],
                 "low_v": [ring_rows[v]["low"] for v in volts],
                 "start_ps": [1e12 * ring_rows[v]["start"] for v in volts],
                 "pull_up_ohm": [ring_rows[v]["pull_up"] for v in volts],
                 "pull_down_ohm": [ring_rows[v]["pull_down"] for v in volts]},
        "glitch": {name: {"glitch_tune_v": sorted(widths),
                          "width_ps": [None if widths[v] is None else 1e12 * widths[v]
                                       for v in sorted(widths)]}
                   for name, widths in (("short", short), ("long", long))},
        "pulse": {"time_ns": list(1e9 * m_time[::10]), "model_v": list(m_values[::10]),
                  "transistor_time_ns": list(1e9 * t_time), "transistor_v": list(t_values),
                  "ring_tune_v": ring_tune, "glitch_tune_v": glitch_tune},
        "spectrum": {"freq_ghz": list(1e-9 * frequency[shown]),
                     "density_dbm_mhz": list(model.dbm(bands[shown])), "glitch_ps": 450},
        "figures": FIGURES,
    }
    (corner.folder / "model.json").write_text(json.dumps(data))


if __name__ == "__main__":
    main(bench)
