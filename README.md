# SPELT

SPELT is a 2.4 GHz low-noise amplifier macro for the Bluetooth LE receiver of a wireless microcontroller, in IHP SG13G2. A cascode npn13G2 stage with an L-C ladder at the input device's base gives about 17.1 dB of gain across 2.402 to 2.480 GHz at the typical corner, and a bypass of about -6 dB takes strong inputs in low gain. A capless LDO makes the LNA's 2.2 V rail from the 3.3 V pin that the CPU and flash share, a PTAT reference with a beta-helper mirror sets the bias, and an HBT peak detector with a replica lets a production tester read the gain as a DC level on an analog test pin. Nothing is trimmed.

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

The figures below come from the CI run on a clean clone (`bash .ci/run` with an empty HOME) of commit 1f60044, the last that changed a circuit or a bench (see CI time below). Its `signoff run` of `signoff/spelt.toml` met all 45 rows and caught the three planted faults; it ended `SIGNOFF FAIL` only because the row tester_reading, then at 40 mV, passed while it stood in `signoff/pending`. Its limit is now the production test's 55 mV, derived again with every cell drawn (the [production test procedure](doc/tester_procedure.md)), which the slow process corner misses and `signoff/pending` lists; no figure changed with that limit. The bias loop's and the slow hot detector's configurations and the cells' own ended `SIGNOFF PASS`, except the detector's, which ended `SIGNOFF OPEN` on its voided row. In every bench all five cells are as drawn, extracted by Magic (capacitance only) with each MOS device's fingers merged back into one device, and the wire loads between the cells stay in the hand-written top. The three corners are those of the specification: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, wcs passives and HBTs) and ff_hot (3.6 V, 85 C, bcs). Mismatch figures are the worst of ten fixed-seed samples at tt. Every row below holds GAIN high unless it names low gain.

