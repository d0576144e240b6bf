# OUTGAP

OUTGAP is a gated-ring impulse-radio UWB pulse generator for the transmit path of a wearable biotelemetry chip, built as a hard macro on IHP SG13G2 with sg13_lv devices (1.14 to 1.26 V, 0 to 70 C). Each falling edge of `trigger` starts a three-stage current-starved ring oscillator, gated by one series PMOS switch in its carrier stage. A two-inverter buffer holds `drive` at vss while the ring is stopped and drives the 4.0 to 4.6 GHz carrier through a 1 pF MIM DC block into one series NMOS. During a pre-roll the DC block charges to the carrier's mean through a clamp, and then the switch opens on a zero-mean carrier under a NOR glitch of 450 to 900 ps, so the burst leaves the 50 ohm port with a smooth envelope. A 2 nH shunt inductor at the port (outside the core) forms a high-pass with the DC block. The core is a hand-written ngspice netlist in `cells/`, drawn by one klayout.db script in `layout/`.

```
                         run, run_b                 carrier             drive
trigger ──►┐                ┌──────────► ring ─────────► buffer ─────────► attenuator ──► rf_out
enable  ──►┼─ edge_chain ───┤              ▲ ▲                                ▲ ▲            │
           │    ▲           │ fire_b       │ └── ring_tune           gate,    │ │            ├── 2 nH, Q 15 ── vss
           │    │ gate_b    └──────► glitch ──────────────────────── gate_b ──┘ │            └── 50 ohm port
           │    └──────────────────── ▲  ▲ │                                    │
           │     glitch_tune, range ──┘  │ │ bias_p (PMOS starve gates)         │ DC block, clamp
           └── active ──────────────► bias ┴─┘
```

## 1 Pins

The core has the pins below. Digital pins swing from vss to vdd.

| Pin | Type | Function |
|---|---|---|
| trigger | digital in | Each falling edge fires one pulse. OOK data removes edges. About 0.6 pF of gate. |
| enable | digital in | High turns the bias divider on. Low opens it, pulls bias_p to vdd and blocks `trigger` (standby). An enable edge takes effect once `run` is low. |
| range | digital in | Low selects the short glitch range, high switches a MIM load onto the delay line. |
| ring_tune | analog in, DC | Gate of the ring's NMOS starve devices, from the ring floor to vdd. Sets the carrier. |
| glitch_tune | analog in, DC | Gate of the delay line's tuned starve device, from the glitch floor to vdd. Sets the glitch. |
| rf_out | RF out | Switch output to the 50 ohm port. DC ground comes through the port inductor. |
| vdd, vss | supply | 1.14 to 1.26 V. |

## 2 Operating conditions

The conditions below are set once in `benches/conditions.spice`, which every bench includes.

| Condition | Value |
|---|---|
| Ring floor (lowest ring_tune) | 0.525 V |
| Glitch floor (lowest glitch_tune) | 0.65 V |
| Tune pin source | 10 kohm, DC. Each tune pin draws gate leakage only, under 1 uA. |
| Digital pin source | 50 ohm, 100 ps edges |
| Trigger low time | The glitch plus 100 ps or more |
| Trigger high time | 700 ps or more (the `fire_b` delay at ss plus 100 ps) |
| Wake-up time | 100 ns from enable rising to the first trigger fall |

RESULTS_PLACEHOLDER

## 4 Use

Two commands from a fresh clone do all the set-up:

```
make pulse     # installs the Python package, runs the OOK pulse bench at tt and prints its figures
make test      # draws the core, runs the unit tests, then signoff run on every configuration, then the open items
```

`make pulse` prints the pulse figures and the rows they meet or miss. `make sim BENCH=tune CORNER=ss_hot` runs any bench at any corner while designing. `make crossings` runs the block benches at the crossing corners, outside CI. A block testbench runs with `python3 benches/block.py benches/ring_block.sp --corner ss_hot`.

## 5 Tools

The project needs the following tools on PATH: ngspice (45), the `signoff` sign-off command, GNU make and Python 3.11 or newer with KLayout's Python module. `signoff` simulates every bench of `signoff/outgap.toml` at the locked corners and the mismatch samples and holds each figure to its row. It also runs DRC, LVS and extraction of the drawn core (`signoff/outgap_drawn.toml`). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which `make test` prints after the run. The Python package `outgap` (measurements and trim searches) needs numpy and scipy, and the drawing script needs the `klayout` package. `make setup` installs them with pytest.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One block a file, and `outgap.spice`, the core |
| layout/ | The drawing script of the core |
| benches/ | ngspice decks, command benches (trim searches), block testbenches and the shared conditions |
| outgap/ | Measurements and trim searches |
| tests/ | Unit tests, and planted faults in tests/faults |
| signoff/ | Sign-off configurations, the locked limits copy and the pending list |
| doc/ | Design review record and design notes |
