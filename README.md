# OUTGAP

OUTGAP is a gated-ring impulse-radio UWB pulse generator for the transmit path of a wearable biotelemetry chip, built as a hard macro on IHP SG13G2 with sg13_lv devices (1.14 to 1.26 V, 0 to 70 C). Each falling edge of `trigger` starts a three-stage current-starved ring oscillator. A tapered buffer drives the 4.0 to 4.6 GHz carrier through a 1 pF MIM DC block into one series NMOS whose gate is a NOR glitch of 450 to 900 ps, so the burst leaves the 50 ohm port with a smooth envelope. A 2 nH shunt inductor at the port (outside the core) forms a high-pass with the DC block. The core is a hand-written ngspice netlist in `cells/`.

```
                         run, run_b                 carrier             drive
trigger ──►┐                ┌──────────► ring ─────────► buffer ─────────► attenuator ──► rf_out
enable  ──►┼─ edge_chain ───┤              ▲ ▲     │                          ▲ ▲            │
           │    ▲  ▲        │ fire_b       │ └── ring_tune            gate, │ │            ├── 2 nH, Q 15 ── vss
           │    │  └─carrier┼──────────────┼─────┘                  gate_b  │ │            └── 50 ohm port
           │    │ line      └──────► glitch ────────────────────────────────┘ │
           │    └──────────────────── ▲  ▲ │                                    │ DC block, clamp
           │     glitch_tune, range ──┘  │ │ bias_p (PMOS starve gates)
           └──────────────────────► bias ┴─┘
```

## 1 Pins

The core has the pins below. Digital pins swing from vss to vdd.

| Pin | Type | Function |
|---|---|---|
| trigger | digital in | Each falling edge fires one pulse. OOK data removes edges. |
| enable | digital in | High enables the bias divider. Low pulls bias_p to vdd and blocks trigger (standby). |
| range | digital in | Low selects the short glitch range, high the long one. |
| ring_tune | analog in | Ring starve gate voltage, from the tune floor to vdd. Sets the carrier. |
| glitch_tune | analog in | Delay line starve gate voltage, from the tune floor to vdd. Sets the glitch. |
| rf_out | RF out | Switch output to the 50 ohm port, DC ground through the port inductor. |
| vdd, vss | supply | 1.14 to 1.26 V. |

The tune floor is 0.65 V. It is set once, in `benches/conditions.spice`, which every bench includes.

## 2 Results

The figures below come from the schematic (estimated wire loads, kit junction areas), from one `signoff run signoff/outgap.toml` over the four locked corners, on the bench named in the table. The verdict of that run is SIGNOFF FAIL until every row is met or listed, and the rows that are not met are in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| function_tt, function (bits in error) | 0 | 0 | no value | no value | 0 | pulse |
| function_mismatch (10 samples at tt) | 0 | 0 in each | | | | pulse |
| output_swing (mVpp) | 100 or more | 272 | no value | no value | 285 | pulse |
| peak_short_high (GHz) | 4.6 or more | 4.84 | 3.52 | 3.52 | 6.28 | tune |
| peak_long_high (GHz) | 4.6 or more | 4.83 | 3.52 | 3.50 | 6.27 | tune |
| peak_short_low (GHz) | 4.0 or less | no value | no value | no value | no value | tune |
| peak_long_low (GHz) | 4.0 or less | 2.14 | no value | 1.50 | 3.56 | tune |
| glitch_short_min (ps) | 450 or less | 294 | 407 | 405 | 236 | glitch |
| glitch_short_max (ps) | 600 or more | 1275 | 2418 | 1795 | 730 | glitch |
| glitch_long_min (ps) | 650 or less | 416 | 604 | 600 | 287 | glitch |
| glitch_long_max (ps) | 900 or more | 1904 | 4071 | 2885 | 1027 | glitch |
| startup (ps) | 150 or less | 149 | no value | no value | 114 | startup |
| energy (pJ) | 15 or less | 10.2 | | | | energy |
| standby (uA) | 5 or less | | | | 0.73 | standby |
| bandwidth, stretch (GHz) | 2 or more | 3.57 | no value | no value | 3.45 | bandwidth |
| peak_sigma, stretch (30 samples at tt) | 0.03 or less | 0.0092 | | | | spread |
| switch_input, own (V) | -0.25 or more | -0.15 | no value | no value | -0.17 | pulse |
| leak, own (dB) | -20 or less | -18.4 | no value | no value | -6.0 | pulse |
| park, own (mV) | 30 or less either way | -173 | no value | no value | -178 | pulse |
| rearm, own (ps) | 450 or less | 299 | 399 | 402 | 232 | rearm |

"No value" at ss marks a bench whose trim can't reach its carrier, because the ring tops out near 3.5 GHz at the slow corners. The tune figures need four carrier cycles at rf_out, and the short range's longest glitch passes three at the low tune end. The model rows (ook_rejection, model_agreement) wait for the behavioural model.

The CPU time of each bench at tt on one core is listed below, from the same run (start-up from the clean-clone CI run that followed its cut).

| Bench | CPU time |
|---|---|
| glitch | 3.1 min |
| tune | 2.1 min |
| standby (ff_hot) | 0.4 min |
| rearm | 1.3 min |
| pulse | 4.0 min |
| startup | 5.8 min (7.3 min with four pulses and separate trims) |
| energy | 5.3 min |
| bandwidth | 3.6 min |

## 3 Use

Two commands from a fresh clone do all the set-up:

```
make pulse     # installs the Python package, runs the OOK pulse bench at tt and prints its figures
make test      # unit tests, then signoff run on every configuration, then the open items
```

`make pulse` prints the pulse figures and the rows they meet or miss, and exits non-zero while one of them is missed (leak and park at tt, see section 2). `make sim BENCH=tune CORNER=ss_hot` runs any bench at any corner while designing.

## 4 Tools

The project needs the following tools on PATH: ngspice (45), the `signoff` sign-off command, GNU make and Python 3.10 or newer. `signoff` simulates every bench of `signoff/outgap.toml` at the locked corners and the mismatch samples and holds each figure to its row. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which `make test` prints after the run. The Python package `outgap` (measurements and trim searches) needs numpy and scipy, which `make setup` installs with pytest.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One block a file, and `outgap.spice`, the core |
| benches/ | ngspice decks, command benches (trim searches) and the shared conditions |
| outgap/ | Measurements and trim searches |
| tests/ | Unit tests, and planted faults in tests/faults |
| signoff/ | Sign-off configuration, the locked limits copy and the pending list |
| doc/ | Design review record and design notes |
