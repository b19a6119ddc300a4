# SPELT

SPELT is a 2.4 GHz low-noise amplifier macro for the Bluetooth LE receiver of a wireless microcontroller, in IHP SG13G2. A cascode npn13G2 stage with an L-C ladder at the input device's base gives about 19 dB of gain across 2.402 to 2.480 GHz. A capless LDO makes the LNA's 2.2 V rail from the 3.3 V pin that the CPU and flash share, a PTAT reference with a beta-helper mirror sets the bias, and an HBT peak detector with a replica lets a production tester read the gain as a DC level on an analog test pin. Nothing is trimmed.

```
             VREF (1.2 V)                        RFIN (50 ohm)
                 |                                   |
  VDD 3.3 V --> ldo --> VREG 2.2 V --> bias_ref --IREF--> lna_core --> RFOUT
                 |                        |              (Q1 x 18, Q2,    (mixer: 50 ohm
  EN ------------+------------------------+               mirror; L1 L2    || 150 fF)
                                          +--IDET-->      L3 outside)         |
                                                  detector <-----------------+
                                                   DET  REP
                                                    |    |
  TEST, EN -----------------------------------> test_mux --> ATEST (tester: 1 Mohm || 20 pF)
```

## Results

The figures below are from the schematic: the five xschem leaf cells and the hand-written top level, with estimated wire loads and the coils as lumped models with a Q of 12. Each comes from `signoff sim signoff/spelt.toml BENCH --corner C`, the same decks and netlists that `signoff run` uses in CI. The three corners are those of the specification: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, wcs passives and HBTs) and ff_hot (3.6 V, 85 C, bcs). Mismatch figures are the worst of ten fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch, worst |
|---|---|---|---|---|---|
| S21 in band (sparam) | at least 14 dB | 19.4 | 18.6 | 19.6 | 19.1 |
| S11 in band (sparam) | at most -8 dB | -19.6 | -9.8 | -10.1 | |
| S11, stretch (sparam) | at most -12 dB | -19.6 | -9.8, missed | -10.1, missed | |
| mu, 0.1 to 20 GHz (sparam) | at least 1 | 1.075 | 1.062 | 1.092 | |
| NF in band (noise) | at most 4.5 dB | 3.23 | 2.65 | 3.58 | |
| Rejection at 100 kHz (psrr) | at least 26 dB | 48.3 | 48.1 | 48.5 | |
| Rejection at 10 MHz (psrr) | at least 12 dB | 22.3 | 24.5 | 20.0 | |
| LDO phase margin (ldo_loop) | at least 45 deg | 54.6 | 53.8 | 55.1 | |
| LDO gain margin (ldo_loop) | at least 10 dB | 16.0 | 17.0 | 15.3 | |
| Supply current, normal mode (current) | at most 9 mA at tt | 6.28 | 4.44 | 8.34 | 7.17 |
| Rail after start-up (startup) | 2.09 to 2.31 V | 2.200 | 2.200 | 2.200 | |
| Rail peak (startup) | at most 2.31 V | 2.200 | 2.255 | 2.200 | |
| Q1 current after start-up (startup) | at least 3 mA | 5.33 | 3.78 | 7.00 | |
| Settling after start-up (startup) | at most 10 us | 6.66 | 8.02 | 5.46 | |
| Macro gain, -40 dBm tone (macro) | at least 14 dB | 19.5 | 18.8 | 19.8 | |
| Detector slope at ATEST (detector) | at least 2 mV/dB | 4.81 | | | |
| Replica offset at ATEST (replica) | at most 3 mV | 0.0 | 0.0 | 0.0 | 1.7 |
| Greatest HBT VCE at -10 dBm (breakdown) | at most 1.6 V | | | no figure | |
| Model gain against transistors (model) | within 0.5 dB | not built | | | |
| IIP3 on the model, stretch (model) | at least -10 dBm | not built | | | |

Every row that is not met, and every part that is not built yet, stands in `signoff/pending` with its reason. The breakdown run stops with "timestep too small" near -11 dBm, before the burst reaches -10 dBm, and the HBTs have passed 1.6 V by then with self-heating switched off; the three attempts are in `runs/breakdown_attempts.md`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V, shared with the CPU and flash |
| VSS | ground | one ground, tied to the substrate |
| VREF | input | 1.2 V reference, draws no current while EN is high |
| EN | input | static, VDD logic; low turns every block off and discharges VREG |
| TEST | input | static, VDD logic; high routes the detector to ATEST |
| RFIN | input | 50 ohm RF input, DC-blocked inside |
| RFOUT | output | to the mixer, DC-blocked inside and held at 0 V by 200 ohm |
| ATEST | output | analog test pin, into a tester channel of 1 Mohm and 20 pF |

| EN | TEST | Mode | ATEST |
|---|---|---|---|
| 0 | x | off | both gates open |
| 1 | 0 | normal | replica follower, the zero-signal level |
| 1 | 1 | test | detector follower |

The tester reads ATEST once in each mode with one tone at 2.44 GHz and takes the difference, which cancels the followers' VBE. It waits 300 ns after a change of TEST.

## Use

`make sim` writes the leaf netlists and prints the macro, sparam and noise figures at tt. `make test` runs the known-answer tests of the Tcl measurements, then `signoff run signoff/spelt.toml` whole, and prints `signoff/pending`. `make review` runs the design review records outside CI and writes them under `runs/`.

The build needs ngspice 45 with the kit's OSDI models, xschem, Tcl 8.6, GNU make, patch, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the tree

| Path | What it holds |
|---|---|
| `schematics/` | the five xschem leaf cells |
| `cells/` | the top level `spelt` and the coil model, hand-written SPICE |
| `benches/` | the sign-off benches; `benches/blocks/` holds block benches and their runner, `benches/review/` the review decks |
| `meas/` | Tcl measurements run after a bench |
| `tests/` | their known-answer tests, with inputs in `tests/cases/` and the planted fault in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures |
| `runs/` | records of runs made outside CI |
