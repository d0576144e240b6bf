# ============================================================================
# tables.py    Model tables from core and device runs
# ============================================================================
import re
from pathlib import Path

import numpy as np
from scipy import optimize

from outgap import measure
from outgap.model import BIT_PERIOD, Carrier, Devices, Glitch, charge, respond, source
from outgap.spice import run_deck
from outgap.waveform import MeasurementError, read_table

LEAST_EDGES = 4
SETTLE_PERIODS = 2
ENTRY_STEP = 1e-12

# At ss_hot a 600 ps glitch keeps run high until just after the next
# trigger fall, so an entry runs on past its slot
OVERRUN = 0.3e-9
SWEEP_STEP = 0.01
TABLE_FREQUENCY = 4.3e9
CHANNEL_VOLTS = 0.025
PWL_POINTS = 4000
FIT_STEP = 0.5e-12
GATE_POINTS = 7
FIT_TAIL = 0.3e-9


# ----------------------------------------------------------------------------
# Ring rows
# ----------------------------------------------------------------------------
def ring_row(t, source, run_b, vdd):
    """Carrier of one burst at the buffer's open-circuit output: frequency,
    duty, settled levels, edge times, and the delays from run_b's fall to
    the first rise and from run_b's rise to the last fall."""
    half = vdd / 2
    run_falls = measure.crossings(t, run_b, half, "fall")
    if run_falls.size == 0:
        raise MeasurementError("run_b never falls")
    run_rises = measure.crossings(t, run_b, half, "rise")
    run_rises = run_rises[run_rises > run_falls[0]]
    if run_rises.size == 0:
        raise MeasurementError("run_b never rises after its fall")
    begin, end = run_falls[0], run_rises[0]

    rises = measure.crossings(t, source, half, "rise")
    falls = measure.crossings(t, source, half, "fall")
    rises = rises[rises > begin]
    falls = falls[falls > begin]
    burst = rises[rises < end]
    if burst.size < LEAST_EDGES:
        raise MeasurementError(f"{burst.size} carrier edges while run is high, "
                               f"{LEAST_EDGES} needed")
    if falls.size == 0:
        raise MeasurementError("the carrier never falls")
    # The first period starts from the reset and the last can stretch as run
    # falls, so neither is timed
    period = (burst[-2] - burst[1]) / (burst.size - 3)

    highs = []
    for rise in burst[1:-1]:
        fall = falls[falls > rise]
        if fall.size and fall[0] < rise + period:
            highs.append(fall[0] - rise)
    if not highs:
        raise MeasurementError("no whole carrier period to take the duty from")

    settled = burst[burst >= burst[0] + SETTLE_PERIODS * period]
    cycles = [(t >= edge) & (t < edge + period) for edge in settled[:-1]]
    if not cycles:
        raise MeasurementError("the burst is too short to settle")
    high = float(np.mean([source[cycle].max() for cycle in cycles]))
    low = float(np.mean([source[cycle].min() for cycle in cycles]))
    return {"frequency": 1 / period, "duty": float(np.mean(highs)) / period,
            "high": high, "low": low, "start": burst[0] - begin, "stop": falls[-1] - end,
            "first": burst[1] - burst[0],
            "rise": edge_time(t, source, low, high, "rise", burst[0], burst[-1]),
            "fall": edge_time(t, source, low, high, "fall", burst[0], burst[-1])}


def buffer_fit(t, loaded, window, row, run_b_fall, run_b_rise, devices, port, step=FIT_STEP):
    """Pull-up and pull-down resistances of the buffer's output, and the lag
    of its loaded edges behind the open ones, that best give both loaded
    outputs with the row's source: the pre-roll's (the DC block into the
    clamp, held on) and the window's (the DC block, the switch held on and
    the port), over the burst and its tail."""
    carrier = Carrier(**row, pull_up=1.0, pull_down=1.0)
    end = run_b_rise + row["stop"] + FIT_TAIL
    if t[0] > run_b_fall or t[-1] < end:
        raise MeasurementError("the loaded runs do not hold the burst and its tail")
    time = np.arange(run_b_fall, end, step)
    pre_roll = np.interp(time, t, loaded)
    opened = np.interp(time, t, window)
    clamp = 1 / devices.conductance(devices.clamp, devices.gate_volts[-1])
    gate = np.full(time.size, devices.gate_volts[-1])

    def error(values):
        up, down = np.exp(values[:2])
        lag = values[2] * 1e-12
        volts, high = source(time, carrier, run_b_fall + row["start"] + lag,
                             run_b_rise + row["stop"] + lag)
        first = charge(time, volts, high, up, down, devices.block, clamp) - pre_roll
        states = respond(time - time[0], volts, np.where(high, up, down), gate, np.zeros(time.size),
                         devices, port, step)
        return np.concatenate((first, states[:, 0] - opened))

    fit = optimize.least_squares(error, [np.log(100.0), np.log(100.0), 0.0],
                                 bounds=([np.log(1.0), np.log(1.0), -50.0],
                                         [np.log(1e5), np.log(1e5), 50.0]))
    if not fit.success:
        raise MeasurementError(f"the buffer's fit failed: {fit.message}")
    up, down = np.exp(fit.x[:2])
    return float(up), float(down), float(fit.x[2] * 1e-12)


