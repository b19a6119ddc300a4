# iip3: two-tone IIP3 at 2.44 GHz on the model, high gain

The input device Q1 is 18 npn13G2 units at about 5.6 mA at tt, with R3
(1.0 ohm rsil, C6 across it) in the emitter and Q2 as its cascode. Its base
is fed through the input ladder (CIN in series, C1 to ground at L1A, L1 and
the 21 ohm stopper RB) and carries C5 (0.18 pF) from base to emitter. The
stretch row asks for at least -10 dBm on the model. Both tones are -35 dBm,
at 2.43 and 2.45 GHz (`meas/twotone.tcl`).

Every figure below was made with `make sim-schematic BENCH=X CORNER=Y`, so
lna_core and every other cell are their schematics with the wire loads of
`cells/spelt.spice`. No figure comes from an extracted layout. The ss_cold
runs of sparam and noise also print the project rows s21_slow_hot and
nf_slow_hot, which signoff runs at ss_cold with the temperature set to 85 C.
The model bench (`BENCH=model`, tt only) prints the model's `iip3_dbm` and
the transistors' `transistor_iip3_dbm`, and its `spelt.params` gives the
voltage step-up from RFIN to Q1's base (`rx`), the transconductance from
the base to RFOUT (`gm`) and the third-order intercept at the base (`vip3`).

The starting point on the schematic:

| Figure (bench, corner) | Value | Limit |
|---|---|---|
| iip3_dbm, model (model, tt) | -13.33 dBm | at least -10 |
| transistor_iip3_dbm (model, tt) | -12.07 dBm | |
| input_device_iip3_dbm (model, tt) | -12.92 dBm | |
| rx, gm, vip3 (model, tt) | 163.7 ohm, 0.131 S, 0.260 V | |
| S21 (sparam, tt / ss_cold / ff_hot) | 17.36 / 16.02 / 18.66 dB | at least 14 |
| s21_slow_hot (sparam, ss_cold at 85 C) | 15.45 dB | at least 14 |
| S11 (sparam, tt / ss_cold / ff_hot) | -17.16 / -12.43 / -11.61 dB | at most -8 (stretch -12) |
| NF (noise, tt) | 2.87 dB | at most 4.5 |
| nf_slow_hot (noise, ss_cold at 85 C) | 3.77 dB | at most 4.5 |
| Supply current (current, tt) | 7.11 mA | at most 9 |
| tester_reading (tester, ss_cold at 27 C and 3.3 V) | 43.8 mV | at least 40 |
| Detector slope (detector, ss_cold) | 2.51 mV/dB | at least 2 |

Note that the schematic already misses the stretch row s11_stretch at
ff_hot (-11.61 dB). The extracted core of the last sign-off run met it, with
L1 at 12.15 nH. The low-gain commit set L1 to 11.8 nH.

## Attempt 1

R3 and the mirror's RER were both lengthened from 4.43 to 11.075 um, so the
mirror ratio stays 18. At tt R3 is then 2.16 ohm (an op run of the kit's
rsil at 1 mA), and gm1 R3 rises from about 0.2 to 0.47. The base looks more
capacitive, so L1 was re-centred by a sweep of sparam at the three corners:

| L1 | S11 tt | S11 ss_cold | S11 ff_hot | s21_slow_hot |
|---|---|---|---|---|
| 11.8 nH | -11.51 dB | not run | not run | not run |
| 11.4 nH | -9.76 dB | -15.59 dB | -6.12 dB | 15.35 dB |
| 12.2 nH | -13.71 dB | -15.01 dB | -8.18 dB | 15.25 dB |
| 12.6 nH | -16.43 dB | -12.74 dB | -9.54 dB | 15.14 dB |
| 12.8 nH | -17.91 dB | -11.76 dB | -10.34 dB | 15.08 dB |
| 13.0 nH | -16.98 dB | -10.88 dB | -11.22 dB | 15.00 dB |

The full set was run with L1 at 13.0 nH. C1 and CIN were left as they were.

| Figure | Start | Attempt 1 |
|---|---|---|
| iip3_dbm, model | -13.33 dBm | -13.08 dBm |
| transistor_iip3_dbm | -12.07 dBm | -12.49 dBm |
| rx, gm, vip3 | 163.7 ohm, 0.131 S, 0.260 V | 181.3 ohm, 0.115 S, 0.284 V |
| S21 tt | 17.36 dB | 16.93 dB |
| s21_slow_hot | 15.45 dB | 15.00 dB |
| S11 tt / ss_cold / ff_hot | -17.16 / -12.43 / -11.61 dB | -16.98 / -10.88 / -11.22 dB |
| NF tt | 2.87 dB | 3.00 dB |
| nf_slow_hot | 3.77 dB | 3.97 dB |
| Supply current, tt | 7.11 mA | 7.11 mA |

Missed. The intercept at the base rose by only 0.8 dB, where the rule for a
voltage-driven base, 30 log(1 + gm R3), gives 2.6 dB. At 2.44 GHz R3 adds
about R3 ωT/ω of capacitive reactance to the base and only R3 of
resistance, so the larger L1 that re-centres the match raises the step-up
rx by 0.9 dB and takes back all of it. On the transistors IIP3 fell by
0.4 dB, and gain, NF and S11 at ss_cold all got worse.

## Attempt 2

