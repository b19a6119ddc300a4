# SPELT datasheet

SPELT is a 2.4 GHz low-noise amplifier macro for the Bluetooth LE receiver of a wireless microcontroller, in IHP SG13G2. It gives about 17.1 dB of gain and 3.0 dB of noise figure across 2.402 to 2.480 GHz at the typical corner from the 3.3 V pin that the CPU and flash share, switches to a bypass of about -6 dB for strong inputs, and needs no trim.

The amplifier is a cascode of npn13G2 HBTs, Q1 of 18 unit emitters and Q2 of six. An L-C ladder at Q1's base places its left-half-plane zeros on the input poles, so the input impedance stays flat across the band and S11 holds at every corner rather than at one resonance (A Low-Noise SiGe:C HBT Amplifier with Novel Input Matching Technique for Bluetooth Applications, section 4.1). A capless LDO makes the LNA's own 2.2 V rail, a PTAT reference with a beta-helper mirror sets Q1's current, and an HBT peak detector with a replica follower lets a production tester read the gain as a DC level on one pin. The coils L1, L2 and L3 lie outside the drawn core.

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

## Pins and modes

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V, shared with the CPU and flash |
| VSS | ground | one ground, tied to the substrate |
| VREF | input | 1.2 V from the microcontroller's reference |
| EN | input | static, VDD logic, low turns every block off |
| TEST | input | static, VDD logic, high routes the detector to ATEST |
| GAIN | input | static, VDD logic, high for high gain, low for the low-gain bypass |
| RFIN | input | 50 ohm RF input, DC-blocked inside |
| RFOUT | output | to the mixer input, DC-blocked inside |
| ATEST | output | analog test pin, into a tester channel of 1 Mohm and 20 pF |

| EN | GAIN | TEST | Mode | ATEST |
|---|---|---|---|---|
| 0 | x | x | off (pass device and bias off) | both gates off |
| 1 | 1 | 0 | high gain (LNA, detector and replica biased) | replica follower, the zero-signal level |
| 1 | 0 | 0 | low gain (core off, bypass on, detector and replica biased) | replica follower |
| 1 | x | 1 | test (as set by GAIN) | detector follower |

In low gain bias_ref steers the core's share of IREF to ground over a 600 ns ramp, MBC grounds L1 some 600 ns later so that the off input device does not load RFIN, and a T of sg13_hv NMOS switches (80 um series, 20 um shunt, 4 pF blocks) joins RFIN to RFOUT. MRD opens the load damping so that the tank does not take the bypass output; it shares the clamp's slow gate, so the damping stays until the bias has gone, because a tank left undamped while the core still conducts rings at about 3 GHz. The shunt switch grounds the middle of the T in high gain, where the off bypass adds its capacitance at RFIN and RFOUT, and L1 (11.8 nH) is centred with it in circuit. A tap at 0.68 of VREG feeds the beta-helpers' collectors and 100 kohm holds Q1's collector near 1 V, so that no HBT holds more than 1.6 V while the core is off.

The tester applies one tone at 2.44 GHz, reads ATEST with TEST low and with TEST high, each 300 ns after TEST changes, and takes the difference. The difference cancels the followers' VBE, so it follows the gain and not the process.

## Operating conditions and absolute limits

| Parameter | Limit | How it is checked |
|---|---|---|
| Supply VDD, operating | 3.0 to 3.6 V | every bench at 3.0 V (ss_cold) and 3.6 V (ff_hot), and the crossings at 3.0 V and 85 C and at 3.6 V and -40 C |
| Temperature, operating | -40 to 85 C | every bench at -40 C (ss_cold) and 85 C (ff_hot), and the crossings |
| RF input at RFIN | -10 dBm at 2.44 GHz, at 85 C, reaching that level over at least 200 ns and leaving it over at least 20 ns | breakdown bench at ff_hot; at fast process and -40 C a -10 dBm input takes Q2 above 1.6 V and fails |
| VREF | 1.2 V | every bench at 1.2 V through 1 kohm |
| EN, TEST, GAIN | 0 or VDD, static | every bench drives them through 1 kohm; GAIN changes only in gain_switch |

