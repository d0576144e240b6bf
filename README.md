# OUTGAP

OUTGAP is a gated-ring impulse-radio UWB pulse generator for the transmit path of a wearable biotelemetry chip, built as a hard macro on IHP SG13G2 with sg13_lv devices (1.14 to 1.26 V, 0 to 70 C). Each falling edge of `trigger` starts a three-stage current-starved ring oscillator, gated by one series PMOS switch in its carrier stage. A two-inverter buffer holds `drive` at vss while the ring is stopped and drives the 4.0 to 4.6 GHz carrier through a 1 pF MIM DC block into one series NMOS. During a pre-roll the DC block charges to the carrier's mean through a clamp. The switch then opens under a NOR glitch of 450 to 900 ps while the clamp lets go on the glitch's own slope, so the burst leaves the 50 ohm port with a smooth envelope and its lines under 2 GHz stay low. A 2 nH shunt inductor at the port (outside the core) forms a high-pass with the DC block. The core is a hand-written ngspice netlist in `cells/`, drawn by one klayout.db script in `layout/`.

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
| trigger | digital in | Each falling edge fires one pulse. OOK data removes edges. About 0.55 pF of gate. |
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
| Ring floor (lowest ring_tune) | 0.475 V |
| Glitch floor (lowest glitch_tune) | 0.52 V |
| Tune pin source | 10 kohm, DC. Each tune pin draws gate leakage only, under 1 uA. |
| Digital pin source | 50 ohm, 100 ps edges |
| Trigger low time | The glitch plus 100 ps or more |
| Trigger high time | 1 ns or more. After a window that the delay line closed, a shorter high time holds the next start until `fire_b` rises. |
| Wake-up time | 100 ns from enable rising to the first trigger fall |

## 3 Results

The figures below come from the clean-clone run of `.ci/run` of 2026-12-22 that carried the behavioural model (`signoff run signoff/outgap.toml`), over the four locked corners. The transistor figures are from the extracted layout: Magic's extraction of the drawn core with the fingers of each transistor joined (`make extract`), joining wires and decoupling included. The model figures are from the behavioural model, whose tables the `model` bench makes from the same extracted core at each corner (design notes, section 8). The verdict of that run is SIGNOFF OPEN, not a sign-off: the own row on the residual step is unmet, and it is in `signoff/pending` with its reason. The datasheet, `doc/datasheet.rst`, gathers these figures with the pins, conditions, curves and the drawn core. The low tune figures are taken at the lowest ring tune whose carrier is valid, which is the 0.475 V floor at ff_hot.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| function_tt, function (bits in error) | 0 | 0 | 0 | 0 | 0 | pulse |
| function_mismatch (10 samples at tt) | 0 | 0 in each | | | | pulse |
| output_swing (mVpp) | 100 or more | 346 | 225 | 209 | 334 | pulse |
| peak_short_high (GHz) | 4.6 or more | 7.59 | 5.51 | 5.45 | 9.93 | tune |
| peak_long_high (GHz) | 4.6 or more | 7.59 | 5.51 | 5.46 | 9.96 | tune |
| peak_short_low (GHz) | 4.0 or less | 2.29 | 1.63 | 1.76 | 3.75 | tune |
| peak_long_low (GHz) | 4.0 or less | 2.26 | 1.62 | 1.85 | 3.72 | tune |
| glitch_short_min (ps) | 450 or less | 306 | 440 | 441 | 229 | glitch |
| glitch_short_max (ps) | 600 or more | 1268 | 2917 | 1939 | 660 | glitch |
| glitch_long_min (ps) | 650 or less | 374 | 555 | 543 | 272 | glitch |
| glitch_long_max (ps) | 900 or more | 1939 | 4884 | 3101 | 919 | glitch |
| startup (ps) | 150 or less | 109 | 136 | 135 | 71 | startup |
| energy (pJ) | 15 or less | 14.27 | | | | energy |
| standby (uA) | 5 or less | | | | 1.63 | standby |
| bandwidth, stretch (GHz) | 2 or more | 7.05 | 4.91 | 6.26 | 8.25 | bandwidth |
| switch_input, own (V) | -0.25 or more | -0.099 | -0.082 | -0.086 | -0.125 | pulse |
| leak, own (dB) | -20 or less | -32.1 | -29.8 | -31.2 | -30.1 | pulse |
| step, own (mV) | 30 or less either way | 41.0 | 33.6 | 31.4 | -33.1 | pulse |
| tune_current, own (uA) | 1 or less | 0.047 | 0.023 | 0.025 | 0.080 | pulse |
| wake, own (errors) | 0 | 0 | 0 | 0 | 0 | standby |
| rearm, own (ps) | 150 or less | 76 | 124 | 147 | 56 | rearm |
| gate stress, printed (V) | kit rating 1.6 | 1.41 | 1.18 | 1.25 | 1.50 | pulse |
| ook_rejection, model (dB) | 15 or more | 16.9 | 15.0 | 17.7 | 21.9 | model |
| model_agreement, bandwidth error (%) | 10 or less | 1.9 | 5.8 | 4.1 | 3.9 | model |
| lowband, own, model against transistors (dB) | 3 or less | 0.8 | 2.8 | 1.3 | 1.4 | model |
| envelope_fit, stretch, model (%) | none | 36.2 | 30.7 | 35.7 | 37.0 | model |
| jitter_estimate, stretch, estimate from .noise (fs) | none | 1106 | 669 | 750 | 1601 | model |