def buffer_deck(text, header, vdd, time, mid, outfile, port, points=PWL_POINTS):
    """The buffer's output stage as the netlist draws it, driven by the
    middle node of a core run: open, loaded as in the pre-roll by the DC
    block and the clamp, held on, and loaded as in the window by the DC
    block, the switch, held on, and the port."""
    up = find_device(text, "sg13_lv_pmos", "mid", ("drive", "vdd"))
    down = find_device(text, "sg13_lv_nmos", "mid", ("drive", "vss"))
    block = find_capacitor(text, "sw_in", "drive")
    clamp = find_device(text, "sg13_lv_nmos", "gate_b", ("sw_in", "vss"))
    switch = find_device(text, "sg13_lv_nmos", "gate", ("sw_in", "rf_out"))
    stride = max(1, len(time) // points)
    pwl = " ".join(f"{a:.6e} {b:.5f}" for a, b in zip(time[::stride], mid[::stride]))
    return f"""* outgap model buffer
.include {header}
Vsupply    vdd    0     {vdd}
Vmid       mid    0     PWL({pwl})
Xopenup    open   mid   vdd  vdd  sg13_lv_pmos {up}
Xopendown  open   mid   0    0    sg13_lv_nmos {down}
Xloadup    load   mid   vdd  vdd  sg13_lv_pmos {up}
Xloaddown  load   mid   0    0    sg13_lv_nmos {down}
Xblock     far    load  cap_cmim {block}
Xclamp     far    vdd   0    0    sg13_lv_nmos {clamp}
Xwindowup  window mid   vdd  vdd  sg13_lv_pmos {up}
Xwindowdn  window mid   0    0    sg13_lv_nmos {down}
Xwblock    wfar   window cap_cmim {block}
Xwswitch   wfar   vdd   wout 0    sg13_lv_nmos {switch}
Lwport     wout   wloss {port.henry}
Rwloss     wloss  0     {port.loss}
Rwport     wout   0     {port.ohm}
.control
set wr_vecnames
set wr_singlescale
tran {ENTRY_STEP} {time[-1]:.6e}
wrdata {outfile} v(open) v(load) v(window)
.endc
.end
"""


def edge_time(t, y, low, high, direction, begin, end):
    """Mean 20 to 80% transition time of y's edges between its levels in one
    direction between begin and end, stretched to the whole edge."""
    first, last = (0.2, 0.8) if direction == "rise" else (0.8, 0.2)
    starts = measure.crossings(t, y, low + first * (high - low), direction)
    ends = measure.crossings(t, y, low + last * (high - low), direction)
    times = []
    for start in starts[(starts >= begin) & (starts <= end)]:
        later = ends[ends > start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise MeasurementError(f"no whole {direction} edge to time")
    return float(np.mean(times)) / 0.6


# ----------------------------------------------------------------------------
# Glitch entries
# ----------------------------------------------------------------------------
def glitch_entry(t, gate, gate_b, run_b, fall, glitch_tune, previous, vdd):
    """Gate, clamp drive and run_b's edges over one slot of a core run, from
    the trigger's fall."""
    grid = np.arange(0.0, BIT_PERIOD + OVERRUN, ENTRY_STEP)
    if t[0] > fall or t[-1] < fall + grid[-1]:
        raise MeasurementError("the run does not hold a whole slot after the trigger's fall")
    local = t - fall
    run_falls = measure.crossings(local, run_b, vdd / 2, "fall")
    run_falls = run_falls[run_falls >= 0]
    if run_falls.size == 0:
        raise MeasurementError("run_b never falls in the slot")
    run_rises = measure.crossings(local, run_b, vdd / 2, "rise")
    run_rises = run_rises[(run_rises > run_falls[0]) & (run_rises < grid[-1])]
    if run_rises.size == 0:
        raise MeasurementError("run_b never rises in the slot or soon after")
    return Glitch(glitch_tune, previous, grid, np.interp(grid, local, gate),
                  np.interp(grid, local, gate_b), float(run_falls[0]), float(run_rises[0]))


def tune_for_width(widths, target):
    """glitch_tune of a width, interpolated in the logarithm of the width
    over the settings that gave one."""
    volts = np.array(sorted(v for v, width in widths.items() if width is not None))
    if volts.size < 2:
        raise MeasurementError("fewer than two glitch settings with a width")
    logs = np.log([widths[v] for v in volts])
    if np.any(np.diff(logs) >= 0):
        raise MeasurementError("the glitch does not shorten as glitch_tune rises")
    if not logs[-1] <= np.log(target) <= logs[0]:
        raise MeasurementError(f"{target * 1e12:.0f} ps lies outside the glitch table")
    return round(float(np.interp(np.log(target), logs[::-1], volts[::-1])), 4)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def _nets_match(net, name):
    return net == name or net.endswith("_" + name) or net.endswith("." + name)


def find_device(text, kind, gate, channel):
    """The one device line of a netlist with this model, gate net and pair
    of channel nets. Nets match by name or by a flattened name ending in
    it (xatten_sw_in for sw_in)."""
    found = []
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] != kind:
            continue
        drain, gate_net, source = fields[1], fields[2], fields[3]
        if not _nets_match(gate_net, gate):
            continue
        first, second = channel
        if ((_nets_match(drain, first) and _nets_match(source, second))
                or (_nets_match(drain, second) and _nets_match(source, first))):
            found.append(fields)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} {kind} devices with gate {gate} between "
                               f"{channel[0]} and {channel[1]}, one expected")
    return " ".join(found[0][6:])


