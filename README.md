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
| Supply source | 1 ohm, with no series inductance beyond the core's own decoupling. The start-up row needs it. |
| Trigger low time | The glitch plus 200 ps or more, so 1.1 ns for a 900 ps long-range glitch. A longer glitch is cut short through `fire_b`, up to 0.2 ns before the trigger rises (819 ps for a 1 ns low time at ss_hot, in a run of the rearm bench's train with `glitch_tune` at the floor, extracted core). |
| Trigger high time | 0.9 ns or more, so a 900 ps long-range glitch fits one 2 ns period. After a window that the delay line closed, a high time shorter than the `fire_b` delay (design notes, section 3.5) holds the next start until `fire_b` rises. |
| Wake-up time | 100 ns from enable rising to the first trigger fall |

## 3 Results

The figures below come from the clean-clone run of `.ci/run` of 2026-12-23 at this revision (`signoff run signoff/outgap.toml`), over the four locked corners. The transistor figures are from the extracted layout: Magic's extraction of the drawn core with the fingers of each transistor joined (`make extract`), joining wires and decoupling included. The model figures are from the behavioural model, whose tables the `model` bench makes from the same extracted core at each corner (design notes, section 8). The verdict of that run is SIGNOFF OPEN, not a sign-off. Two own rows are unmet (the residual step and the model's error at the OOK lines), two goals are missed and two planted faults are missed, and each is in `signoff/pending` with its reason. The datasheet, `doc/datasheet.rst`, gathers these figures with the pins, conditions, curves and the drawn core. The low tune figures are taken at the lowest ring tune whose carrier is valid.

Each transistor row is held to a goal 5% inside its limit (1 dB for a figure in dB) at its worst corner. The margin column gives the worst figure's distance from the limit as a share of the limit, and a negative margin is a miss.

| Row | Limit | Goal | tt | ss_cold | ss_hot | ff_hot | Margin (%) | Bench |
|---|---|---|---|---|---|---|---|---|
| function_tt, function (bits in error) | 0 | | 0 | 0 | 0 | 0 | | pulse |
| function_mismatch (10 samples at tt) | 0 | | 0 in each | | | | | pulse |
| output_swing (mVpp) | 100 or more | 105 | 344 | 266 | 251 | 319 | 151 | pulse |
| peak_short_high (GHz) | 4.6 or more | 4.83 | 7.38 | 5.36 | 5.29 | 9.68 | 15.1 | tune |
| peak_long_high (GHz) | 4.6 or more | 4.83 | 7.38 | 5.36 | 5.29 | 9.69 | 15.1 | tune |
| peak_short_low (GHz) | 4.0 or less | 3.8 | 2.54 | 1.68 | 2.01 | 3.74 | 6.4 | tune |
| peak_long_low (GHz) | 4.0 or less | 3.8 | 2.26 | 1.74 | 1.95 | 3.66 | 8.4 | tune |
| glitch_short_min (ps) | 450 or less | 427.5 | 255 | 323 | 362 | 214 | 19.6 | glitch |
| glitch_short_max (ps) | 600 or more | 630 | 1000 | 1665 | 1518 | 694 | 15.6 | glitch |
| glitch_long_min (ps) | 650 or less | 617.5 | 342 | 454 | 511 | 278 | 21.5 | glitch |
| glitch_long_max (ps) | 900 or more | 945 | 1572 | 2718 | 2474 | 1019 | 13.2 | glitch |
| glitch_short_min_mismatch, own (ps, 10 samples) | 450 or less | 427.5 | | 315 to 329 | | | 26.9 | glitch |
| glitch_long_min_mismatch, own (ps, 10 samples) | 650 or less | 617.5 | | 448 to 458 | | | 29.5 | glitch |
| glitch_short_max_mismatch, own (ps, 10 samples) | 600 or more | 630 | | | | 673 to 716 | 12.2 | glitch |
| glitch_long_max_mismatch, own (ps, 10 samples) | 900 or more | 945 | | | | 997 to 1039 | 10.7 | glitch |
| startup, worst of every pulse, after idle included (ps) | 150 or less | 142.5 | 103.1 | 137.3 | 131.9 | 68.5 | 8.5 | startup |
| energy (pJ) | 15 or less | 14.25 and 13.75 | 12.83 | | | | 14.5 | energy |
| standby (uA) | 5 or less | 4.75 | | | | 1.48 | 70.3 | standby |
| bandwidth, stretch (GHz) | 2 or more | | 3.78 | 4.05 | 3.97 | 8.16 | 89.0 | bandwidth |
| switch_input, own (V) | -0.25 or more | -0.2375 | -0.100 | -0.083 | -0.109 | -0.124 | 50.4 | pulse |
| leak, own (dB) | -20 or less | -21 | -31.7 | -34.2 | -32.8 | -27.4 | 37.1 | pulse |
| step, own (mV) | 30 or less either way | 28.5 | 30.7 | 32.6 | 33.5 | -25.9 | -11.7, unmet | pulse |
| tune_current, own (uA) | 1 or less | 0.95 | 0.037 | 0.018 | 0.020 | 0.065 | 93.5 | pulse |
| wake, own (errors) | 0 | | 0 | 0 | 0 | 0 | | standby |
| rearm, own (ps) | 150 or less | 142.5 | 73 | 101 | 100 | 54 | 32.7 | rearm |
| gate stress, printed (V) | kit rating 1.6 | | 1.41 | 1.24 | 1.28 | 1.48 | 7.7 | pulse |
| lines_transistor, own, transistor pulse pair (dB) | 15 or more | 16 | 22.8 | 19.6 | 19.5 | 19.0 | 27.0 | model |
| ook_rejection, model (dB) | 15 or more | 16 | 25.1 | 19.9 | 21.8 | 21.9 | 32.8 | model |
| model_agreement, bandwidth error (%) | 10 or less | 9.5 | 0.81 | 0.66 | 0.58 | 4.43 | 55.7 | model |
| lowband, own, model against transistors (dB) | 3 or less | 2.85 | 1.10 | 0.53 | 1.27 | 0.52 | 57.8 | model |
| lines_error, own, model against transistors (dB) | 1 or less | 0.95 | 2.15 | 0.99 | 2.90 | 0.46 | -190, unmet | model |
| envelope_fit, stretch, model (%) | none | | 41.3 | 32.9 | 30.5 | 36.8 | | model |
| jitter_estimate, stretch, estimate from .noise (fs) | none | | 878 | 719 | 735 | 956 | | model |