The stretch row peak_sigma reads 0.0138 (sigma over mean of the spectral peak, 30 mismatch samples at tt, limit 0.03). The drawn core measures 43,227 um2. The drawn configuration `signoff/outgap_drawn.toml` passes DRC with no error, matches LVS and holds the standby current of Magic's own extraction (1.38 uA at ff_hot, `idle` deck). The OOK rejection is the worse of the 450 and 600 ps glitch settings, and it is met with 0.03 dB to spare at ss_cold (450 ps), the thinnest margin of the design. The jitter figure is an estimate from `.noise` on the delay line's timing node over its slew, because ngspice has no periodic noise analysis (design notes, section 8.4). Two planted circuit faults aim at the model's OOK rejection. With the glitch NOR's pull-down pair past its slope device the row reads 14.4 dB at ss_cold and the fault is caught. With both slope devices bypassed the row falls to 14.6 dB at tt, but the shortest glitch exceeds 450 ps at ss_cold and ss_hot, so the model bench gives no value there and signoff does not count the fault as caught; it stays as a listed miss in `signoff/pending` (design notes, section 8.5).

The time of each bench at tt on one core is listed below, taken from the first to the last file of its run folder. The extracted figures are from the same clean-clone run, and the schematic ones from an earlier `signoff sim --schematic` call at tt with the first nine benches on 8 cores; the model bench was not run on the schematic. The whole run of `.ci/run` took 21.2 minutes on 8 cores and 122 CPU-minutes (user and system time), of which the three circuit faults took 7.8 minutes of wall time.

| Bench | Extracted (min) | Schematic (min) |
|---|---|---|
| pulse | 2.6 | 2.6 |
| tune | 2.7 | 2.8 |
| startup | 2.5 | 2.6 |
| energy | 1.8 | 1.8 |
| bandwidth | 1.8 | 1.7 |
| rearm | 2.1 | 2.0 |
| glitch | 0.6 | 0.5 |
| standby | 1.3 | 1.3 |
| spread (one sample) | 0.16 | 0.18 |
| model | 3.2 | not run |

## 4 Use

Two commands from a fresh clone do all the set-up:

```
make pulse     # installs the Python package, draws and extracts the core, runs the OOK pulse bench at tt
make test      # draws the core, runs the unit tests, then signoff run on every configuration, then the open items
```

`make pulse` prints the pulse figures and the rows they meet or miss, and exits non-zero while one of them is missed (the residual step at tt, see section 3). `make sim BENCH=tune CORNER=ss_hot` runs any bench at any corner while designing. `make crossings` runs the block benches at the crossing corners, outside CI. `make plots` draws the datasheet's plots in `doc/plots/` from the `model` bench's results of the last `make test` and from the drawn core. A block testbench runs with `python3 benches/block.py benches/ring_block.sp --corner ss_hot`.

## 5 Tools

The project needs the following tools on PATH: ngspice (45), the `signoff` sign-off command, GNU make and Python 3.11 or newer with KLayout's Python module. `signoff` simulates every bench of `signoff/outgap.toml` at the locked corners and the mismatch samples and holds each figure to its row. It also runs DRC, LVS and extraction of the drawn core (`signoff/outgap_drawn.toml`). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which `make test` prints after the run. The Python package `outgap` (measurements, trim searches and the behavioural model) needs numpy and scipy, and the drawing script needs the `klayout` package. `make setup` installs them with pytest. The plot script `doc/plots.py` also needs matplotlib, which `make plots` installs.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One block a file, and `outgap.spice`, the core |
| layout/ | The drawing script of the core |
| benches/ | ngspice decks, command benches (trim searches), block testbenches and the shared conditions |
| outgap/ | Measurements, trim searches, the behavioural model and its tables, the jitter estimate |
| tests/ | Unit tests, and planted faults in tests/faults |
| signoff/ | Sign-off configurations, the locked limits copy and the pending list |
| doc/ | Datasheet and its plots (with their generator, `doc/plots.py`), design review record and design notes |