The reference current was raised from 15 to 18 output mirror units in
bias_ref (MR15 at m=4), so IREF rises by a fifth and Q1 goes to about
6.7 mA. The ladder was not changed, because S11 held at all three corners
without it.

| Figure | Start | Attempt 2 |
|---|---|---|
| iip3_dbm, model | -13.33 dBm | -13.66 dBm |
| transistor_iip3_dbm | -12.07 dBm | -12.48 dBm |
| rx, gm, vip3 | 163.7 ohm, 0.131 S, 0.260 V | 163.1 ohm, 0.146 S, 0.247 V |
| S21 tt | 17.36 dB | 18.21 dB |
| s21_slow_hot | 15.45 dB | 16.21 dB |
| S11 tt / ss_cold / ff_hot | -17.16 / -12.43 / -11.61 dB | -17.40 / -12.42 / -11.93 dB |
| NF tt | 2.87 dB | 2.91 dB |
| nf_slow_hot | 3.77 dB | 3.87 dB |
| Supply current, tt | 7.11 mA | 8.24 mA |

Missed. The step-up stayed where it was and the intercept at the base fell
by 0.5 dB, so IIP3 fell on both the model and the transistors while the
gain rose by 0.9 dB. Most of the capacitance at Q1's base is fixed (C5, the
strap and the junctions), so more current raises gm but does not lower the
base-emitter swing for a given input. The mismatch row current_mismatch was
not run. At the start its worst sample on the extracted core was 0.62 mA
above the nominal current, which would leave about 0.1 mA of margin here.

## Attempt 3

C5 was enlarged from 11 x 11 um to 13 x 13 um (0.18 to about 0.26 pF), so
more of the base current flows in C5 and the step-up to Q1's junction
falls. L1 was re-centred by a sweep of sparam at the three corners:

| L1 | S11 tt | S11 ss_cold | S11 ff_hot | s21_slow_hot |
|---|---|---|---|---|
| 11.8 nH | -9.63 dB | -7.35 dB | -13.18 dB | 13.80 dB |
| 11.0 nH | -12.91 dB | -9.68 dB | -14.41 dB | 14.27 dB |
| 10.4 nH | -15.51 dB | -12.08 dB | -11.49 dB | 14.54 dB |

The full set was run with L1 at 10.4 nH, and tester and detector were also
run at ss_cold because both follow the gain.

| Figure | Start | Attempt 3 |
|---|---|---|
| iip3_dbm, model | -13.33 dBm | -12.57 dBm |
| transistor_iip3_dbm | -12.07 dBm | -11.15 dBm |
| rx, gm, vip3 | 163.7 ohm, 0.131 S, 0.260 V | 142.2 ohm, 0.131 S, 0.255 V |
| S21 tt | 17.36 dB | 16.36 dB |
| s21_slow_hot | 15.45 dB | 14.54 dB |
| S11 tt / ss_cold / ff_hot | -17.16 / -12.43 / -11.61 dB | -15.51 / -12.08 / -11.49 dB |
| NF tt | 2.87 dB | 2.80 dB |
| nf_slow_hot | 3.77 dB | 3.66 dB |
| Supply current, tt | 7.11 mA | 7.11 mA |
| tester_reading, ss_cold at 27 C and 3.3 V | 43.8 mV | 39.3 mV (missed) |
| Detector slope, ss_cold | 2.51 mV/dB | 2.18 mV/dB |

Missed. This is the only lever that moved IIP3 the right way: 1.2 dB less
step-up gave 0.76 dB on the model and 0.93 dB on the transistors, for 1.0 dB
of S21 at tt and 0.9 dB at ss_cold and 85 C. The row still lacks 2.6 dB,
and the production test reading at ss_cold already falls below its 40 mV
limit at this gain.

## Analysis

In every attempt the intercept at Q1's base stayed between 0.25 and 0.28 V,
so the IIP3 at RFIN is set by the step-up rx from RFIN to the base. The base
network is a series resonance matched to 50 ohm, so a given available power
drives a fixed base current, and Q1's base-emitter swing is that current
times the reactance of the base capacitance. Emitter degeneration by a
resistor does not reduce that swing. It mostly adds capacitive reactance,
and the re-centred L1 gives back the gain in step-up (attempt 1). More
current raises gm against a base capacitance that is mostly fixed, so it
buys gain and not linearity (attempt 2). A lower step-up trades S21 for
IIP3 at close to 1 dB for 1 dB (attempt 3).

Reaching -10 dBm on the model takes 3.3 dB more than the start. At the rate
of attempt 3 that costs about 4 dB of S21, which would put s21_slow_hot
near 11.5 dB against its 14 dB limit, and the tester reading at ss_cold is
lost after 1 dB. The 0.8 dB of gain that attempt 2 buys with 1.1 mA would
return about 0.6 dB of IIP3 at the rate of attempt 3, less the 0.3 dB that
the current itself costs, so the pair would net some 0.3 dB (not run). The
model reads 0.6 to 1.4 dB below the transistors in these runs, because its
cubic comes from the block run of Q1 with its input network
(input_device_iip3_dbm, 0.4 to 0.9 dB below the transistors) and its bias
term takes another 0.2 to 0.5 dB. An inductor in Q1's emitter, which adds real
rather than capacitive impedance at the base (about ωT Le), is the change
that could alter this trade. It was not tried.

No change was kept. The schematics and `cells/coil.spice` are as they were
before the attempts.
