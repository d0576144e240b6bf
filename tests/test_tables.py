# ============================================================================
# test_tables.py    Model tables from signals with known answers
# ============================================================================
import numpy as np
import pytest

from outgap import tables
from outgap.waveform import MeasurementError

STEP = 1e-12
VDD = 1.2


def edge(t, at, rising, width=10e-12):
    step = np.clip((t - at) / width + 0.5, 0, 1)
    return step if rising else 1 - step


def square(t, start, frequency, duty, forced_low, rise, fall, delays=()):
    """Trapezoids through half level at each rise and fall, the last fall at
    forced_low when it comes first; delays push single rises late."""
    period = 1 / frequency
    times, levels = [0.0], [0.0]
    rising, index = start, 0
    while rising < forced_low:
        late = rising + dict(delays).get(index, 0.0)
        falling = min(late + duty * period, forced_low)
        times += [late - rise / 2, late + rise / 2, falling - fall / 2, falling + fall / 2]
        levels += [0.0, 1.0, 1.0, 0.0]
        rising += period
        index += 1
    return np.interp(t, times + [t[-1]], levels + [0.0])


def ring_signals(run_fall=1.0e-9, run_rise=2.5e-9, start=1.06e-9, frequency=4.3e9, duty=0.45,
                 forced_low=2.54e-9, rise=20e-12, fall=35e-12, delays=()):
    t = np.arange(0, 4e-9, STEP)
    run_b = VDD * (edge(t, run_fall, False) + edge(t, run_rise, True))
    source = 0.1 + 1.05 * square(t, start, frequency, duty, forced_low, rise, fall, delays)
    return t, source, run_b


# ----------------------------------------------------------------------------
# Ring rows
# ----------------------------------------------------------------------------
def test_ring_row_of_a_known_burst():
    row = tables.ring_row(*ring_signals(), VDD)
    assert row["frequency"] == pytest.approx(4.3e9, rel=2e-3)
    assert row["duty"] == pytest.approx(0.45, abs=0.01)
    assert row["high"] == pytest.approx(1.15, abs=1e-3)
    assert row["low"] == pytest.approx(0.1, abs=1e-3)
    assert row["start"] == pytest.approx(60e-12, abs=2e-12)
    assert row["stop"] == pytest.approx(40e-12, abs=2e-12)
    assert row["rise"] == pytest.approx(20e-12, abs=1e-12)
    assert row["fall"] == pytest.approx(35e-12, abs=1e-12)
    assert row["first"] == pytest.approx(1 / 4.3e9, abs=1e-12)


def test_ring_row_times_neither_the_first_nor_the_last_period():
    """Rises at 1.06 ns and 232.6 ps apart, the seventh (the last before
    run_b rises at 2.5 ns) 30 ps late."""
    row = tables.ring_row(*ring_signals(delays=[(6, 30e-12)]), VDD)
    assert row["frequency"] == pytest.approx(4.3e9, rel=2e-3)
    assert row["first"] == pytest.approx(1 / 4.3e9, abs=1e-12)


def test_ring_row_first_period_from_the_reset():
    stretched = [(index, 25e-12) for index in range(1, 12)]
    row = tables.ring_row(*ring_signals(forced_low=2.6e-9, delays=stretched), VDD)
    assert row["first"] == pytest.approx(1 / 4.3e9 + 25e-12, abs=1e-12)
    assert row["frequency"] == pytest.approx(4.3e9, rel=2e-3)


def test_ring_row_duty_of_a_short_high():
    assert tables.ring_row(*ring_signals(duty=0.3), VDD)["duty"] == pytest.approx(0.3, abs=0.01)


def test_ring_row_needs_four_edges():
    with pytest.raises(MeasurementError, match="carrier edges"):
        tables.ring_row(*ring_signals(run_rise=1.6e-9, forced_low=1.64e-9), VDD)


def test_ring_row_needs_run_b_edges():
    t, source, run_b = ring_signals()
    with pytest.raises(MeasurementError):
        tables.ring_row(t, source, np.full(t.size, VDD), VDD)
    with pytest.raises(MeasurementError):
        tables.ring_row(t, source, VDD * edge(t, 1e-9, False), VDD)


