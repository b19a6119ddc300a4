# SPELT datasheet

SPELT is a 2.4 GHz low-noise amplifier macro for the Bluetooth LE receiver of a wireless microcontroller, in IHP SG13G2. It gives about 17.5 dB of gain and 2.9 dB of noise figure across 2.402 to 2.480 GHz from the 3.3 V pin that the CPU and flash share, and it needs no trim.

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
```

## Pins and modes

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V, shared with the CPU and flash |
| VSS | ground | one ground, tied to the substrate |
| VREF | input | 1.2 V from the microcontroller's reference |
| EN | input | static, VDD logic, low turns every block off |
| TEST | input | static, VDD logic, high routes the detector to ATEST |
| RFIN | input | 50 ohm RF input, DC-blocked inside |
| RFOUT | output | to the mixer input, DC-blocked inside |
| ATEST | output | analog test pin, into a tester channel of 1 Mohm and 20 pF |

| EN | TEST | Mode | ATEST |
|---|---|---|---|
| 0 | x | off (pass device and bias off) | both gates off |
| 1 | 0 | normal (LNA, detector and replica biased) | replica follower, the zero-signal level |
| 1 | 1 | test (as normal) | detector follower |

The tester applies one tone at 2.44 GHz, reads ATEST with TEST low and with TEST high, each 300 ns after TEST changes, and takes the difference. The difference cancels the followers' VBE, so it follows the gain and not the process.

## Operating conditions and absolute limits

| Parameter | Limit | How it is checked |
|---|---|---|
| Supply VDD, operating | 3.0 to 3.6 V | every bench at 3.0 V (ss_cold) and 3.6 V (ff_hot), and the crossings at 3.0 V and 85 C and at 3.6 V and -40 C |
| Temperature, operating | -40 to 85 C | every bench at -40 C (ss_cold) and 85 C (ff_hot), and the crossings |
| RF input at RFIN | -10 dBm at 2.44 GHz | breakdown bench, row hbt_vce: every HBT stays below 1.6 V VCE |
| VREF | 1.2 V | every bench at 1.2 V through 1 kohm |
| EN, TEST | 0 or VDD, static | every bench drives them through 1 kohm |

The first three are design limits that benches check. Supply and temperature are covered by every bench at each corner, and the RF input by the breakdown row at ff_hot, with tt and ss_cold run as well (run T below). Only 1.2 V has been simulated on VREF. Nothing outside these limits has been simulated: a supply above 3.6 V, an RF input above -10 dBm or away from 2.44 GHz, a pin driven beyond the rails, ESD and storage temperature.

The breakdown bench ramps a -10 dBm burst over 200 ns, holds it to 600 ns and runs on to 1000 ns while the rectified bias and the rail recover. Q2 peaks at 1.48 V at ff_hot, the row's corner, at 1.48 V at tt and at 1.52 V at ss_cold. The limit is the npn13G2 model card's vce_max of 1.6 V. Note that the SG13G2 Process Specification, section 3.1, gives BVCEO as 1.4 V minimum and 1.6 V target, so these peaks lie between the two.

At ff_hot the kit's rsil model warns in every bench that R3 and the reference's emitter resistor pass their current-density limit (jmax). No row judges it and it stands open, so long-term operation at 85 C and 3.6 V is not covered.

## Electrical characteristics

Every figure below comes from ngspice with lna_core extracted by Magic (capacitance only) and bias_ref, ldo, detector and test_mux as their xschem schematics with estimated wire loads. None comes from the model. signoff's own tables call such a figure "met on the schematic", because four cells stay schematic.

The corners are those of the specification: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, wcs passives and HBTs) and ff_hot (3.6 V, 85 C, bcs). Typical is tt, and minimum and maximum are taken over the three corners. Where a bench prints a figure twice (the start-up bench reads the supply ramp and the EN start), the worse of the two is taken at each corner. The last column names the run below that made the figure, and `runs/datasheet.txt` holds every value that those runs wrote.

| Run | Command | Benches |
|---|---|---|
| P | `make plots`, which runs `signoff sim signoff/spelt.toml BENCH --corner tt,ss_cold,ff_hot --samples 0 -j 2` for each bench | sparam, noise, psrr, replica, detector |
| T | `signoff sim signoff/spelt.toml ldo_loop current startup macro breakdown --corner tt,ss_cold,ff_hot --samples 0 -j 2` | ldo_loop, current, startup, macro, breakdown |
| M | `signoff sim signoff/spelt.toml sparam noise current replica -j 2`, each row at its own corners with ten fixed-seed mismatch samples | mismatch and project rows |
| C | `signoff sim signoff/lna_core.toml core -j 2` | core |
| N | `signoff sim signoff/spelt.toml noise --corner tt,ss_cold,ff_hot -j 3`, with the source's noise at 290 K (see below) | noise, nf and nf_slow_hot |
| D | `signoff run signoff/spelt.toml` in the clean-clone CI run, bench model at each corner (`runs/model.txt`) | model |

Every row is met. No transistor row stands in `signoff/pending`.

### RF, 50 ohm source, 50 ohm in parallel with 150 fF load

| Row (bench) | Limit | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| s21, least in band (sparam) | at least 14 | 16.2 (ss_cold) | 17.6 | 18.9 | dB | P |
| s11, greatest in band (sparam) | at most -8 | -18.4 | -18.4 | -12.2 (ff_hot) | dB | P |
| s11_stretch, greatest in band (sparam) | at most -12, stretch | -18.4 | -18.4 | -12.2 (ff_hot) | dB | P |
| mu, least from 0.1 to 20 GHz (sparam) | at least 1 | 1.079 (ss_cold) | 1.096 | 1.117 | | P |
| nf, greatest in band (noise) | at most 4.5 | 2.51 | 2.93 | 3.16 (ff_hot) | dB | N |
| function_tt, -40 dBm tone, transient (macro) | at least 14, tt only | | 17.7 | | dB | T |
| function, -40 dBm tone, transient (macro) | at least 14 | 16.4 (ss_cold) | 17.7 | 18.9 | dB | T |

The band is 2.402 to 2.480 GHz. Runs P and M read NF with the 50 ohm source at 317 K, because this ngspice takes a resistor's `temp=16.85` as 27 C plus 16.85, and gave 0.2 dB more (3.13 dB at tt, 4.02 dB at ss, 85 C and 3.0 V). The noise bench now keeps the source noiseless and adds its 290 K noise in the formula (run N). |Zin| varies by 0.3 to 1.3 dB across it over the corners.

### Supply and LDO

| Row (bench) | Limit | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| psrr_100k, VDD to VREG (psrr) | at least 26 | 47.6 (ss_cold) | 48.1 | 48.4 | dB | P |
| psrr_10m, VDD to VREG (psrr) | at least 12 | 20.0 (ff_hot) | 22.3 | 24.3 | dB | P |
| current, normal mode (current) | at most 9, tt only | | 7.14 | | mA | T |
| ldo_phase_margin (ldo_loop) | at least 45 | 54.3 (ss_cold) | 55.1 | 55.8 | deg | T |
| ldo_gain_margin (ldo_loop) | at least 10 | 15.2 (ff_hot) | 15.8 | 16.6 | dB | T |
| startup_rail, 20 us after each start (startup) | 2.09 to 2.31 | 2.200 | 2.200 | 2.200 | V | T |
| startup_peak (startup) | at most 2.31 | 2.200 | 2.200 | 2.229 (ss_cold) | V | T |
| startup_bias, Q1 current after each start (startup) | at least 3 | 3.81 (ss_cold) | 5.39 | 7.12 | mA | T |
| startup_time (startup) | at most 10 | 5.45 | 6.67 | 8.02 (ss_cold) | us | T |

The specification binds the supply current at tt alone. The same bench reads 5.26 mA at ss_cold and 9.25 mA at ff_hot, where the PTAT bias with bcs resistors raises Q1's current to 7.1 mA. The current therefore exceeds 9 mA at 3.6 V and 85 C.

No row judges the rejection between its two frequencies or above them. The bench reads its least value below 100 MHz as 16.0 dB, near 56 MHz at ff_hot.

### Detector and test pin

| Row (bench) | Limit | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| detector_slope, least over 2 dB steps from -32 to -22 dBm (detector) | at least 2 | 2.57 (ss_cold) | 3.10 | 3.67 | mV/dB | P |
| replica_offset, TEST low minus TEST high, no RF (replica) | at most 3 | 0.0 | 0.0 | 0.0 | mV | P |

The zero-signal level at ATEST is 1.173 V at ss_cold, 1.185 V at tt and 1.201 V at ff_hot. The reading rises from 13.1 to 53.8 mV across the detector's range at tt, from 11.3 to 44.2 mV at ss_cold and from 15.2 to 65.7 mV at ff_hot. The slope grows with level because the follower works in its square-law range, so the least slope is found on the lowest step.

### Breakdown

| Row (bench) | Limit | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| hbt_vce, greatest HBT VCE at -10 dBm (breakdown) | at most 1.6, ff_hot only | | | 1.48 (ff_hot) | V | T |

### Mismatch, ten fixed-seed samples

| Row (bench) | Limit | Least sample | Nominal | Greatest sample | Unit | Run |
|---|---|---|---|---|---|---|
| s21_mismatch, tt (sparam) | at least 14 | 17.3 | 17.6 | 18.1 | dB | M |
| current_mismatch, tt (current) | at most 9 | 6.74 | 7.14 | 7.76 | mA | M |
| replica_offset_mismatch, tt (replica) | at most 3 | 0.31 | 0.0 | 1.50 | mV | M |
| s11_fast_cold_mismatch, ff_hot at -40 C (sparam) | at most -8 | -12.3 | | -11.1 | dB | M |

### Crossings of the specification's ranges

| Row (bench) | Limit | Figure | Unit | Run |
|---|---|---|---|---|
| nf_slow_hot, ss_cold at 85 C (noise) | at most 4.5 | 3.85 | dB | N |
| s21_slow_hot, ss_cold at 85 C (sparam) | at least 14 | 15.3 | dB | M |

These two rows and s11_fast_cold_mismatch are the project's own. They sit where `make crossings` found the least gain, the most noise and the thinnest match (`runs/crossings.txt`).

### Drawn core alone

| Row (bench) | Limit | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| core_s21, lna_core extracted with its coils, bias_ref schematic (core) | at least 14 | 16.4 (ss_cold) | 17.8 | 19.0 | dB | C |

The core bench supplies VREG at 2.09 V at ss_cold, 2.2 V at tt and 2.31 V at ff_hot, the ends of the start-up window.

## Curves

![S21, S11 and |Zin| at the three corners](sparam.png)

S21, S11 and |Zin| from benches/sparam.sp at tt, ss_cold and ff_hot, lna_core extracted and the other cells schematic (run P).

![Noise figure across the band at the three corners](noise.png)

NF from benches/noise.sp at tt, ss_cold and ff_hot across the bench's own nine-point sweep of the band, lna_core extracted and the other cells schematic (run N).

![Detector reading at ATEST against input power at the three corners](detector.png)

ATEST with TEST high (benches/detector.sp) minus ATEST with TEST low (benches/replica.sp) at tt, ss_cold and ff_hot, lna_core extracted and the other cells schematic (run P).

![Rejection from VDD to VREG at the three corners](psrr.png)

Rejection from VDD to VREG from benches/psrr.sp at tt, ss_cold and ff_hot, lna_core extracted and the other cells schematic (run P).

![lna_core as drawn](layout.png)

lna_core as drawn by `layout/lna_core.tcl` in Magic, 319 x 197 um.

## Model

`model/spelt.va` is a Verilog-A model of the macro for OpenVAF, pin for pin with the top cell. Its equations and the block runs behind each parameter are in the [model note](model.md). The model bench derives the parameters at each corner from runs of Q1, Q2 and the networks on the same netlist, runs the model, and then runs the transistors (run D).

| Figure (model bench) | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| model_gain, model minus transistors at 2.44 GHz | at most 0.5 | 1.2e-5 | 2.3e-5 | 1.6e-5 | dB |
| iip3, two tones on the model, stretch | at least -10 | -13.4 | -13.2 | -12.6 | dBm |
| model_s21, S21 of the model at 2.44 GHz (project row) | at least 14 | 17.73 | 16.45 | 18.91 | dB |
| S21 of the transistors at 2.44 GHz | | 17.73 | 16.45 | 18.91 | dB |
| S21 with Q1 and Q2 as bare transconductances, error | | 0.68 | 1.97 | 0.61 | dB |
| IIP3 of the transistors, two tones on the whole macro | | -12.4 | | | dBm |
| IIP3 of Q1 with its input network and bias alone | | -13.0 | -12.8 | -12.0 | dBm |
| S11 of the model at 2.44 GHz | | -21.4 | -14.5 | -14.2 | dB |
| NF of the model at 2.44 GHz | | 2.93 | 2.51 | 3.16 | dB |
| Detector slope of the model at ATEST | | 3.48 | 2.63 | 4.14 | mV/dB |
| Detector slope of the transistors (detector bench) | | 3.10 | 2.57 | 3.67 | mV/dB |
| Supply current at the operating point | | 7.14 | 5.26 | 9.25 | mA |

The stretch row iip3 is missed at every corner, and it stands in `signoff/pending`. The model's gain agrees with the transistors to within numerical noise, because the devices' and the network's admittances are taken at one operating point and their sum is the small-signal circuit. The detector slope is where the model and the transistors differ most. Part of the difference is the detector bench's own integration, which reads the LNA's gain 0.24 dB low (design review case 22), and the rest was not traced.

![Gain and output power of the model against input power at 2.44 GHz](compression.png)

Transducer gain and output power of the model at 2.44 GHz at tt, from `make plots-model` (model/compression.tcl on the tt parameters of run D). The compression comes from the model's cubic term and its slow bias term, and its 1 dB point lies at -23.9 dBm. Above about -15 dBm the curve follows the model's tanh law, which no transistor run has checked.

## Figure of merit

The figure of merit of A Low-Noise SiGe:C HBT Amplifier with Novel Input Matching Technique for Bluetooth Applications, section 5.4, equation 34, is FOM = 10 log(G IIP3 / (P_DC F)), with the power gain G and noise factor F as ratios and IIP3 and P_DC in mW. The model bench computes it at each corner from the transistors' S21 at 2.44 GHz, the model's IIP3, the whole macro's DC power from VDD and the NF at 2.44 GHz (run D).

| Input | tt | ss_cold | ff_hot | The paper |
|---|---|---|---|---|
| Gain (dB) | 17.73 | 16.45 | 18.91 | 23 |
| IIP3 (dBm) | -13.4 | -13.2 | -12.6 | +14.45 |
| DC power (mW) | 23.6 | 15.8 | 33.3 | 40 |
| NF (dB) | 2.93 | 2.51 | 3.16 | 2.2 |
| FOM | -12.3 | -11.2 | -12.1 | 19.22 |

The worst corner is tt, at -12.3. The paper's figure comes from one corner with ideal passives in ADS, and its IIP3 of +14.45 dBm is about 28 dB above ours. Our DC power includes the LDO, the bias and the detector, and our IIP3 is that of a 7 mA input device held by a current feed, which the breakdown row at -10 dBm required.

## Production test

The tester applies -22 dBm at 2.44 GHz at 27 C and 3.3 V and reads ATEST 300 ns after each change of TEST. A part passes when the difference is at least 40 mV. A good part reads 55.0 mV at tt, 43.1 mV at the slow process corner and 73.1 mV at the fast one, and a part whose S21 is 14 dB reads 31.0 to 35.4 mV. The set-up, the derivation of the limit and what the test cannot screen are in the [production test procedure](tester_procedure.md).
