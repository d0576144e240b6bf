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

The figures below come from the schematic (estimated wire loads, kit junction areas), each from `signoff sim signoff/outgap.toml BENCH --corner tt` on the bench named in the table. Rows marked open are on the pending list with their reasons.

| Row | Limit | tt figure | Bench | Status |
|---|---|---|---|---|
| function_tt (OOK bits in error) | 0 | 0 | pulse | met at tt |
| output_swing | 100 mVpp or more | 150 mVpp | pulse | see pending list for other corners |
| glitch_short_min | 450 ps or less | 302 ps | glitch | met at tt |
| glitch_short_max | 600 ps or more | 1265 ps | glitch | met at tt |
| glitch_long_min | 650 ps or less | 410 ps | glitch | met at tt |
| glitch_long_max | 900 ps or more | 1895 ps | glitch | met at tt |
| standby | 5 uA or less (ff_hot) | 0.72 uA at ff_hot | standby | met |
| bandwidth (stretch) | 2 GHz or more | 3.90 GHz | bandwidth | met at tt |

The whole run over every corner and the mismatch samples is `make test`. Its last line is the verdict of `signoff`, and only SIGNOFF PASS is signed off. The rows that are not met yet, with their best figures, are listed in `signoff/pending`, which the test command prints.

## 3 Use

Two commands from a fresh clone do all the set-up:

```
make pulse     # installs the Python package, runs the OOK pulse bench at tt and prints its figures
make test      # unit tests, then signoff run on every configuration, then the open items
```

`make sim BENCH=tune CORNER=ss_hot` runs any bench at any corner while designing.

## 4 Tools

The project needs the following tools on PATH: ngspice (45), the `signoff` sign-off command, GNU make and Python 3.10 or newer. `signoff` judges every row of the specification from the benches, and its last line is the verdict. The Python package `outgap` (measurements and trim searches) needs numpy and scipy, which `make setup` installs with pytest.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One block a file, and `outgap.spice`, the core |
| benches/ | ngspice decks, command benches (trim searches) and the shared conditions |
| outgap/ | Measurements and trim searches |
| tests/ | Unit tests, and planted faults in tests/faults |
| signoff/ | Sign-off configuration, the locked limits copy and the pending list |
| doc/ | Design review record and design notes |