def buffer_parts():
    from outgap import model
    devices = model.Devices(1e-12, 2e-15, 3e-15, 3e-15, gate_volts=np.array([0.0, 0.4, VDD]),
                            switch=np.array([0.0, 0.0, 0.03]), clamp=np.array([0.0, 0.0, 1 / 30]),
                            cap_volts=np.array([0.0, VDD]), switch_input_cap=np.zeros(2),
                            switch_output_cap=np.zeros(2), clamp_cap=np.zeros(2))
    return devices, model.Port(2e-9, 15, 4.3e9, 50)


@pytest.mark.parametrize("pull_up, pull_down, lag", [(80.0, 200.0, 8e-12), (200.0, 80.0, -5e-12)])
def test_buffer_fit_of_a_known_buffer(pull_up, pull_down, lag):
    """Both loaded outputs made by the model's own circuit from a known
    buffer give back its resistances and lag."""
    from outgap import model
    t, source, run_b = ring_signals()
    row = tables.ring_row(t, source, run_b, VDD)
    devices, port = buffer_parts()
    carrier = model.Carrier(**row, pull_up=1.0, pull_down=1.0)
    grid = np.arange(0.0, 3.0e-9, tables.FIT_STEP)
    volts, high = model.source(grid, carrier, 1.0e-9 + row["start"] + lag, 2.5e-9 + row["stop"] + lag)
    resistance = np.where(high, pull_up, pull_down)
    loaded = model.charge(grid, volts, high, pull_up, pull_down, devices.block, 30.0)
    window = model.respond(grid, volts, resistance, np.full(grid.size, VDD), np.zeros(grid.size),
                           devices, port, tables.FIT_STEP)[:, 0]
    found = tables.buffer_fit(grid, loaded, window, row, 1.0e-9, 2.5e-9, devices, port)
    assert found[:2] == pytest.approx((pull_up, pull_down), rel=0.02)
    assert found[2] == pytest.approx(lag, abs=0.5e-12)
    short = grid < 2.6e-9
    with pytest.raises(MeasurementError):
        tables.buffer_fit(grid[short], loaded[short], window[short], row, 1.0e-9, 2.5e-9, devices,
                          port)


# ----------------------------------------------------------------------------
# Glitch entries
# ----------------------------------------------------------------------------
def glitch_signals(stop=3.5e-9):
    t = np.arange(0, stop, STEP)
    gate = VDD * np.minimum(edge(t, 1.7e-9, True, 100e-12), edge(t, 2.15e-9, False, 100e-12))
    gate_b = VDD - gate
    run_b = VDD * (edge(t, 1.15e-9, False) + edge(t, 2.4e-9, True))
    return t, gate, gate_b, run_b


def test_glitch_entry_from_the_trigger_fall():
    entry = tables.glitch_entry(*glitch_signals(), 1e-9, 0.9, 1, VDD)
    assert entry.previous == 1
    assert entry.run_b_fall == pytest.approx(0.15e-9, abs=1e-12)
    assert entry.run_b_rise == pytest.approx(1.4e-9, abs=1e-12)
    assert entry.time[0] == 0.0
    high = entry.time[entry.gate > VDD / 2]
    assert high[0] == pytest.approx(0.7e-9, abs=2e-12)
    assert high[-1] == pytest.approx(1.15e-9, abs=2e-12)
    assert entry.glitch_tune == 0.9


def test_glitch_entry_skips_the_previous_window_s_end():
    """run_b rises just after the trigger falls, as the previous window
    closes at ss_hot, and then falls and rises for this slot."""
    t, gate, gate_b, run_b = glitch_signals()
    run_b = VDD * (edge(t, 0.9e-9, False) + edge(t, 1.005e-9, True) - 1
                   + edge(t, 1.15e-9, False) + edge(t, 2.4e-9, True))
    entry = tables.glitch_entry(t, gate, gate_b, run_b, 1e-9, 0.9, 0, VDD)
    assert entry.run_b_fall == pytest.approx(0.15e-9, rel=0, abs=1e-12)
    assert entry.run_b_rise == pytest.approx(1.4e-9, rel=0, abs=1e-12)


