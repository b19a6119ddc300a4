# SPELT

SPELT is a 2.4 GHz low-noise amplifier macro for the Bluetooth LE receiver of a wireless microcontroller, in IHP SG13G2. A cascode npn13G2 stage with an L-C ladder at the input device's base gives about 17.5 dB of gain across 2.402 to 2.480 GHz. A capless LDO makes the LNA's 2.2 V rail from the 3.3 V pin that the CPU and flash share, a PTAT reference with a beta-helper mirror sets the bias, and an HBT peak detector with a replica lets a production tester read the gain as a DC level on an analog test pin. Nothing is trimmed.

The [datasheet](doc/datasheet.md) gives every row over the corners with its curves. The [production test procedure](doc/tester_procedure.md) sets the tester's reading and its limit, and the [model note](doc/model.md) describes the Verilog-A model of the macro (`model/spelt.va`) and how its parameters are derived.

```
             VREF (1.2 V)                        RFIN (50 ohm)
                 |                                   |
  VDD 3.3 V --> ldo --> VREG 2.2 V --> bias_ref --IREF--> lna_core --> RFOUT
                 |                        |              (Q1 x 18, Q2 x 6, (mixer: 50 ohm
  EN ------------+------------------------+               mirror; L1 L2    || 150 fF)
                                          +--IDET-->      L3 outside)         |
                                                  detector <-----------------+
                                                   DET  REP
                                                    |    |
  TEST, EN -----------------------------------> test_mux --> ATEST (tester: 1 Mohm || 20 pF)
```

## Results

The figures below come from `signoff run signoff/spelt.toml` in this checkout, which ended `SIGNOFF PASS`. The CI run on a clean clone (`bash .ci/run`, 13 min 42 s on 8 cores, and 17 min 15 s on the last commit that changed code, 6f0bea6) ended `SIGNOFF PASS` for both configurations and wrote the same values to the digits shown; the model figures in the datasheet come from that run (`runs/model.txt`), after the model bench moved its input-device runs to the trapezoidal rule. In every bench lna_core is the drawn core as Magic extracts it (capacitance only), while bias_ref, the LDO, the detector and the test mux are their xschem schematics with estimated wire loads. signoff's own table calls each figure "met on the schematic" because those four cells stay schematic; each run's netlist begins "lna_core, extracted by Magic". The three corners are those of the specification: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, wcs passives and HBTs) and ff_hot (3.6 V, 85 C, bcs). Mismatch figures are the worst of ten fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch, worst |
|---|---|---|---|---|---|
| S21 in band (sparam) | at least 14 dB | 17.6 | 16.2 | 18.9 | 17.3 |
| S11 in band (sparam) | at most -8 dB | -18.4 | -12.2 | -12.2 | |
| S11, stretch (sparam) | at most -12 dB | -18.4 | -12.2 | -12.2 | |
| mu, 0.1 to 20 GHz (sparam) | at least 1 | 1.096 | 1.079 | 1.117 | |
| NF in band (noise) | at most 4.5 dB | 2.93 | 2.51 | 3.16 | |
| Rejection at 100 kHz (psrr) | at least 26 dB | 48.1 | 47.6 | 48.4 | |
| Rejection at 10 MHz (psrr) | at least 12 dB | 22.3 | 24.3 | 20.0 | |
| LDO phase margin (ldo_loop) | at least 45 deg | 55.1 | 54.3 | 55.8 | |
| LDO gain margin (ldo_loop) | at least 10 dB | 15.8 | 16.6 | 15.2 | |
| Supply current, normal mode (current) | at most 9 mA at tt | 7.14 | | | 7.76 |
| Rail after start-up (startup) | 2.09 to 2.31 V | 2.200 | 2.200 | 2.200 | |
| Rail peak (startup) | at most 2.31 V | 2.200 | 2.229 | 2.200 | |
| Q1 current after start-up (startup) | at least 3 mA | 5.39 | 3.81 | 7.12 | |
| Settling after start-up (startup) | at most 10 us | 6.67 | 8.02 | 5.45 | |
| Macro gain, -40 dBm tone (macro) | at least 14 dB | 17.7 | 16.4 | 18.9 | |
| Detector slope at ATEST (detector) | at least 2 mV/dB | 3.10 | 2.57 | 3.67 | |
| Greatest HBT VCE at -10 dBm (breakdown) | at most 1.6 V | | | 1.48 | |
| Replica offset at ATEST (replica) | at most 3 mV | 0.0 | 0.0 | 0.0 | 1.5 |
| S11 at ff, 3.6 V, -40 C (sparam, project row) | at most -8 dB | | | | -11.1 |
| NF at ss, 3.0 V, 85 C (noise, project row) | at most 4.5 dB | | 3.85 | | |
| S21 at ss, 3.0 V, 85 C (sparam, project row) | at least 14 dB | | 15.3 | | |
| Model gain against transistors (model) | within 0.5 dB | 1.2e-5 | 2.3e-5 | 1.6e-5 | |
| IIP3 on the model, stretch (model) | at least -10 dBm | -13.4 | -13.2 | -12.6 | |
| S21 of the model at 2.44 GHz (model, project row) | at least 14 dB | 17.7 | 16.4 | 18.9 | |
| Production test reading at 27 C and 3.3 V (tester, project row) | at least 40 mV | 55.0 | 43.1 | 73.1 | |