The first three are design limits that benches check. Supply and temperature are covered by every bench at each corner, and the RF input by the breakdown row at ff_hot (run R below). Only 1.2 V has been simulated on VREF. Beyond the runs named in the RF input row and in the next paragraph, nothing outside these limits has been simulated: a supply above 3.6 V, an RF input above -10 dBm or away from 2.44 GHz, a pin driven beyond the rails, ESD and storage temperature.

The breakdown bench ramps a -10 dBm burst over 200 ns, holds it to 600 ns and runs on to 1000 ns while the rectified bias and the rail recover. Q2 peaks at 1.47 V at ff_hot, the row's corner (run R). When the burst ends, Q1's base feed holds Q1 off for about 50 ns, and VREG peaks at 2.295 V (row vreg_after_burst). A burst that reaches -10 dBm within a few nanoseconds takes Q2 above 1.6 V at ff_hot, and one that ends within a few nanoseconds takes VREG above 2.31 V. A run before the low-gain mode also read tt and ss_cold, 1.48 V and 1.52 V; those corners have not been run since. The limit is the npn13G2 model card's vce_max of 1.6 V. Note that the SG13G2 Process Specification, section 3.1, gives BVCEO as 1.4 V minimum and 1.6 V target, so these peaks lie between the two.

At ff_hot and ss_cold every kit resistor's DC current stays below the kit's limit for its type, which is 2 mA per um of drawn width for rsil, 1.2 mA/um for rppd and 0.6 mA/um for rhigh (the kit's PCell technology parameters). The highest ratio is 0.49 at ff_hot and 0.41 at ss_cold, both on RCB1 in the cascode base divider, and R3 carries 0.18 mA/um at ff_hot. These figures come from `make review-current-density` (`runs/current_density.txt`), a DC reading 40 us after the supply ramp on the schematic of every cell, with lna_core as its LVS netlist. tt was not run, no row judges them, and the currents under a strong RF input and in the metal wiring have not been checked. The jmax and vmax warnings that the kit's resistor model prints at ff_hot come from solver iterates that did not converge, not from the operating point. The kit's cards set neither limit, so the model keeps its defaults of 100 A/um and 9.9e9 V, and the DC run prints no such warning.

## Electrical characteristics

Every figure below comes from ngspice with all five cells as drawn, extracted by Magic (capacitance only) with each MOS device's fingers merged back into one device (`layout/merge_fingers.py`), and the wire loads between the cells in the hand-written top. None comes from the model except in the model's own rows.

The corners are those of the specification: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, wcs passives and HBTs) and ff_hot (3.6 V, 85 C, bcs). Typical is tt, and minimum and maximum are taken over the three corners. Where a bench prints a figure twice (the start-up bench reads the supply ramp and the EN start), the worse of the two is taken at each corner. Every figure in the tables comes from one run, R, and `runs/datasheet.txt` holds every value that it wrote.

| Run | Command | Benches |
|---|---|---|
| R | `signoff run signoff/spelt.toml` in the clean-clone CI run of the last commit that changed code (`bash .ci/run`, see the README), each row at its own corners, with ten fixed-seed mismatch samples where a row asks for them | every bench of `signoff/spelt.toml` |
| C | `signoff run` of `signoff/lna_core.toml`, `bias_ref.toml`, `test_mux.toml`, `detector.toml` and `ldo.toml` in the same CI run | core and the cells' own benches |
| L | `signoff run signoff/helper_loop.toml` in the same CI run | helper_loop, helper_powerup |
| H | `signoff run signoff/detector_hot.toml` in the same CI run | detector at ss MOS with wcs passives and HBTs, 85 C |
| P | `make plots` with lna_core extracted and the other cells schematic (commit d4c3788, before the low-gain mode and the other drawings) | the curves, except the detector reading |

Every row is met, except the stretch row iip3 on the model and tester_reading at the slow process corner, which both stand in `signoff/pending`.

### RF in high gain, 50 ohm source, 50 ohm in parallel with 150 fF load