def test_glitch_entry_needs_a_whole_slot():
    with pytest.raises(MeasurementError):
        tables.glitch_entry(*glitch_signals(stop=2.5e-9), 1e-9, 0.9, 0, VDD)


def test_tune_for_width_in_the_logarithm():
    """Widths halve every 0.2 V, so 450 ps sits at the geometric point."""
    widths = {0.6: None, 0.7: 1200e-12, 0.9: 600e-12, 1.1: 300e-12}
    expected = 0.7 + 0.2 * np.log(1200 / 450) / np.log(2)
    assert tables.tune_for_width(widths, 450e-12) == pytest.approx(expected, abs=1e-4)
    assert tables.tune_for_width(widths, 600e-12) == pytest.approx(0.9, abs=1e-4)


@pytest.mark.parametrize("widths, target", [
    ({0.7: 300e-12, 0.9: 600e-12}, 450e-12),
    ({0.7: 900e-12, 0.8: 300e-12, 0.9: 400e-12}, 600e-12),
    ({0.7: 600e-12, 0.9: 300e-12}, 700e-12),
    ({0.7: 600e-12, 0.9: None}, 450e-12),
    ({0.7: 600e-12, 0.8: 600e-12, 0.9: 300e-12}, 450e-12),
])
def test_tune_for_width_refuses(widths, target):
    with pytest.raises(MeasurementError):
        tables.tune_for_width(widths, target)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
NETLIST = """.subckt outgap a b
XF10 rf_out gate xatten_sw_in vss sg13_lv_nmos w=3.2e-05 l=0.13u ng=16
XF38 vss gate_b xatten_sw_in vss sg13_lv_nmos w=3e-05 l=0.13u ng=15
XF13 drive xbuffer_mid vss vss sg13_lv_nmos w=1.2e-05 l=0.13u ng=6
XF18 drive xbuffer_mid vdd vdd sg13_lv_pmos w=3.2e-05 l=0.13u ng=16
XF52 vdd carrier xbuffer_mid vdd sg13_lv_pmos w=1.6e-05 l=0.13u ng=8
X321 xatten_sw_in drive cap_cmim l=25.8u w=25.8u
Cw1 drive vss 1.0e-14
Cw2 drive xatten_sw_in 2.0e-15
Cw3 rf_out xatten_sw_in 4.0e-15
Cw4 vdd xatten_sw_in 3f
.ends outgap
"""


def test_find_device_by_gate_and_channel():
    assert tables.find_device(NETLIST, "sg13_lv_nmos", "gate", ("sw_in", "rf_out")).startswith("w=3.2e-05")
    assert tables.find_device(NETLIST, "sg13_lv_nmos", "gate_b", ("sw_in", "vss")).startswith("w=3e-05")
    assert tables.find_device(NETLIST, "sg13_lv_pmos", "mid", ("drive", "vdd")).startswith("w=3.2e-05")
    assert tables.find_capacitor(NETLIST, "sw_in", "drive") == "l=25.8u w=25.8u"


def test_find_device_passes_over_other_models_and_like_names():
    decoys = ("XF90 rf_out gate xatten_sw_in vdd sg13_lv_pmos w=9u l=0.13u ng=1\n"
              "XF91 rf_out xglitch_notgate xatten_sw_in vss sg13_lv_nmos w=9u l=0.13u ng=1\n"
              "XF92 rf_out gate xatten_nsw_in vss sg13_lv_nmos w=9u l=0.13u ng=1\n")
    text = NETLIST.replace(".ends", decoys + ".ends")
    assert tables.find_device(text, "sg13_lv_nmos", "gate", ("sw_in", "rf_out")).startswith("w=3.2e-05")


def test_find_device_in_a_hierarchical_netlist():
    text = "Xswitch     sw_in  gate   rf_out vss  sg13_lv_nmos w=32u l=0.13u ng=16   $ 30 ohm\n"
    assert tables.find_device(text, "sg13_lv_nmos", "gate", ("sw_in", "rf_out")) == "w=32u l=0.13u ng=16"