def find_capacitor(text, first, second):
    found = []
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if len(fields) >= 4 and fields[0].upper().startswith("X") and fields[3] == "cap_cmim":
            if {_nets_match(fields[1], first) or _nets_match(fields[1], second),
                    _nets_match(fields[2], first) or _nets_match(fields[2], second)} == {True}:
                found.append(fields)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} MIM capacitors between {first} and {second}, "
                               "one expected")
    return " ".join(found[0][4:])


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _number(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text.lower())
    if not match:
        raise MeasurementError(f"{text!r} is not a capacitance")
    return float(match.group(1)) * SI.get(match.group(2), 1.0)


def wire_capacitance(text, net, others):
    """Capacitance of the wire lines on net to every net but others."""
    total = 0.0
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C") or len(fields) < 4:
            continue
        ends = fields[1:3]
        mine = [end for end in ends if _nets_match(end, net)]
        if len(mine) != 1:
            continue
        other = ends[1] if mine[0] == ends[0] else ends[0]
        if any(_nets_match(other, name) for name in others):
            continue
        total += _number(fields[3])
    return total


def device_deck(text, header, vdd, outfile):
    """A deck of the DC block, the switch and the clamp as the netlist
    draws them: conductance against gate voltage, the node capacitances at
    the table frequency, and the capacitance from each gate to its channel's
    terminals against gate voltage."""
    switch = find_device(text, "sg13_lv_nmos", "gate", ("sw_in", "rf_out"))
    clamp = find_device(text, "sg13_lv_nmos", "gate_b", ("sw_in", "vss"))
    block = find_capacitor(text, "sw_in", "drive")
    return f"""* outgap model devices
.include {header}
Vgate    gate    0     0
Vsd      sd      0     {CHANNEL_VOLTS}
Vcd      cd      0     {CHANNEL_VOLTS}
Xswitch  sd      gate  0    0    sg13_lv_nmos {switch}
Xclamp   cd      gate  0    0    sg13_lv_nmos {clamp}

Vblock   bt      0     dc 0 ac 1
Xblock   0       bt    cap_cmim {block}
Vinput   it      0     dc 0 ac 1
Xiswitch it      0     ifar 0    sg13_lv_nmos {switch}
Xiclamp  it      0     0    0    sg13_lv_nmos {clamp}
Vfar     ifar    0     0
Voutput  ot      0     dc 0 ac 1
Xoswitch ot      0     ofar 0    sg13_lv_nmos {switch}
Vofar    ofar    0     0

Vdrive   gd      0     dc 0 ac 1
Vnear    gn      0     0
Vfar2    gf      0     0
Xgswitch gf      gd    gn   0    sg13_lv_nmos {switch}
Vclamp   gc      0     0
Xgclamp  gc      gd    0    0    sg13_lv_nmos {clamp}
.control
set wr_vecnames
set wr_singlescale
dc Vgate 0 {vdd} {SWEEP_STEP}
wrdata {outfile}.dc i(Vsd) i(Vcd)
ac lin 1 {TABLE_FREQUENCY} {TABLE_FREQUENCY}
let block = imag(i(Vblock))
let input = imag(i(Vinput))
let output = imag(i(Voutput))
print block input output > {outfile}.ac
foreach level {' '.join(f"{level:.3f}" for level in np.linspace(0, vdd, GATE_POINTS))}
  alter Vdrive dc = $level
  ac lin 1 {TABLE_FREQUENCY} {TABLE_FREQUENCY}
  let near = abs(imag(i(Vnear)))
  let far = abs(imag(i(Vfar2)))
  let clamp = abs(imag(i(Vclamp)))
  echo "$level $&near $&far $&clamp" >> {outfile}.gate
end
.endc
.end
"""


