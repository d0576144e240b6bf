# ============================================================================
# model_lines.py    Model line errors under source variants
# ============================================================================
import argparse
import dataclasses
import os
import sys
from pathlib import Path

from block import OSDI, ROOT, corners, header
from model import CARRIER, GLITCHES, model_pair, ring_table, transistor_pair
from outgap import measure, model, tables, trim
from outgap.spice import Corner, Pins
from outgap.waveform import MeasurementError

NETLIST = ROOT / "build" / "extracted" / "outgap_nf.spice"
SHIFTS = (0.0, 10e-12, 20e-12)
SCALES = (1.0, 0.85, 0.7)


def line_errors(carrier, pairs, devices, port):
    """Model against transistor line rejection and pulse energy, every
    pulse of both glitch settings."""
    found = []
    for volts, entries, transistor in pairs:
        modelled = model_pair(carrier, model.GlitchTable(entries), volts, devices, port)
        for (t_time, t_values), (m_time, m_values) in zip(transistor, modelled):
            t_lines = measure.line_rejection_db(*measure.lines(t_time, t_values, 0.0, 2e-9, 20e9))
            m_lines = measure.line_rejection_db(*measure.lines(m_time, m_values, 0.0, 2e-9, 20e9))
            t_energy = measure.pulse_energy(t_time, t_values, port.ohm)
            m_energy = measure.pulse_energy(m_time, m_values, port.ohm)
            found.append((m_lines - t_lines, 100 * (m_energy / t_energy - 1)))
    return found


def main():
    parser = argparse.ArgumentParser(description="Model line errors with the source scaled and shifted")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--glitch", type=float, nargs=2, required=True,
                        help="glitch_tune of the 450 ps and 600 ps settings, from the model bench")
    parser.add_argument("--out", type=Path, default=None)
    arguments = parser.parse_args()

    table = corners()
    if arguments.corner not in table:
        sys.exit(f"no corner {arguments.corner}")
    if not NETLIST.is_file():
        sys.exit(f"{NETLIST} is missing; run make extract")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder = (arguments.out or ROOT / "build" / "blocks" / f"model_lines_{arguments.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice finds .spiceinit in HOME, since each run has a folder of its own
    init = [f"osdi '{kit / 'osdi' / name}'" for name in OSDI] + ["set num_threads=1"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    os.environ["HOME"] = str(folder)
    (folder / "header.spice").write_text(header(table[arguments.corner], kit / "models") + "\n")
    corner = Corner(arguments.corner, float(table[arguments.corner]["vdd"]), folder / "header.spice",
                    NETLIST, folder)

    port = model.Port(trim.condition("port_l"), trim.condition("port_q"),
                      trim.condition("port_f0"), trim.condition("port_ohm"))
    devices = tables.run_devices(corner)
    ring, _ = ring_table(corner, devices, port)
    ring_tune = ring.tune_for(CARRIER)
    pairs = []
    for volts in arguments.glitch:
        entries, _, transistor = transistor_pair(corner, Pins(ring_tune, volts))
        pairs.append((volts, entries, transistor))

    # Pulses: 450 ps after a zero and after a one, then 600 ps
    base = ring.at(ring_tune)
    print(f"settings: {', '.join(f'{1e12 * target:.0f} ps' for target in GLITCHES)}")
    for scale in SCALES:
        for shift in SHIFTS:
            carrier = dataclasses.replace(base, pull_up=base.pull_up * scale,
                                          pull_down=base.pull_down * scale,
                                          start=base.start - shift, stop=base.stop - shift)
            try:
                found = line_errors(carrier, pairs, devices, port)
            except MeasurementError as error:
                sys.exit(f"scale {scale}, shift {shift}: {error}")
            worst = max(abs(error) for error, _ in found)
            print(f"resistance x{scale:.2f}, edges {1e12 * shift:4.0f} ps early: "
                  + "  ".join(f"{error:+.2f} dB {energy:+.0f}%" for error, energy in found)
                  + f"  worst {worst:.2f} dB")


if __name__ == "__main__":
    main()