Every item not yet met stands in `signoff/pending` with its reason: the stretch row iip3, Magic's DRC reports on kit cells and MIM plates, and R3's current density at ff_hot, where the kit's rsil model warns on R3 and the reference's emitter resistor. The stretch row iip3 is missed at every corner (-13.4 dBm at worst), and signoff only notes a missed stretch row, so it stands in the list under its own key.

The three model rows are figures of the Verilog-A model (`model/spelt.va`), whose parameters the model bench derives at each corner from block runs on the same netlist (lna_core extracted, the other cells schematic); model_gain compares it with the transistors' S21 on that netlist. The model's gain matches the transistors' S21 at 2.44 GHz to within 1e-4 dB, because its parameters are the admittances of Q1, Q2 and the rest of the macro at one operating point. At tt the model's IIP3 is -13.4 dBm and two tones on the transistors give -12.4 dBm. Its detector slope reads 3.48 mV/dB at tt against the detector bench's 3.10 (the [model note](doc/model.md) and the datasheet give the comparison at every corner). The figure of merit of the reference paper's section 5.4, equation 34, is -12.3 at tt, the worst corner, against the paper's 19.2 from one corner with ideal passives. The production test reads a good part at 55.0 mV at tt against its limit of 40 mV (one tone of -22 dBm, 27 C and 3.3 V), and the project row tester_reading holds that at every process corner; its ss_cold and ff_hot columns are those corners' process at 27 C and 3.3 V (`signoff sim signoff/spelt.toml tester --corner tt,ss_cold,ff_hot -j 3`, made after the sign-off run). The planted coil fault (every coil's Q typed as 1.2) takes the model's S21 to 6.8 dB and is caught by the model's own gain row.

NF was read about 0.2 dB high until this run, because the noise benches gave the 50 ohm source `temp=16.85`, which this ngspice takes as 27 C plus that value, so the source sat at 317 K. The source is now noiseless and its 290 K noise is added in the formula (design review case 21).

The three project rows on the sparam and noise benches reach crossings of the specification's ranges (ss_cold at 85 C, and ff_hot at -40 C with ten mismatch samples). The breakdown run ramps a -10 dBm burst over 200 ns, holds it to 600 ns, ends it within 20 ns and runs to 1000 ns. Q2 peaks at 1.48 V and Q1 at 1.31 V during the burst. After it, VREG peaks at 2.33 V and Q2 stays below 1.25 V. The curing steps are in `runs/breakdown_attempts.md`. The supply current at tt rose from 6.3 to 7.1 mA with the cure, because the cascode base divider is now stiffer. The detector slope at ss_cold (2.57 mV/dB) fell with the gain there, because the follower works in its square-law range at these levels.

![S21, S11 and the input impedance at the three corners](doc/sparam.png)

The plot is generated by `make plots` (benches/sparam.sp at each corner with lna_core extracted, then `doc/plots/sparam.gp`). The wiring of Q1's row adds a fixed capacitance at the base that no corner moves, so with L1 at 12.15 nH the match holds S11 at or below -12.2 dB in band at every corner. |Zin| varies 0.3 to 1.0 dB across the band (zin_flat_band_db).

### Crossings

`make crossings` ran each block's shortest bench and the sparam and noise benches at six crossings of the specification's ranges, with lna_core extracted (`runs/crossings.txt`). Every row held there. The thinnest figures were S21 of 15.3 dB and NF of 4.02 dB at ss, 85 C and 3.0 V, and S11 of -11.8 dB at ff, -40 C and 3.6 V. `make review` wrote the design review records in `runs/`: every HBT's DC VCE is below 1.6 V at nine corners and crossings with no safe-operating warning (`runs/hbt_dc.txt`).

### Drawn core

![lna_core as drawn](doc/layout.png)

`layout/lna_core.tcl` draws lna_core in Magic, 319 x 197 um. Q1's 18 units and the mirror's reference unit share one row with a dummy at each end, Q2's six units sit in a row above, and the reference's cascode and the four helper units stand above the reference unit. R3 sits under the middle of the row, with C5 and C6 beside it, on one ground plate that taps the substrate. A contacted ptap ring goes round the cell. The PNG is generated by `make layout-plot` (`doc/plots/layout.py`).

| Check (command) | Figure |
|---|---|
| KLayout DRC, the kit's deck (`signoff run signoff/lna_core.toml`) | 0 errors |
| LVS, Magic and netgen (same run) | match |
| core_s21, the core alone on bias_ref's schematic (same run) | 16.4 dB at ss_cold, 17.8 at tt, 19.0 at ff_hot, against at least 14 |
| Bias cell's output headroom at 2.09 V and -40 C (core bench) | 0.33 V |
| Magic's full DRC, our own drawing (`make layout`) | 0 errors |
| Q1's emitter return, from squares (`make layout`) | 43 mohm, 4.3% of R3 |
| Q1's base strap, from squares (`make layout`) | 0.51 ohm |
| LU.b, farthest N+ point from a substrate tie (`make kit-rules`) | 14.3 um, at most 20 |
| Space beside a wide line, least found (`make kit-rules`) | Metal2 0.305 um (0.24), Metal5 0.600 um (0.6 beside lines over 10 um) |

That `signoff run` of `signoff/lna_core.toml` ended `SIGNOFF PASS`. Magic's full DRC style also reports 134 errors in or on the kit's npn13G2 cells and 43 from its TopMetal1 rules on MIM plates, none of which the kit's KLayout deck reports. They stand in `signoff/pending` as a tool row. The wiring resistances are not in the extracted netlist, because extraction is capacitance only. The schematic carries them, and `runs/layout.txt` holds the full print.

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

`make model` compiles the Verilog-A model with OpenVAF into `build/spelt.osdi`, which every simulation under signoff loads. `make sim` writes the leaf netlists and prints the macro, sparam and noise figures at tt. `make layout` draws lna_core into `build/lna_core.gds` with Magic, prints Magic's DRC count and the wiring resistances, and writes the LVS netlist. `make kit-rules` measures LU.b and the wide-line spacing rules on the drawn core with our own script. `make test` runs all of these, the known-answer tests of the Tcl measurements, the model and the kit-rule script, then `signoff run` on `signoff/spelt.toml` and on `signoff/lna_core.toml`, and prints `signoff/pending`.

Outside CI, `make crossings` runs each block's shortest bench and the sparam and noise benches at the six crossings and writes `runs/crossings.txt`. `make review` runs the design review records under `runs/`. `make sim-schematic BENCH=sparam CORNER=tt` simulates the macro with lna_core's schematic and its wire loads, for design work. `make plots`, `make plots-model` and `make layout-plot` redraw the PNG files in `doc/`.

The build needs ngspice 45 with the kit's OSDI models, OpenVAF, xschem, Magic, netgen, KLayout with its Python module and NumPy, Tcl 8.6, GNU make, patch, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. The kit-rule script is Python because KLayout's geometry library has no Tcl binding.

## Layout of the tree

| Path | What it holds |
|---|---|
| `schematics/` | the five xschem leaf cells |
| `cells/` | the top level `spelt` and the coil models, hand-written SPICE |
| `layout/` | the Magic script that draws lna_core, its KLayout PCell helper, and the kit-rule script |
| `benches/` | the sign-off benches and the core's own bench; `benches/blocks/` holds block benches, `benches/review/` the review decks and `review.toml`, the configuration with the crossings |
| `model/` | the Verilog-A model, the Tcl procedures of its bench (parameter files, network algebra, ngspice runs) and its gain and compression scripts |
| `meas/` | Tcl measurements run after a bench or by the model bench |
| `tests/` | their known-answer tests, with inputs and the generator of the kit-rule layouts in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the model note, the production test procedure, the design review table, the design failures and the plots with their generators |
| `runs/` | records of runs made outside CI |