def read_devices(outfile, text):
    """Devices from the device deck's results and the netlist's wires."""
    sweep = read_table(f"{outfile}.dc")
    for key in ("v-sweep", "i(vsd)", "i(vcd)"):
        if key not in sweep:
            raise MeasurementError(f"the device sweep has no {key}")
    ac_path = Path(f"{outfile}.ac")
    if not ac_path.is_file():
        raise MeasurementError(f"{ac_path}: no AC results")
    ac_text = ac_path.read_text()
    susceptance = {}
    for name in ("block", "input", "output"):
        found = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", ac_text, re.MULTILINE)
        if not found:
            raise MeasurementError(f"{ac_path}: no value for {name}")
        susceptance[name] = abs(float(found.group(1)))

    omega = 2 * np.pi * TABLE_FREQUENCY
    gate_path = Path(f"{outfile}.gate")
    if not gate_path.is_file():
        raise MeasurementError(f"{gate_path}: no gate capacitances")
    try:
        gate = np.array([[float(field) for field in line.split()]
                         for line in gate_path.read_text().splitlines() if line.strip()])
    except ValueError:
        raise MeasurementError(f"{gate_path}: not a table of numbers") from None
    if gate.ndim != 2 or gate.shape[1] != 4 or gate.shape[0] < 2:
        raise MeasurementError(f"{gate_path}: not a table of four columns")
    nets = ("drive", "sw_in", "rf_out")
    return Devices(
        block=susceptance["block"] / omega + coupling(text, "drive", "sw_in"),
        drive_cap=wire_capacitance(text, "drive", nets),
        input_cap=susceptance["input"] / omega + wire_capacitance(text, "sw_in", nets),
        output_cap=susceptance["output"] / omega + wire_capacitance(text, "rf_out", nets),
        gate_volts=sweep["v-sweep"], switch=np.abs(sweep["i(vsd)"]) / CHANNEL_VOLTS,
        clamp=np.abs(sweep["i(vcd)"]) / CHANNEL_VOLTS,
        cap_volts=gate[:, 0], switch_input_cap=gate[:, 1] / omega,
        switch_output_cap=gate[:, 2] / omega, clamp_cap=gate[:, 3] / omega)


def coupling(text, first, second):
    """Wire capacitance between two nets."""
    total = 0.0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper().startswith("C"):
            a, b = fields[1:3]
            if ((_nets_match(a, first) and _nets_match(b, second))
                    or (_nets_match(a, second) and _nets_match(b, first))):
                total += _number(fields[3])
    return total


def run_devices(corner):
    """Run the device deck in its own folder and return the devices."""
    folder = corner.folder / "devices"
    for suffix in ("dc", "ac", "gate"):
        (folder / f"devices.{suffix}").unlink(missing_ok=True)
    text = corner.netlist.read_text(errors="replace")
    run_deck(folder, device_deck(text, corner.header, corner.vdd, folder / "devices"))
    return read_devices(folder / "devices", text)


def run_buffer(corner, name, time, mid, port):
    """Open-circuit, pre-roll and window outputs of the buffer's output
    stage."""
    folder = corner.folder / name
    outfile = folder / "buffer.txt"
    if outfile.exists():
        outfile.unlink()
    text = corner.netlist.read_text(errors="replace")
    run_deck(folder, buffer_deck(text, corner.header, corner.vdd, time, mid, outfile, port))
    table = read_table(outfile)
    return table["time"], table["v(open)"], table["v(load)"], table["v(window)"]


def inner_probe(corner, block, net):
    """Probe of a block's inner net, flattened in an extracted netlist."""
    flat = f"x{block}_{net}"
    text = corner.netlist.read_text(errors="replace")
    return f"v(xcore.{flat})" if flat in text else f"v(xcore.x{block}.{net})"