| Row (bench) | Limit | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| s21, least in band (sparam) | at least 14 | 15.8 (ss_cold) | 17.1 | 18.4 | dB | R |
| s11, greatest in band (sparam) | at most -8 | -18.7 | -18.7 | -12.3 (ff_hot) | dB | R |
| s11_stretch, greatest in band (sparam) | at most -12, stretch | -18.7 | -18.7 | -12.3 (ff_hot) | dB | R |
| mu, least from 0.1 to 20 GHz (sparam) | at least 1 | 1.073 (ss_cold) | 1.085 | 1.100 | | R |
| nf, greatest in band (noise) | at most 4.5 | 2.58 | 3.00 | 3.23 (ff_hot) | dB | R |
| function_tt, -40 dBm tone, transient (macro) | at least 14, tt only | | 17.2 | | dB | R |
| function, -40 dBm tone, transient (macro) | at least 14 | 16.0 (ss_cold) | 17.2 | 18.4 | dB | R |

The band is 2.402 to 2.480 GHz. The noise bench keeps the 50 ohm source noiseless and adds its 290 K noise in the formula (design review case 21).

### Low gain

| Row (bench) | Limit | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| gain_step, high-gain minus low-gain S21, least in band (sparam) | at least 12 | 20.8 (ss_cold) | 22.7 | 24.4 | dB | R |
| s11_low, greatest in band (sparam) | at most -8 | -11.4 | -11.3 | -11.1 (ff_hot) | dB | R |
| mu_low, least from 0.1 to 20 GHz (sparam) | at least 1 | 1.049 (ss_cold) | 1.054 | 1.059 | | R |
| nf_low, greatest in band (noise) | at most 10 | 4.51 | 5.81 | 6.87 (ff_hot) | dB | R |
| p1db_low, input 1 dB compression, transistors (compression) | at least -15, tt only | | +13.7 | | dBm | R |
| p1db_low_model, the same on the model (model) | at least -15 | +13.0 (ss_cold) | +13.6 | +14.5 | dBm | R |
| hbt_vce_low, greatest HBT VCE at -10 dBm (breakdown_low) | at most 1.6, ff_hot only | | | 1.21 (ff_hot) | V | R |
| current_low, supply current (gain_switch) | at most 9, tt only | | 1.77 | | mA | R |
| gain_switch, Q1's current within 5% after GAIN rises (gain_switch) | at most 2 | 0.70 | 1.06 | 1.52 (ss_cold) | us | R |
| gain_switch_vreg_low, least VREG through both GAIN edges (gain_switch) | at least 2.09 | 2.158 (ff_hot) | 2.165 | 2.174 | V | R |
| gain_switch_vreg_high, greatest VREG through both edges (gain_switch) | at most 2.31 | 2.249 | 2.255 | 2.262 (ff_hot) | V | R |
| gain_switch_vce, greatest HBT VCE through both edges (gain_switch) | at most 1.6 | 1.25 | 1.32 | 1.44 (ss_cold) | V | R |
| gain_fall_vce, greatest HBT VCE after GAIN falls, steps of at most 10 ps (gain_fall) | at most 1.6, tt and ff_hot | 1.25 | 1.30 | 1.30 | V | R |