| Row (bench) | Limit | tt | ss_cold | ff_hot | Mismatch, worst |
|---|---|---|---|---|---|
| S21 in band (sparam) | at least 14 dB | 17.1 | 15.8 | 18.4 | 16.7 |
| S11 in band (sparam) | at most -8 dB | -18.7 | -12.7 | -12.3 | |
| S11, stretch (sparam) | at most -12 dB | -18.7 | -12.7 | -12.3 | |
| mu, 0.1 to 20 GHz (sparam) | at least 1 | 1.085 | 1.073 | 1.100 | |
| NF in band (noise) | at most 4.5 dB | 3.00 | 2.58 | 3.23 | |
| Rejection at 100 kHz (psrr) | at least 26 dB | 52.1 | 51.1 | 48.5 | |
| Rejection at 10 MHz (psrr) | at least 12 dB | 23.4 | 22.4 | 24.1 | |
| LDO phase margin (ldo_loop) | at least 45 deg | 92.2 | 86.6 | 95.3 | |
| LDO gain margin (ldo_loop) | at least 10 dB | 12.8 | 13.2 | 11.6 | |
| Supply current, high gain (current) | at most 9 mA at tt | 7.02 | | | 7.56 |
| Rail after start-up (startup) | 2.09 to 2.31 V | 2.203 | 2.207 | 2.199 | |
| Rail peak (startup) | at most 2.31 V | 2.203 | 2.207 | 2.199 | |
| Q1 current after start-up (startup) | at least 3 mA | 5.25 | 3.71 | 6.94 | |
| Settling after start-up (startup) | at most 10 us | 6.87 | 8.48 | 5.66 | |
| Macro gain, -40 dBm tone (macro) | at least 14 dB | 17.2 | 16.0 | 18.4 | |
| Detector slope at ATEST (detector) | at least 2 mV/dB | 3.59 | 3.09 | 4.16 | |
| Greatest HBT VCE at -10 dBm, 85 C, 200 ns rise (breakdown) | at most 1.6 V | | | 1.47 | |
| Replica offset at ATEST (replica) | at most 3 mV | 0.0 | 0.0 | 0.0 | 1.4 |
| S11 at ff, 3.6 V, -40 C (sparam, project row) | at most -8 dB | | | | -11.2 |
| NF at ss, 3.0 V, 85 C (noise, project row) | at most 4.5 dB | | 3.91 | | |
| S21 at ss, 3.0 V, 85 C (sparam, project row) | at least 14 dB | | 15.2 | | |
| Model gain against transistors (model) | within 0.5 dB | 0.009 | 0.006 | 0.013 | |
| IIP3 on the model, stretch (model) | at least -10 dBm | -13.1 | -12.8 | -12.3 | |
| S21 of the model at 2.44 GHz (model, project row) | at least 14 dB | 17.3 | 16.0 | 18.5 | |
| Production test reading at 27 C and 3.3 V (tester, project row) | at least 55 mV | 67.3 | 53.9 | 87.3 | |
| Gain step, high minus low gain (sparam, project row) | at least 12 dB | 22.7 | 20.8 | 24.4 | |
| S11 in band, low gain (sparam, project row) | at most -8 dB | -11.3 | -11.4 | -11.1 | |
| mu, low gain (sparam, project row) | at least 1 | 1.054 | 1.049 | 1.059 | |
| NF in band, low gain (noise, project row) | at most 10 dB | 5.81 | 4.51 | 6.87 | |
| Input 1 dB compression, low gain, transistors (compression, project row) | at least -15 dBm, tt | +13.7 | | | |
| The same on the model (model, project row) | at least -15 dBm | +13.6 | +13.0 | +14.5 | |
| Greatest HBT VCE at -10 dBm, low gain (breakdown_low, project row) | at most 1.6 V | | | 1.21 | |
| Supply current, low gain (gain_switch, project row) | at most 9 mA at tt | 1.77 | | | |
| Q1 current within 5% after GAIN rises (gain_switch, project row) | at most 2 us | 1.06 | 1.52 | 0.70 | |
| VREG through both GAIN edges (gain_switch, project rows) | 2.09 to 2.31 V | 2.165 to 2.255 | 2.174 to 2.249 | 2.158 to 2.262 | |
| Greatest HBT VCE through both GAIN edges (gain_switch, project row) | at most 1.6 V | 1.32 | 1.44 | 1.25 | |
| Greatest HBT VCE after GAIN falls, 10 ps steps (gain_fall, project row) | at most 1.6 V | 1.30 | | 1.25 | |
| Step screen, high-gain minus low-gain reading at 27 C and 3.3 V (tester_step, project row) | at least 0 mV | 10.75 | 7.57 | 14.76 | |
| VREG through the supply steps, no RF (supply_step, project rows) | 2.09 to 2.31 V | 2.177 to 2.244 | 2.185 to 2.237 | 2.171 to 2.246 | |
| Q1 current through the supply steps (supply_step, project row) | at most 10% | 0.66 | 0.59 | 0.66 | |
| VREG after a -10 dBm burst ending over 20 ns (breakdown, project row) | at most 2.31 V | | | 2.295 | |

Every item not yet met stands in `signoff/pending` with its reason: the stretch row iip3, the production test's reading of a good part at the slow process corner (53.9 mV against the 55 mV limit; two attempts are recorded in `runs/tester_reading_attempts.md`), the detector's own cell row, which signoff voids because the locked row carries no reason for a cell without VDD, Magic's DRC reports on kit cells and MIM plates, one more tool row on signoff, and the short-step part of the production test, which fails the step screen by oscillating rather than by its step. The stretch row iip3 is missed at every corner, and signoff only notes a missed stretch row, so it stands in the list under its own key. Three attempts to raise it are recorded in `runs/iip3_attempts.md` (schematic runs); none held every row, and none is kept.