The start-up row takes the worst pulse of a train with 20 ns of zeros in it at 4.0, 4.3 and 4.6 GHz, so the first pulse of a train and the first after idle, with the DC block discharged, both count. The stretch row peak_sigma reads 0.0091 (sigma over mean of the spectral peak, 30 mismatch samples at tt, limit 0.03). The drawn core measures 42,325 um2. The drawn configuration `signoff/outgap_drawn.toml` passes DRC with no error, matches LVS and holds the standby current of Magic's own extraction (1.26 uA at ff_hot, `idle` deck). The OOK rejection is the worse of the 450 and 600 ps glitch settings, and `lines_transistor` gives the same figure for the transistors themselves, from the lines of a transistor pulse pair. The thinnest margins left are the peak at the lowest ring tune at ff_hot (3.74 GHz against the 3.8 GHz goal) and the start-up at ss_cold (137.3 ps against the 142.5 ps goal). The model's pulses carry 25 to 31% less energy than the transistors' at tt, 31 to 41% less at ss and 40 to 48% more at ff_hot (`energy_error_pct`), because one pair of resistances can't stand for the buffer's output stage under both of its loads (design notes, section 8.6). The jitter figure is an estimate from `.noise` on the delay line's timing node over its slew, because ngspice has no periodic noise analysis (design notes, section 8.4).

Four circuit faults are planted. The bias foot on vdd is caught by the standby row (202 uA at ff_hot), and a pre-roll discharge device entered ten times too wide by the model's OOK rejection (8.2 dB at ss_cold). The two faults on the glitch NOR's slope devices no longer bring the model's OOK rejection under 15 dB now that the clamp lets go on the gate's slope, and they are listed misses in `signoff/pending` (design notes, section 8.5). The layout fault is caught by LVS.

The time of each bench at tt on one core is listed below, taken from the first to the last file of its run folder in the same clean-clone run. The whole run of `.ci/run` took 23.7 minutes on 8 cores and 159.2 CPU-minutes (user and system time), within the 165 CPU-minutes that a 2-core machine allows. A second clean-clone run, after the documents had changed, gave the same figures in 21.5 minutes and 144.2 CPU-minutes.

| Bench | Extracted (min) |
|---|---|
| pulse | 1.9 |
| tune | 2.8 |
| startup | 3.3 |
| energy | 1.7 |
| bandwidth | 1.1 |
| rearm | 1.6 |
| glitch | 0.6 |
| standby | 1.2 |
| spread (one sample) | 0.12 |
| model | 4.0 |

## 4 Use

Two commands from a fresh clone do all the set-up:

```
make pulse     # installs the Python package, draws and extracts the core, runs the OOK pulse bench at tt
make test      # draws the core, runs the unit tests, then signoff run on every configuration, then the open items
```

`make pulse` prints the pulse figures and the rows they meet or miss, and exits non-zero while one of them is missed (the residual step, see section 3). `make sim BENCH=tune CORNER=ss_hot` runs any bench at any corner while designing. `make crossings` runs the block benches at the crossing corners, outside CI. `make plots` draws the datasheet's plots in `doc/plots/` from the `model` bench's results of the last `make test` and from the drawn core. A block testbench runs with `python3 benches/block.py benches/ring_block.sp --corner ss_hot`.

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