S21 in low gain is -5.1 dB at ss_cold, -5.6 dB at tt and -6.0 dB at ff_hot at 2.44 GHz (the transistors' S21 that the model bench reads). Two tones of -5 dBm on the transistors in low gain give an IIP3 of +28.1 dBm at tt, with the products 66 dB under the tones (compression bench). The supply current in low gain is 1.46 mA at ss_cold and 2.17 mA at ff_hot. The gain switching bench runs with ngspice's truncation-error floor on charge at 3e-14 C, because at the default the step control chattered at 11 GHz with the core off (`runs/step_control.txt`). Its steps then grow to 10 ns and cannot resolve an oscillation near 3 GHz, so the bench gain_fall runs the falling edge with steps of at most 10 ps. With MRD's gate on gser, such a run at tt found a burst of about 35 ns at 3.05 GHz, 1.2 V peak to peak at RFOUT, with Q2's VCE at 1.85 V; with MRD's gate on gclamp, as drawn now, both edges are quiet at the three corners (`runs/step_control.txt`).

### Supply and LDO

| Row (bench) | Limit | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| psrr_100k, VDD to VREG (psrr) | at least 26 | 48.5 (ff_hot) | 52.1 | 52.1 | dB | R |
| psrr_10m, VDD to VREG (psrr) | at least 12 | 22.4 (ss_cold) | 23.4 | 24.1 | dB | R |
| current, high gain (current) | at most 9, tt only | | 7.02 | | mA | R |
| ldo_phase_margin (ldo_loop) | at least 45 | 86.6 (ss_cold) | 92.2 | 95.3 | deg | R |
| ldo_gain_margin (ldo_loop) | at least 10 | 11.6 (ff_hot) | 12.8 | 13.2 | dB | R |
| startup_rail, 20 us after each start (startup) | 2.09 to 2.31 | 2.199 | 2.203 | 2.207 | V | R |
| startup_peak (startup) | at most 2.31 | 2.199 | 2.203 | 2.207 (ss_cold) | V | R |
| startup_bias, Q1 current after each start (startup) | at least 3 | 3.71 (ss_cold) | 5.25 | 6.94 | mA | R |
| startup_time (startup) | at most 10 | 5.66 | 6.87 | 8.21 (ss_cold) | us | R |
| supply_step_vreg_low, least VREG while VDD steps 3.3 to 3.0 V and 3.0 to 3.6 V in 5 ns, no RF (supply_step) | at least 2.09 | 2.171 (ff_hot) | 2.177 | 2.185 | V | R |
| supply_step_vreg_high, greatest VREG through the same steps (supply_step) | at most 2.31 | 2.237 | 2.244 | 2.246 (ff_hot) | V | R |
| supply_step_bias, Q1's current from its settled value through the steps (supply_step) | at most 10 | 0.59 | 0.66 | 0.66 | % | R |

The specification binds the supply current at tt alone. The model bench's operating point in the same run reads 5.17 mA at ss_cold and 9.09 mA at ff_hot, where the PTAT bias with bcs resistors raises Q1's current to about 6.9 mA. The current therefore exceeds 9 mA at 3.6 V and 85 C.

No row judges the rejection between its two frequencies or above them. The bench reads its least value up to 100 MHz as 16.0 dB, near 56 MHz at ff_hot (18.2 dB at tt, 20.2 dB at ss_cold).

### Bias loop

The beta-helper loop is read by double injection at a probe between IREF and the reference cascode's collector, on the whole macro. CREF (5 pF) on IREF is its one dominant pole, and CFF (0.15 pF) across RBR keeps RBR's spread capacitance and QR's base capacitance out of the loop at its crossover. These rows are the project's own.

| Row (bench) | Limit | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| helper_phase_margin (helper_loop) | at least 50 | 84.7 (ss_cold) | 86.1 | 86.4 | deg | L |
| helper_gain_margin (helper_loop) | at least 12 | 57.6 (ff_hot) | 60.5 | 62.9 | dB | L |
| helper_phase_margin_crossings, each process at 3.0 and 3.6 V and at -40 and 85 C (helper_loop) | at least 50 | 83.5 (tt, -40 C) | | 95.5 | deg | L |
| helper_gain_margin_crossings, the same (helper_loop) | at least 12 | 56.6 (ff, -40 C) | | 62.9 | dB | L |
| helper_phase_margin_mismatch, ten samples at ff, 3.0 V, -40 C (helper_loop) | at least 50 | 83.1 | | 85.2 | deg | L |
| helper_gain_margin_mismatch, the same (helper_loop) | at least 12 | 56.1 | | 57.3 | dB | L |
| helper_powerup_swing, Q1's current peak to peak 10 to 11 us after a 10 ns power-up, ff, 3.0 V, -40 C (helper_powerup) | at most 10 | | | 0.075 | uA | L |

The loop's phase stays above -180 deg up to 10 GHz in every run, so each gain margin is the loop gain at 10 GHz, a bound. The crossover lies between 99 and 167 MHz. Supply voltage moves the margins by under 0.01 deg.

### Detector and test pin

| Row (bench) | Limit | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| detector_slope, least over 2 dB steps from -32 to -22 dBm (detector) | at least 2 | 3.09 (ss_cold) | 3.59 | 4.16 | mV/dB | R |
| detector_slope_slow_hot, the same at ss MOS with wcs passives and HBTs, 85 C, 3.0 and 3.6 V (detector) | at least 2 | 2.55 (3.6 V) | | 2.57 (3.0 V) | mV/dB | H |
| replica_offset, TEST low minus TEST high, no RF (replica) | at most 3 | 0.0 | 0.0 | 0.0 | mV | R |
| tester_reading, -22 dBm at 27 C and 3.3 V (tester) | at least 55 | 53.9 (ss), missed | 67.3 | 87.3 | mV | R |
| tester_step, -34 dBm in high gain minus -22 dBm in low gain, 27 C and 3.3 V (tester_step) | at least 0 | 7.57 (ss) | 10.75 | 14.76 | mV | R |

At tt the zero-signal level at ATEST is 1.194 V (replica bench), and the reading rises from 16.6 to 65.9 mV across the detector's range (detector bench, run R); the replica bench runs at tt only, so the other corners' readings are not given here. The slope grows with level because the follower works in its square-law range, so the least slope is found on the lowest step, and it is least where the gain is least and the thermal voltage greatest, at the slow process and 85 C (run H). CCD, 0.75 pF, drives the followers' base with nothing but the base's own 0.11 pF (the sixteen followers and their wiring), so the base gets 0.87 of RFOUT (an `.ac` run of the extracted detector at ss and 85 C). At -10 dBm and ff_hot the base's reverse bias reaches 0.20 V, against the kit's vbe_max of 1.6 V. The two tester rows run at 27 C and 3.3 V with the corners' process, so their ss and ff columns are those processes at room temperature.

### Breakdown

| Row (bench) | Limit | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| hbt_vce, greatest HBT VCE at -10 dBm (breakdown) | at most 1.6, ff_hot only | | | 1.47 (ff_hot) | V | R |
| vreg_after_burst, greatest VREG over 380 ns after the burst (breakdown) | at most 2.31, ff_hot only | | | 2.295 (ff_hot) | V | R |

### Mismatch, ten fixed-seed samples

| Row (bench) | Limit | Worst sample | Unit | Run |
|---|---|---|---|---|
| s21_mismatch, tt (sparam) | at least 14 | 16.7 | dB | R |
| current_mismatch, tt (current) | at most 9 | 7.56 | mA | R |
| replica_offset_mismatch, tt (replica) | at most 3 | 1.41 | mV | R |
| s11_fast_cold_mismatch, ff_hot at -40 C (sparam) | at most -8 | -11.2 | dB | R |

### Crossings of the specification's ranges

| Row (bench) | Limit | Figure | Unit | Run |
|---|---|---|---|---|
| nf_slow_hot, ss_cold at 85 C (noise) | at most 4.5 | 3.91 | dB | R |
| s21_slow_hot, ss_cold at 85 C (sparam) | at least 14 | 15.2 | dB | R |

These two rows and s11_fast_cold_mismatch are the project's own. They sit where `make crossings` found the least gain, the most noise and the thinnest match (`runs/crossings.txt`).

### Drawn cells alone

| Row (bench) | Limit | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| core_s21, lna_core extracted with its coils, bias_ref schematic (core) | at least 14 | 16.2 (ss_cold) | 17.5 | 18.7 | dB | C |
| bias_iref, IREF 20 us after EN into lna_core's reference branch (bias) | 170 to 500 | 207 (ss_cold) | 293 | 388 (ff_hot) | uA | C |
| mux_ron, selected input to ATEST, 0.8 to 1.8 V (mux_alone) | at most 500 | 125 | 153 | 258 (ss_cold) | ohm | C |
| ldo_psrr_10m, VDD to VREG with 10 pF and 7 mA (ldo_alone) | at least 12 | 22.2 (ss_cold) | 23.5 | 24.3 | dB | C |
| detector_alone_slope, 2 dB steps from the corner's RFOUT level (det_alone) | at least 2 | voided | voided | voided | mV/dB | C |

The core bench supplies VREG at 2.09 V at ss_cold, 2.2 V at tt and 2.31 V at ff_hot, the ends of the start-up window, and the bias bench does the same. signoff voids the detector's row, because its bench never uses {vdd}, which the locked corners set, while the detector has no VDD pin; the row stands in `signoff/pending` as a tool row. With a reason added to a copy of the locked row outside the project, `signoff sim` of the bench read 4.84 mV/dB at tt, 4.47 at ss_cold and 5.58 at ff_hot.

## Curves

![S21, S11 and |Zin| at the three corners](sparam.png)

S21, S11 and |Zin| from benches/sparam.sp at tt, ss_cold and ff_hot, lna_core extracted and the other cells schematic (run P).

![Noise figure across the band at the three corners](noise.png)

NF from benches/noise.sp at tt, ss_cold and ff_hot across the bench's own nine-point sweep of the band, lna_core extracted and the other cells schematic (run P).

![Detector reading at ATEST against input power at the three corners](detector.png)

ATEST with TEST high (benches/detector.sp) minus ATEST with TEST low (benches/replica.sp) at tt, ss_cold and ff_hot, every cell extracted (run R), drawn by `doc/plots/detector.tcl` and `doc/plots/detector.gp` from the two benches' run folders; the other curves are still those of run P.

![Rejection from VDD to VREG at the three corners](psrr.png)

Rejection from VDD to VREG from benches/psrr.sp at tt, ss_cold and ff_hot, lna_core extracted and the other cells schematic (run P).

![lna_core as drawn](layout_lna_core.png)

lna_core as drawn by `layout/lna_core.tcl` in Magic, 319 x 212 um.

![bias_ref as drawn](layout_bias_ref.png)

bias_ref as drawn by `layout/bias_ref.tcl`, 381.5 x 168.1 um.

![the test mux as drawn](layout_test_mux.png)

The test mux as drawn by `layout/test_mux.tcl`, 87.4 x 34.1 um.

![the detector as drawn](layout_detector.png)

The detector as drawn by `layout/detector.tcl`, 234.3 x 76.0 um. CCD and CCR, 22.4 um square, stand at the left and right of the sink array, and the hold capacitors at the right.

![the LDO as drawn](layout_ldo.png)

The LDO as drawn by `layout/ldo.tcl`, 453.5 x 444.5 um, its capacitor bank over the circuits.

## Model

`model/spelt.va` is a Verilog-A model of the macro for OpenVAF, pin for pin with the top cell. Its equations and the block runs behind each parameter are in the [model note](model.md). The model bench derives the parameters at each corner from runs of Q1, Q2 and the networks on the same netlist, runs the model, and then runs the transistors (run R). The compression bench runs the transistors' large-signal runs at tt in the same run.

| Figure (model bench) | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| model_gain, model minus transistors at 2.44 GHz | at most 0.5 | 0.009 | 0.006 | 0.013 | dB |
| iip3, two tones on the model, stretch | at least -10 | -13.1 | -12.8 | -12.3 | dBm |
| model_s21, S21 of the model at 2.44 GHz (project row) | at least 14 | 17.26 | 15.99 | 18.47 | dB |
| S21 of the transistors at 2.44 GHz | | 17.25 | 15.99 | 18.46 | dB |
| S21 with Q1 and Q2 as bare transconductances, error | | 0.86 | 2.03 | 0.34 | dB |
| IIP3 of the transistors, two tones on the whole macro (compression bench) | | -11.9 | | | dBm |
| IIP3 of Q1 with its input network and bias alone | | -12.6 | -12.5 | -11.7 | dBm |
| S11 of the model at 2.44 GHz | | -21.8 | -15.2 | -14.4 | dB |
| NF of the model at 2.44 GHz | | 2.99 | 2.57 | 3.23 | dB |
| Detector slope of the model at ATEST | | 3.95 | 3.10 | 4.96 | mV/dB |
| Detector slope of the transistors (detector bench) | | 3.59 | 3.09 | 4.16 | mV/dB |
| Supply current at the operating point | | 7.02 | 5.17 | 9.09 | mA |
| p1db_low_model, low gain (project row) | at least -15 | +13.6 | +13.0 | +14.5 | dBm |
| S21 in low gain, model and transistors | | -5.62, -5.62 | -5.11, -5.11 | -6.03, -6.03 | dB |

The stretch row iip3 is missed at every corner, and it stands in `signoff/pending`. The model's gain agrees with the transistors to within 0.014 dB, because the devices' and the network's admittances are taken at one operating point and their sum is the small-signal circuit; before lna_core was redrawn with MRD's gate on gclamp it agreed to 1e-4 dB, and the change is not traced. The detector slope is where the model and the transistors differ most. Part of the difference is the detector bench's own integration, which reads the LNA's gain 0.24 dB low (design review case 22), and the rest was not traced.

![Gain of the model in both modes and of the transistors in low gain against input power at 2.44 GHz](compression.png)

Transducer gain at 2.44 GHz at tt in both modes. The lines are the model (model/compression.tcl on the tt parameters of `make sim-schematic BENCH=model CORNER=tt`) and the points are the transistors' low-gain sweep of the same run, with every cell as its schematic, because the drawn lna_core does not yet have the GAIN and BYP ports. In high gain the compression comes from the model's cubic term and its slow bias term, and its 1 dB point lies at -23.4 dBm (-23.9 dBm on the parameters of run D, read from the last carrier cycle before the sweep was put in one procedure). Above about -15 dBm the high-gain curve follows the model's tanh law, which no transistor run has checked. In that run the low-gain 1 dB point was +12.1 dBm on the model and +12.8 dBm on the transistors; with lna_core extracted as drawn now the rows read +13.1 dBm (p1db_low_model) and +13.0 dBm (p1db_low) at tt. The model's bypass limiter is symmetric and instantaneous, so above its 1 dB point it falls faster than the transistors.

## Figure of merit

The figure of merit of A Low-Noise SiGe:C HBT Amplifier with Novel Input Matching Technique for Bluetooth Applications, section 5.4, equation 34, is FOM = 10 log(G IIP3 / (P_DC F)), with the power gain G and noise factor F as ratios and IIP3 and P_DC in mW. The model bench computes it at each corner from the transistors' S21 at 2.44 GHz, the model's IIP3, the whole macro's DC power from VDD and the NF at 2.44 GHz (run R).

| Input | tt | ss_cold | ff_hot | The paper |
|---|---|---|---|---|
| Gain (dB) | 17.25 | 15.99 | 18.46 | 23 |
| IIP3 (dBm) | -13.1 | -12.8 | -12.3 | +14.45 |
| DC power (mW) | 23.2 | 15.5 | 32.7 | 40 |
| NF (dB) | 2.99 | 2.57 | 3.23 | 2.2 |
| FOM | -12.5 | -11.3 | -12.2 | 19.22 |

The worst corner is tt, at -12.5. The paper's figure comes from one corner with ideal passives in ADS, and its IIP3 of +14.45 dBm is about 28 dB above ours. Our DC power includes the LDO, the bias and the detector, and our IIP3 is that of a 7 mA input device held by a current feed, which the breakdown row at -10 dBm required.

## Production test

The tester applies -22 dBm at 2.44 GHz at 27 C and 3.3 V and reads ATEST 300 ns after each change of TEST. A part passes when the difference is at least 55 mV. A good part reads 67.3 mV at tt, 53.9 mV at the slow process corner and 87.3 mV at the fast one (run R), and a part whose S21 is exactly 14 dB reads 41.8, 40.7 and 50.3 mV (review runs with every cell drawn), so the limit, the highest of these plus 4 mV of guard band, fails a good slow part by 1.1 mV (`signoff/pending`, `runs/tester_reading_attempts.md`). The low-gain mode is screened by two more readings, one in high gain at -34 dBm and one in low gain at -22 dBm, and a part passes when the second is no higher than the first. A good part's difference is 10.75 mV at tt, 7.57 mV at the slow process corner and 14.76 mV at the fast one (run R). The set-up, the derivation of the limit and what the test cannot screen are in the [production test procedure](tester_procedure.md).