The model rows are figures of the Verilog-A model (`model/spelt.va`), whose parameters the model bench derives at each corner from block runs on the same netlist (every cell extracted); model_gain compares it with the transistors' S21 on that netlist. The model's gain matches the transistors' S21 at 2.44 GHz to within 0.014 dB, because its parameters are the admittances of Q1, Q2 and the rest of the macro at one operating point (the error was 1e-4 dB before lna_core was redrawn with MRD's gate on gclamp, and the change is not traced). At tt the model's IIP3 is -13.1 dBm and two tones on the whole macro give -11.9 dBm (compression bench). Its detector slope reads 3.95 mV/dB at tt against the detector bench's 3.59 (the [model note](doc/model.md) gives the comparison). The figure of merit of the reference paper's section 5.4, equation 34, is -12.5 at tt against the paper's 19.2 from one corner with ideal passives. The production test reads a good part at 67.3 mV at tt against its limit of 55 mV (one tone of -22 dBm, 27 C and 3.3 V), and the project row tester_reading holds that at tt and at the fast process corner but not at the slow one; its ss_cold and ff_hot columns are those corners' process at 27 C and 3.3 V. The planted coil fault (every coil's Q typed as 1.2) is caught by the model's own S21 row.

The breakdown run ramps a -10 dBm burst over 200 ns, holds it to 600 ns, ends it within 20 ns and runs to 1000 ns. Its figures hold for that envelope at 85 C only: at fast process and -40 C, or with a burst that rises or ends within a few nanoseconds, Q2 passes 1.6 V or VREG 2.31 V. Q2 peaks at 1.47 V and Q1 at 1.27 V during the burst. After it, Q1's base feed holds Q1 off for about 50 ns, so the LDO sees a release of about 13 mA, and VREG peaks at 2.295 V, which the row vreg_after_burst holds at 2.31 V; Q2 stays below 1.26 V. The curing steps are in `runs/breakdown_attempts.md`, and those of the LDO's load release in `runs/ldo_load_release.md`. The supply-step bench steps VDD from 3.3 to 3.0 V and from 3.0 to 3.6 V in 5 ns through 0.5 ohm and 2 nH with no RF, at every corner. The detector slope at ss_cold (3.09 mV/dB) falls with the gain there, because the follower works in its square-law range at these levels; the slow process at 85 C, with less gain still, has its own configuration (below).

![S21, S11 and the input impedance at the three corners](doc/sparam.png)

The plot is generated by `make plots` (benches/sparam.sp at each corner with lna_core extracted and the other cells schematic, before they were drawn, then `doc/plots/sparam.gp`); it has not been redrawn with every cell extracted. The wiring of Q1's row adds a fixed capacitance at the base that no corner moves, and with L1 at 11.85 nH and the off bypass in circuit the match holds S11 at or below -12.3 dB in band at every corner in the plotted run (`make plots` before MRD's gate moved). With every cell extracted the CI run reads -12.31 dB at ff_hot, its worst corner.

### CI time

The clean-clone run of the commit after 1f60044 whose only changes were documents and the tester_reading limit (04eb8a4), alone on the machine, took 46 min 36 s (2796 s) on 8 cores, with the same figures as the run of 1f60044: 1930 s for `signoff/spelt.toml` (1688 s of spec check and 240 s of planted faults), 212 s for `signoff/helper_loop.toml`, 432 s for `signoff/detector_hot.toml`, then 51 s for `signoff/lna_core.toml`, 19 s for `bias_ref.toml`, 9 s for `test_mux.toml`, 10 s for `detector.toml` and 17 s for `ldo.toml`. That is past the 30 minutes that the plan allows CI. The run of 58f9fd3, before the detector's divider changed, took 22 min 50 s, with 886 s of spec check for the macro. Every long RF transient now takes about 1.8 times as long (the breakdown run 1304 s against 688 s, the detector bench 641 s against 367 s); the steps that ngspice took were not counted, and the cause has not been traced. The macro's spec check in that run, with the longest runs first:

| Bench | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|
| breakdown | 1 | 1304 | 1304 |
| compression | 1 | 793 | 793 |
| detector | 3 | 641 | 1839 |
| tester_step | 3 | 601 | 1688 |
| tester | 3 | 565 | 1411 |
| gain_fall | 2 | 443 | 842 |
| breakdown_low | 1 | 325 | 325 |
| macro | 3 | 216 | 562 |
| model | 3 | 197 | 568 |
| the other nine benches | 67 | 40 | 1150 |

In the run of 58f9fd3 the bias loop's configuration ran 25 loop-gain runs of at most 25 s each and the power-up in 83 s.

