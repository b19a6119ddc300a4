# SPELT

SPELT is a 2.4 GHz low-noise amplifier macro for the Bluetooth LE receiver of a wireless microcontroller, in IHP SG13G2. A cascode npn13G2 stage with an L-C ladder at the input device's base gives about 17.3 dB of gain across 2.402 to 2.480 GHz at the typical corner, and a bypass of about -6 dB takes strong inputs in low gain. A capless LDO makes the LNA's 2.2 V rail from the 3.3 V pin that the CPU and flash share, a PTAT reference with a beta-helper mirror sets the bias, and an HBT peak detector with a replica lets a production tester read the gain as a DC level on an analog test pin. Nothing is trimmed.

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
  GAIN ---------------------------------------> test_mux --GAINB--> bias_ref, lna_core (bypass)
```

## Results

The figures below come from the CI run on a clean clone (`bash .ci/run` with an empty HOME) of the last commit that changed code, 257207e, which ended `SIGNOFF PASS` for both configurations. A second clean-clone run, of the commit that brought these documents, ended the same way and took 29 min 32 s on 8 cores with nothing else running, within the 30 minutes that CI may take by 28 s (see CI time below). In every bench lna_core is the drawn core as Magic extracts it (capacitance only), while bias_ref, the LDO, the detector and the test mux are their xschem schematics with estimated wire loads. signoff's own table calls each figure "met on the schematic" because those four cells stay schematic; each run's netlist begins "lna_core, extracted by Magic". The three corners are those of the specification: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, wcs passives and HBTs) and ff_hot (3.6 V, 85 C, bcs). Mismatch figures are the worst of ten fixed-seed samples at tt. Every row below holds GAIN high unless it names low gain.

| Row (bench) | Limit | tt | ss_cold | ff_hot | Mismatch, worst |
|---|---|---|---|---|---|
| S21 in band (sparam) | at least 14 dB | 17.3 | 15.9 | 18.6 | 16.9 |
| S11 in band (sparam) | at most -8 dB | -18.5 | -12.6 | -12.4 | |
| S11, stretch (sparam) | at most -12 dB | -18.5 | -12.6 | -12.4 | |
| mu, 0.1 to 20 GHz (sparam) | at least 1 | 1.079 | 1.067 | 1.093 | |
| NF in band (noise) | at most 4.5 dB | 2.99 | 2.57 | 3.22 | |
| Rejection at 100 kHz (psrr) | at least 26 dB | 48.1 | 47.6 | 48.4 | |
| Rejection at 10 MHz (psrr) | at least 12 dB | 22.3 | 24.3 | 20.0 | |
| LDO phase margin (ldo_loop) | at least 45 deg | 55.1 | 54.3 | 55.8 | |
| LDO gain margin (ldo_loop) | at least 10 dB | 15.8 | 16.6 | 15.2 | |
| Supply current, high gain (current) | at most 9 mA at tt | 7.13 | | | 7.54 |
| Rail after start-up (startup) | 2.09 to 2.31 V | 2.200 | 2.200 | 2.200 | |
| Rail peak (startup) | at most 2.31 V | 2.200 | 2.229 | 2.200 | |
| Q1 current after start-up (startup) | at least 3 mA | 5.39 | 3.81 | 7.12 | |
| Settling after start-up (startup) | at most 10 us | 6.66 | 8.03 | 5.45 | |
| Macro gain, -40 dBm tone (macro) | at least 14 dB | 17.4 | 16.1 | 18.6 | |
| Detector slope at ATEST (detector) | at least 2 mV/dB | 2.98 | 2.48 | 3.54 | |
| Greatest HBT VCE at -10 dBm (breakdown) | at most 1.6 V | | | 1.47 | |
| Replica offset at ATEST (replica) | at most 3 mV | 0.0 | 0.0 | 0.0 | 1.8 |
| S11 at ff, 3.6 V, -40 C (sparam, project row) | at most -8 dB | | | | -11.5 |
| NF at ss, 3.0 V, 85 C (noise, project row) | at most 4.5 dB | | 3.91 | | |
| S21 at ss, 3.0 V, 85 C (sparam, project row) | at least 14 dB | | 15.3 | | |
| Model gain against transistors (model) | within 0.5 dB | 0.011 | 0.008 | 0.015 | |
| IIP3 on the model, stretch (model) | at least -10 dBm | -13.1 | -12.9 | -12.3 | |
| S21 of the model at 2.44 GHz (model, project row) | at least 14 dB | 17.4 | 16.1 | 18.6 | |
| Production test reading at 27 C and 3.3 V (tester, project row) | at least 40 mV | 53.1 | 43.1 | 68.4 | |
| Gain step, high minus low gain (sparam, project row) | at least 12 dB | 22.7 | 20.9 | 24.4 | |
| S11 in band, low gain (sparam, project row) | at most -8 dB | -11.0 | -11.0 | -10.8 | |
| mu, low gain (sparam, project row) | at least 1 | 1.045 | 1.041 | 1.049 | |
| NF in band, low gain (noise, project row) | at most 10 dB | 5.69 | 4.40 | 6.74 | |
| Input 1 dB compression, low gain, transistors (compression, project row) | at least -15 dBm, tt | +13.0 | | | |
| The same on the model (model, project row) | at least -15 dBm | +13.1 | +12.5 | +13.7 | |
| Greatest HBT VCE at -10 dBm, low gain (breakdown_low, project row) | at most 1.6 V | | | 1.21 | |
| Supply current, low gain (gain_switch, project row) | at most 9 mA at tt | 1.75 | | | |
| Q1 current within 5% after GAIN rises (gain_switch, project row) | at most 2 us | 1.01 | 1.47 | 0.67 | |
| VREG through both GAIN edges (gain_switch, project rows) | 2.09 to 2.31 V | 2.126 to 2.273 | 2.137 to 2.260 | 2.117 to 2.288 | |
| Greatest HBT VCE through both GAIN edges (gain_switch, project row) | at most 1.6 V | 1.32 | 1.44 | 1.26 | |
| Greatest HBT VCE after GAIN falls, 10 ps steps (gain_fall, project row) | at most 1.6 V | 1.30 | | 1.25 | |
| Step screen, high-gain minus low-gain reading at 27 C and 3.3 V (tester_step, project row) | at least 0 mV | 8.11 | 5.65 | 11.26 | |

Every item not yet met stands in `signoff/pending` with its reason: the stretch row iip3, Magic's DRC reports on kit cells and MIM plates, the four cells that are not drawn yet (bias_ref, the LDO, the detector and the test mux, each with its locked cell row), the LDO's load release after a -10 dBm burst (design review case 25), one tool row on signoff, and the short-step part of the production test, which fails the step screen by oscillating rather than by its step. The stretch row iip3 is missed at every corner, and signoff only notes a missed stretch row, so it stands in the list under its own key. Three attempts to raise it are recorded in `runs/iip3_attempts.md` (schematic runs); none held every row, and none is kept.

The model rows are figures of the Verilog-A model (`model/spelt.va`), whose parameters the model bench derives at each corner from block runs on the same netlist (lna_core extracted, the other cells schematic); model_gain compares it with the transistors' S21 on that netlist. The model's gain matches the transistors' S21 at 2.44 GHz to within 0.02 dB, because its parameters are the admittances of Q1, Q2 and the rest of the macro at one operating point (the error was 1e-4 dB before lna_core was redrawn with MRD's gate on gclamp, and the change is not traced). At tt the model's IIP3 is -13.1 dBm and two tones on the whole macro give -11.9 dBm (compression bench). Its detector slope reads 3.15 mV/dB at tt against the detector bench's 2.98 (the [model note](doc/model.md) gives the comparison). The figure of merit of the reference paper's section 5.4, equation 34, is -12.4 at tt against the paper's 19.2 from one corner with ideal passives. The production test reads a good part at 53.1 mV at tt against its limit of 40 mV (one tone of -22 dBm, 27 C and 3.3 V), and the project row tester_reading holds that at every process corner; its ss_cold and ff_hot columns are those corners' process at 27 C and 3.3 V. The planted coil fault (every coil's Q typed as 1.2) is caught by the model's own S21 row.

The breakdown run ramps a -10 dBm burst over 200 ns, holds it to 600 ns, ends it within 20 ns and runs to 1000 ns. Q2 peaks at 1.47 V and Q1 at 1.27 V during the burst. After it, VREG peaks at 2.33 V and Q2 stays below 1.26 V. The curing steps are in `runs/breakdown_attempts.md`. The detector slope at ss_cold (2.48 mV/dB) falls with the gain there, because the follower works in its square-law range at these levels.

![S21, S11 and the input impedance at the three corners](doc/sparam.png)

The plot is generated by `make plots` (benches/sparam.sp at each corner with lna_core extracted, then `doc/plots/sparam.gp`). The wiring of Q1's row adds a fixed capacitance at the base that no corner moves, and with L1 at 11.85 nH and the off bypass in circuit the match holds S11 at or below -12.3 dB in band at every corner in the plotted run (`make plots` before MRD's gate moved; -12.35 dB in the CI run).

### CI time

The second clean-clone run took 29 min 32 s (1772 s): about a minute to build, 1034 s for the spec check, 670 s for the planted faults and under a minute for lna_core's own configuration. The planted coil fault reruns the whole model bench at the three corners, and signoff ran two of those at a time, so the faults alone take about 12 minutes; the bench's ten one-tone runs on the bypass and its input-device runs take most of its 6 minutes a corner. That is the next cut. The spec check's runs, with the longest first:

| Bench | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|
| breakdown | 1 | 828 | 828 |
| compression | 1 | 493 | 493 |
| model | 3 | 420 | 1180 |
| detector | 3 | 405 | 1186 |
| tester_step | 3 | 381 | 1048 |
| tester | 3 | 324 | 852 |
| gain_fall | 2 | 249 | 491 |
| breakdown_low | 1 | 192 | 192 |
| macro | 3 | 92 | 238 |
| the other eight benches | 64 | 26 | 458 |

The times are from the run folders' file times. The long transient benches run on KLU, and the low-gain benches at a chgtol of 3e-14 C (`runs/step_control.txt`).

### Low-gain mode

S21 in low gain at 2.44 GHz is -5.5 dB at tt, -5.0 dB at ss_cold and -5.9 dB at ff_hot (the transistors' S21 that the model bench reads). The low-gain IIP3 on the transistors at tt is +28.4 dBm (iip3_low_dbm of the compression bench, two tones of -5 dBm). The planted fault that drives the bypass's shunt switch with GAINB takes S11 in low gain to -6.4 dB at tt (schematic) and is caught by s11_low. With every crossing of `make crossings` (run before MRD's gate moved), S11 in low gain is at most -9.83 dB and the step at least 21.9 dB. The three candidates for the mode are compared in the design review.

The gain switching bench runs ngspice with its truncation-error floor on charge (chgtol) at 3e-14 C, three times the default. At the default, with lna_core extracted and GAIN low, the step control chattered at 11 GHz and about 1 uV on the input network, which an `.ac` run shows is no resonance of the circuit; the steps stayed near 4 ps and the run took over 17 minutes a corner, where it now takes about 20 s (`runs/step_control.txt`). Those longer steps cannot resolve an oscillation near 3 GHz. A run of the falling edge at tt with steps of at most 10 ps found a burst of about 35 ns at 3.05 GHz, 1.2 V peak to peak at RFOUT, in which Q2's VCE reached 1.85 V, where the gain_switch bench read 1.32 V. MRD took its gate from gser and opened the load's damping as soon as GAIN fell, while the core's bias was still ramping down and L1 was not yet grounded; the schematic, with its wire resistances, did not ring. MRD's gates now take gclamp, which rises with MBC's clamp after the bias has gone, and lna_core is redrawn with it. The fine-step runs of both edges at the three corners then show no burst (`runs/step_control.txt`), and the bench gain_fall (the falling edge with 10 ps steps, at tt and ff_hot) keeps that in CI as the row gain_fall_vce.

![S21 and S11 in both gains](doc/sparam_modes.png)

### Crossings

`make crossings` ran each block's shortest bench and the sparam and noise benches at six crossings of the specification's ranges, with lna_core extracted (`runs/crossings.txt`). Every row held there. The thinnest figures were S21 of 15.3 dB and NF of 4.02 dB at ss, 85 C and 3.0 V, and S11 of -11.8 dB at ff, -40 C and 3.6 V. `make review` wrote the design review records in `runs/`: every HBT's DC VCE is below 1.6 V at nine corners and crossings with no safe-operating warning (`runs/hbt_dc.txt`), and every kit resistor's DC current is at most 0.49 of the kit's limit for its type at ff_hot and 0.41 at ss_cold, with R3 at 0.18 mA/um against 2 (`runs/current_density.txt`, schematic of every cell). The jmax and vmax warnings of the kit's resistor model at ff_hot come from solver iterates that did not converge, and the DC run prints none.

### Drawn core

![lna_core as drawn](doc/layout_lna_core.png)

`layout/lna_core.tcl` draws lna_core in Magic, 319 x 212 um. Q1's 18 units and the mirror's reference unit share one row with a dummy at each end, Q2's six units sit in a row above, and the reference's cascode and the four helper units stand above the reference unit, their collectors on helper_col, which runs on Metal3 to RCB2 and RCB3 at the right end of the L2A strap. R3 sits under the middle of the row, with C5 and C6 beside it, on one ground plate that taps the substrate. The low-gain bypass runs along the bottom: CBI right of CIN takes RFIN on its top plate from CIN's bottom plate, MB1 beside it, MBS on the bymid line, then MB2 and CBO under COUT, whose bottom plate (RFOUT) feeds CBO's top plate. MRD stands right of C2 over COUT's top edge, with RD between its drains and COUT's top plate (L3B), and takes VREG from RCB1's column on TopMetal2; its gate bar takes gclamp on Metal4, which runs from the clamp's via stack along y = -62 um and up a free column at x = 216 um. MBC stands left of C5 with its drains on L1B's pad; CGC, RGC and MGC sit at the lower left. The sg13_hv MOS devices are Magic's generated cells with their guard rings. A contacted ptap ring goes round the cell. The PNG is generated by `make layout-plot` (`doc/plots/layout.py`).

| Check (command) | Figure |
|---|---|
| KLayout DRC, the kit's deck (`signoff run signoff/lna_core.toml`) | 0 errors |
| LVS, Magic and netgen (same run) | match |
| core_s21, the core alone on bias_ref's schematic (same run) | 16.2 dB at ss_cold, 17.5 at tt, 18.7 at ff_hot, against at least 14 |
| Bias cell's output headroom at 2.09 V and -40 C (core bench) | 0.33 V |
| Magic's full DRC, our own drawing (`make layout`) | 0 errors |
| Q1's emitter return, from squares (`make layout`) | 43 mohm, 4.3% of R3 |
| Q1's base strap, from squares (`make layout`) | 0.51 ohm |
| LU.b, farthest N+ point from a substrate tie (`make kit-rules`) | 14.3 um, at most 20 |
| Space beside a wide line, least found (`make kit-rules`) | Metal1 0.300 um (0.22), Metal2 0.305 um (0.24) and 0.700 um (0.6 beside lines over 10 um), Metal5 0.600 um (0.6 beside lines over 10 um) |

That `signoff run` of `signoff/lna_core.toml` ended `SIGNOFF PASS` in the CI run named under Results, after MRD's gate moved to gclamp. Magic's full DRC style also reports 192 errors, every one inside a kit cell or on a MIM plate, and the kit's KLayout deck reports none of them. Of these, 134 lie in the kit's npn13G2, six in the cell itself and four LU.d on each of its 32 instances however it is wired, and 58 come from Magic's TopMetal1 rules on the MIM plates. They stand in `signoff/pending` as a tool row. The wiring resistances are not in the extracted netlist, because extraction is capacitance only. The schematic carries them, and `runs/layout.txt` holds the full print.

At tt, the macro with the extracted core as first drawn for the low-gain mode, before MRD's gate moved to gclamp (`signoff sim signoff/spelt.toml sparam --corner tt`, and `noise`), against lna_core's schematic with its wire loads (`make sim-schematic BENCH=sparam CORNER=tt`, and `BENCH=noise`):

| Figure | Extracted core | Schematic | Limit |
|---|---|---|---|
| s21_min_db | 17.26 | 17.36 | at least 14 |
| s11_max_db | -15.57 | -17.16 | at most -8 (stretch -12) |
| mu_min | 1.078 | 1.105 | above 1 |
| s21_low_max_db | -5.64 | -5.99 | |
| s11_low_max_db | -11.34 | -14.68 | at most -8 |
| gain_step_db | 22.89 | 23.35 | at least 12 |
| mu_low_min | 1.057 | 1.063 | above 1 |
| nf_max_db | 2.83 | 2.87 | at most 4.5 |
| nf_low_max_db | 5.84 | 6.24 | at most 10 |

The extracted netlist gives RFIN 45 fF to VSS, most of it CIN's bottom plate, and byin 32 fF, from CBI's bottom plate, which the schematic puts on byin; through the 4 pF that load hangs on RFIN as well and is the likely cause of most of the difference in S11 (no run has separated it). CBO's bottom plate puts 32 fF on byout, and so on RFOUT, the same way. At ss_cold (`--corner ss_cold --samples 0`) S11 reads -11.40 dB with this core against -12.43 on the schematic, so the stretch row of -12 dB is missed there; S21 is 15.88 against 16.01, and at ff_hot S11 is -12.55.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V, shared with the CPU and flash |
| VSS | ground | one ground, tied to the substrate |
| VREF | input | 1.2 V reference, draws no current while EN is high |
| EN | input | static, VDD logic; low turns every block off and discharges VREG |
| TEST | input | static, VDD logic; high routes the detector to ATEST |
| GAIN | input | static, VDD logic; high for high gain, low for the low-gain bypass |
| RFIN | input | 50 ohm RF input, DC-blocked inside |
| RFOUT | output | to the mixer, DC-blocked inside and held at 0 V by 200 ohm |
| ATEST | output | analog test pin, into a tester channel of 1 Mohm and 20 pF |

| EN | GAIN | TEST | Mode | RF path | ATEST |
|---|---|---|---|---|---|
| 0 | x | x | off | none | both gates open |
| 1 | 1 | 0 | normal, high gain | cascode, about 17.5 dB | replica follower, the zero-signal level |
| 1 | 0 | 0 | normal, low gain | bypass, about -6 dB, core off | replica follower |
| 1 | x | 1 | test | as set by GAIN | detector follower |

In low gain bias_ref steers the core's share of IREF to ground, MBC grounds L1 so that the off input device does not load RFIN, and a T of sg13_hv NMOS switches with 4 pF blocks joins RFIN to RFOUT. The shunt switch of the T grounds its middle in high gain. The detector keeps its bias in both gains. A change of GAIN takes the core's current to within 5% of its final value in under 2 us, and while EN is low GAIN does nothing.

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