def test_find_device_wants_exactly_one():
    with pytest.raises(MeasurementError):
        tables.find_device(NETLIST, "sg13_lv_nmos", "gate", ("sw_in", "vss"))
    with pytest.raises(MeasurementError):
        tables.find_device(NETLIST + NETLIST, "sg13_lv_nmos", "gate", ("sw_in", "rf_out"))


def test_wire_capacitance():
    nets = ("drive", "sw_in", "rf_out")
    assert tables.wire_capacitance(NETLIST, "drive", nets) == pytest.approx(10e-15, rel=1e-4, abs=0)
    assert tables.wire_capacitance(NETLIST, "sw_in", nets) == pytest.approx(3e-15, rel=1e-6, abs=0)
    assert tables.coupling(NETLIST, "drive", "sw_in") == pytest.approx(2e-15, rel=1e-6, abs=0)


def write_results(folder, ac=True, dc=True, output=True, gate_caps=True):
    outfile = folder / "devices"
    if dc:
        gate = np.arange(0, 1.21, 0.01)
        lines = [" v-sweep i(Vsd) i(Vcd)"]
        for volts in gate:
            lines.append(f" {volts:.4e} {-0.025 * 0.03 * volts:.6e} {-0.025 * 0.02 * volts:.6e}")
        (folder / "devices.dc").write_text("\n".join(lines) + "\n")
    if ac:
        text = "block = -2.7e-02\ninput = -8.1e-04\n"
        if output:
            text += "output = -2.7e-04\n"
        (folder / "devices.ac").write_text(text)
    if gate_caps:
        omega = 2 * np.pi * tables.TABLE_FREQUENCY
        rows = [f"{volts:.2f} {omega * 10e-15:.5e} {omega * 12e-15:.5e} {omega * 8e-15:.5e}"
                for volts in (0.0, 0.6, 1.2)]
        (folder / "devices.gate").write_text("\n".join(rows) + "\n")
    return outfile


def test_read_devices(tmp_path):
    devices = tables.read_devices(write_results(tmp_path), NETLIST)
    omega = 2 * np.pi * tables.TABLE_FREQUENCY
    assert devices.block == pytest.approx(2.7e-2 / omega + 2e-15, rel=1e-6, abs=0)
    assert devices.drive_cap == pytest.approx(10e-15, rel=1e-4, abs=0)
    assert devices.input_cap == pytest.approx(8.1e-4 / omega + 3e-15, rel=1e-6, abs=0)
    assert devices.output_cap == pytest.approx(2.7e-4 / omega, rel=1e-6, abs=0)
    assert devices.conductance(devices.switch, 1.0) == pytest.approx(0.03)
    assert devices.conductance(devices.clamp, 0.5) == pytest.approx(0.01)
    assert devices.switch_input_cap[1] == pytest.approx(10e-15, rel=1e-4, abs=0)
    assert devices.switch_output_cap[1] == pytest.approx(12e-15, rel=1e-4, abs=0)
    assert devices.clamp_cap[2] == pytest.approx(8e-15, rel=1e-4, abs=0)
    assert devices.gate_charge(devices.switch_output_cap, 1.2) == pytest.approx(12e-15 * 1.2, rel=1e-4, abs=0)


def test_read_devices_needs_two_gate_rows(tmp_path):
    outfile = write_results(tmp_path)
    first = (tmp_path / "devices.gate").read_text().splitlines()[0]
    (tmp_path / "devices.gate").write_text(first + "\n")
    with pytest.raises(MeasurementError, match="four columns"):
        tables.read_devices(outfile, NETLIST)


@pytest.mark.parametrize("missing", ["ac", "dc", "output", "gate_caps"])
def test_read_devices_fails_on_missing_results(tmp_path, missing):
    outfile = write_results(tmp_path, **{missing: False})
    with pytest.raises(MeasurementError):
        tables.read_devices(outfile, NETLIST)