The times are from the run folders' file times. The transient benches run on KLU, except the replica, current, start-up, macro and supply-step benches, and the low-gain benches at a chgtol of 3e-14 C (`runs/step_control.txt`). Before the fingers were merged, the macro bench at tt took 261 s with every cell extracted; the model bench runs its block runs four at a time.

### Low-gain mode

S21 in low gain at 2.44 GHz is -5.6 dB at tt, -5.1 dB at ss_cold and -6.0 dB at ff_hot (the transistors' S21 that the model bench reads). The low-gain IIP3 on the transistors at tt is +28.1 dBm (iip3_low_dbm of the compression bench, two tones of -5 dBm). The planted fault that drives the bypass's shunt switch with GAINB takes S11 in low gain to -6.4 dB at tt (schematic) and is caught by s11_low. With every crossing of `make crossings` (run before MRD's gate moved), S11 in low gain is at most -9.83 dB and the step at least 21.9 dB. The three candidates for the mode are compared in the design review.

The gain switching bench runs ngspice with its truncation-error floor on charge (chgtol) at 3e-14 C, three times the default. At the default, with lna_core extracted and GAIN low, the step control chattered at 11 GHz and about 1 uV on the input network, which an `.ac` run shows is no resonance of the circuit; the steps stayed near 4 ps and the run took over 17 minutes a corner, where it now takes about 20 s (`runs/step_control.txt`). Those longer steps cannot resolve an oscillation near 3 GHz. A run of the falling edge at tt with steps of at most 10 ps found a burst of about 35 ns at 3.05 GHz, 1.2 V peak to peak at RFOUT, in which Q2's VCE reached 1.85 V, where the gain_switch bench read 1.32 V. MRD took its gate from gser and opened the load's damping as soon as GAIN fell, while the core's bias was still ramping down and L1 was not yet grounded; the schematic, with its wire resistances, did not ring. MRD's gates now take gclamp, which rises with MBC's clamp after the bias has gone, and lna_core is redrawn with it. The fine-step runs of both edges at the three corners then show no burst (`runs/step_control.txt`), and the bench gain_fall (the falling edge with 10 ps steps, at tt and ff_hot) keeps that in CI as the row gain_fall_vce.

![S21 and S11 in both gains](doc/sparam_modes.png)

### Crossings

`make crossings` ran each block's shortest bench and the sparam and noise benches at six crossings of the specification's ranges, with lna_core extracted and the other cells still schematic, before they were drawn (`runs/crossings.txt`); it has not been run since. Every row held there. The thinnest figures were S21 of 15.3 dB and NF of 4.02 dB at ss, 85 C and 3.0 V, and S11 of -11.8 dB at ff, -40 C and 3.6 V. `make review` wrote the design review records in `runs/`: every HBT's DC VCE is below 1.6 V at nine corners and crossings with no safe-operating warning (`runs/hbt_dc.txt`), and every kit resistor's DC current is at most 0.49 of the kit's limit for its type at ff_hot and 0.41 at ss_cold, with R3 at 0.18 mA/um against 2 (`runs/current_density.txt`, schematic of every cell). The jmax and vmax warnings of the kit's resistor model at ff_hot come from solver iterates that did not converge, and the DC run prints none.

### Bias loop

The beta-helper loop runs from IREF through the four helper units to the feed, through RBR to the reference unit QR, and from QR's collector through its cascode QRC back to IREF. CREF (5 pF) on IREF sets its one dominant pole. CFF (0.15 pF) across RBR lets QR's base follow the feed at the loop's crossover, 99 to 167 MHz over the runs, so that RBR's spread capacitance and QR's base capacitance stay out of the loop there. The configuration `signoff/helper_loop.toml` (project rows, not locked) reads the loop's return ratio by double injection at a probe that takes the place of the top's join between IREF and QRC's collector (IRC), and runs a power-up with no kick at ff, 3.0 V and -40 C, where fast, cold HBTs give the loop its most gain. Its `signoff run` in the CI run named under Results, every cell extracted:

| Row (bench) | Limit | Worst | Where |
|---|---|---|---|
| Phase margin, three corners (helper_loop) | at least 50 deg | 84.7 | ss_cold |
| Phase margin, each process at both ends of the supply and temperature ranges (helper_loop) | at least 50 deg | 83.5 | tt, 3.6 V, -40 C |
| Phase margin, ten mismatch samples at ff, 3.0 V, -40 C (helper_loop) | at least 50 deg | 83.1 | sample 8 |
| Gain margin, each of the above (helper_loop) | at least 12 dB | 56.1 | ff, 3.0 V, -40 C, sample 4 |
| Q1's current peak to peak 10 to 11 us after power-up (helper_powerup) | at most 10 uA | 0.075 | ff, 3.0 V, -40 C |

The phase stays above -180 deg up to 10 GHz in every run, so each gain margin is the loop gain at 10 GHz, a bound. Extraction leaves out the wiring resistance, and ten times the drawn wiring's resistance in each branch of the loop moved the phase margin at ff, 3.0 V and -40 C by 0.4 deg. Without CFF the loop had 0.18 deg at ff, 3.0 V and -40 C and ended a power-up in a 54 MHz limit cycle. RBR and CFF add a slow tail of about 0.04 us to the settling after GAIN rises, which a larger CFF would lengthen. The attempts are in `runs/helper_loop.md`.

### Detector at the slow process and 85 C

At the slow process and 85 C the LNA gives its least gain and the follower, in its square-law range at these levels, loses level with the thermal voltage, so the detector's lowest step is thinnest there. The configuration `signoff/detector_hot.toml` (project rows, not locked) runs the detector bench at ss MOS with wcs resistors, capacitors and HBTs, 85 C, at 3.0 and 3.6 V. Its `signoff run` in the CI run named under Results, every cell extracted:

| Row (bench) | Limit | 3.0 V | 3.6 V |
|---|---|---|---|
| Detector slope at ATEST, ss, 85 C (detector) | at least 2 mV/dB | 2.57 | 2.55 |

CCD (0.75 pF) drives the followers' base with nothing else but the base's own 0.11 pF (the sixteen followers and their wiring), so the base gets 0.87 of RFOUT. With the earlier 0.5 pF CCD and a 0.1 pF CSD from the base to ground it got 0.71 and read 1.80 mV/dB at 3.0 V and 1.79 at 3.6 V. At ff_hot with -10 dBm the base's reverse bias reaches 0.20 V. The attempts are in `runs/detector_slow_hot.md`.

### Drawn core

![lna_core as drawn](doc/layout_lna_core.png)

`layout/lna_core.tcl` draws lna_core in Magic, 319 x 212 um. Q1's 18 units and the mirror's reference unit share one row with a dummy at each end, Q2's six units sit in a row above, and the reference's cascode and the four helper units stand above the reference unit, their collectors on helper_col, which runs on Metal3 to RCB2 and RCB3 at the right end of the L2A strap. QRC's collector leaves the cell on Metal1 as IRC, which the top joins to IREF through 1 mohm, where the helper loop's bench breaks the loop. RBR's ten bars stand left of the row, with CFF to their right, its top plate on the ref_base line and its bottom plate on the feed rise. R3 sits under the middle of the row, with C5 and C6 beside it, on one ground plate that taps the substrate. The low-gain bypass runs along the bottom: CBI right of CIN takes RFIN on its top plate from CIN's bottom plate, MB1 beside it, MBS on the bymid line, then MB2 and CBO under COUT, whose bottom plate (RFOUT) feeds CBO's top plate. MRD stands right of C2 over COUT's top edge, with RD between its drains and COUT's top plate (L3B), and takes VREG from RCB1's column on TopMetal2; its gate bar takes gclamp on Metal4, which runs from the clamp's via stack along y = -62 um and up a free column at x = 216 um. MBC stands left of C5 with its drains on L1B's pad; CGC, RGC and MGC sit at the lower left. The sg13_hv MOS devices are Magic's generated cells with their guard rings. A contacted ptap ring goes round the cell. The PNG is generated by `make layout-plot` (`doc/plots/layout.py`).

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

That `signoff run` of `signoff/lna_core.toml` ended `SIGNOFF PASS` in the CI run named under Results, after MRD's gate moved to gclamp. Magic's full DRC style also reports 193 errors, every one inside a kit cell or on a MIM plate, and the kit's KLayout deck reports none of them. Of these, 134 lie in the kit's npn13G2, six in the cell itself and four LU.d on each of its 32 instances however it is wired, and 59 come from Magic's TopMetal1 rules on the MIM plates. They stand in `signoff/pending` as a tool row. The wiring resistances are not in the extracted netlist, because extraction is capacitance only. The schematic carries them, and `runs/layout.txt` holds the full print.

### The other drawn cells

Each of the other four cells is drawn by its own Magic script under `layout/`, on the helpers of `layout/draw.tcl`, and has its own configuration, `signoff/CELL.toml`, with its one locked row on a bench of its own under `benches/cells/`. The figures are from the clean-clone CI run named under Results.

| Cell | Size (um) | Matching as drawn | Row (bench) | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|---|
| bias_ref | 381.5 x 168.1 | the 8:1 PTAT pair as a 5 x 5 array with QA in the middle of its eight units and a ring of 16 dummies; R1 as two equal rppd bars beside it; the PMOS mirror as four rows of five units with the reference in the middle column and dummies at the row ends | bias_iref, IREF 20 us after EN into lna_core's reference branch (bias) | 293 | 207 | 388 | 170 to 500 uA |
| test_mux | 87.4 x 34.1 | the DET and REP gates as mirror images about the EN gate, the clamps beside their paths | mux_ron, 0.8 to 1.8 V into 1 Mohm and 20 pF (mux_alone) | 153 | 258 | 125 | at most 500 ohm |
| detector | 234.3 x 76.0 | one row of dummy, then D R R D eight times, then dummy; MSD, MSR, MREF and MBIAS interdigitated in one 15-finger array; the hold capacitors side by side | detector_alone_slope (det_alone) | voided | voided | voided | at least 2 mV/dB |
| ldo | 453.5 x 444.5 | the input pair as a common-centroid row with dummies; the divider's eleven rppd bars in one row with a dummy at each end; the pass device's 30 fingers at the VREG edge, the divider sensing at the VREG landing; the 200 pF bank as a grid over the circuits | ldo_psrr_10m, VREF through 1 kohm, 10 pF and 7 mA on VREG (ldo_alone) | 23.5 | 22.2 | 24.3 | at least 12 dB |

signoff voids the detector's row because its bench never uses {vdd}, which the locked corners set, and the detector has no VDD pin; only a reason in the locked row can say so, so the row stands in `signoff/pending` as a tool row. With that one line added to a copy of the row outside the project, `signoff sim` of the bench on the extracted cell read 4.84, 4.47 and 5.58 mV/dB at tt, ss_cold and ff_hot, and the macro's detector_slope row holds the drawn detector at every corner. The LDO's FB and FBD are two ports, joined in the top by the loop probe, so that ldo_loop breaks the loop on the extracted netlist too. The kit's KLayout deck finds no error and LVS matches on every cell, and Magic's own DRC finds none in our drawing:

| Cell | Magic's full DRC: kit cells, MIM plates, ours | LU.b, farthest N+ from a tie (at most 20 um) | MOS fingers extracted, devices after the merge |
|---|---|---|---|
| lna_core | 134, 59, 0 | 14.3 um | 47, 6 |
| bias_ref | 100, 4, 0 | 17.1 um | 356, 14 |
| test_mux | 0, 0, 0 | 2.9 um | 83, 17 |
| detector | 142, 9, 0 | 7.3 um | 15, 4 |
| ldo | 0, 286, 0 | 2.7 um | 73, 36 |

Magic's extraction gives one MOS device a finger, and with bias_ref's 356 fingers for the schematic's 30 devices the macro bench took 261 s at tt against about 50 s with lna_core alone drawn, most of it in device evaluation. The macro therefore simulates each cell's extraction with the fingers of one model and length between the same nets merged back into one device of their summed width, junction areas and finger count (`layout/merge_fingers.py`), every wiring capacitance kept; signoff checks that netlist against the schematic and against Magic's capacitance. Dummies whose terminals are one net are dropped, as LVS drops them. bias_ref's fifteen parallel IREF units become one device with one mismatch draw, so the mismatch samples see the larger spread. The transient benches run on KLU with 1 Tohm from every node to ground, because KLU's operating point of the extracted macro met singular matrices at some corners; the replica, current and start-up benches stay on the default solver, where one mismatch sample of the replica did not converge on KLU, and so do the macro and supply-step benches, whose operating points KLU lost at some corners once the detector's divider changed.

![bias_ref as drawn](doc/layout_bias_ref.png)
![the test mux as drawn](doc/layout_test_mux.png)
![the detector as drawn](doc/layout_detector.png)
![the LDO as drawn](doc/layout_ldo.png)

The PNG files are generated by `make layout-plot`. The macro's MIM area is 198,200 um2 (from the extracted netlists), of which the LDO takes 160,600, above the 174,800 um2 that the kit recommends for a whole chip (MIM.gR), which no check of ours or of signoff judges at the macro.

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

`make model` compiles the Verilog-A model with OpenVAF into `build/spelt.osdi`, which every simulation under signoff loads. `make sim` writes the leaf netlists and prints the macro, sparam and noise figures at tt. `make layout` draws the five cells into `build/CELL.gds` with Magic, prints Magic's DRC count for each (and lna_core's wiring resistances), and writes the LVS netlists. `make extracted` has signoff extract each drawn cell and merges each MOS device's fingers back into one instance (`layout/merge_fingers.py`), which is the netlist that every macro bench simulates. `make kit-rules` measures LU.b and the wide-line spacing rules on every drawn cell with our own script. `make test` runs all of these, the known-answer tests of the Tcl measurements, the model and the kit-rule script, then `signoff run` on `signoff/spelt.toml`, on `signoff/helper_loop.toml` (the bias loop), on `signoff/detector_hot.toml` (the detector at ss and 85 C) and on each cell's own configuration (`signoff/lna_core.toml`, `bias_ref.toml`, `test_mux.toml`, `detector.toml` and `ldo.toml`), prints the time of each and `signoff/pending`.

Outside CI, `make crossings` runs each block's shortest bench and the sparam and noise benches at the six crossings and writes `runs/crossings.txt`. `make review` runs the design review records under `runs/`. `make sim-schematic BENCH=sparam CORNER=tt` simulates the macro with lna_core's schematic and its wire loads, for design work. `make plots`, `make plots-model` and `make layout-plot` redraw the PNG files in `doc/`.

The build needs ngspice 45 with the kit's OSDI models, OpenVAF, xschem, Magic, netgen, KLayout with its Python module and NumPy, Tcl 8.6, GNU make, patch, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. The kit-rule script is Python because KLayout's geometry library has no Tcl binding.

## Layout of the tree

| Path | What it holds |
|---|---|
| `schematics/` | the five xschem leaf cells |
| `cells/` | the top level `spelt` and the coil models, hand-written SPICE |
| `layout/` | one Magic script a drawn cell, the drawing helpers that they share (`draw.tcl`), the KLayout PCell helper, the finger merge of the extracted netlists and the kit-rule script |
| `benches/` | the sign-off benches; `benches/cells/` and `core.sp` hold the drawn cells' own benches, `benches/blocks/` block benches, `benches/review/` the review decks and `review.toml`, the configuration with the crossings |
| `model/` | the Verilog-A model, the Tcl procedures of its bench (parameter files, network algebra, ngspice runs) and its gain and compression scripts |
| `meas/` | Tcl measurements run after a bench or by the model bench |
| `tests/` | their known-answer tests, with inputs and the generator of the kit-rule layouts in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the macro's configuration, its netlists (`spelt.cells.toml`), the bias loop's and the slow hot detector's configurations, one configuration for each drawn cell, the locked limits and the pending list |
| `doc/` | the datasheet, the model note, the production test procedure, the design review table, the design failures and the plots with their generators |
| `runs/` | records of runs made outside CI, and the record of run R of the datasheet with `datasheet.tcl`, which writes it from a clean clone's CI run |
