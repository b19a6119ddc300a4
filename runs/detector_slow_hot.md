# Detector slope at the slow process and 85 C

The row detector_slope_slow_hot (`signoff/detector_hot.toml`) runs the
macro's detector bench (`benches/detector.sp`, six levels from -32 to
-22 dBm, 125 ns each) at ss MOS with wcs resistors, capacitors and HBTs,
85 C, at 3.0 and 3.6 V, every cell extracted. Every figure below is from an
extracted netlist.

## Before the cure

`signoff run signoff/detector_hot.toml` on commit 79eee5c: 1.8024 mV/dB at
3.0 V and 1.7865 mV/dB at 3.6 V, each on the lowest step, -32 to -30 dBm,
against at least 2.

At these levels the follower works in its square-law range, where the
level moves with the square of the amplitude at its base and inversely with
the thermal voltage. An `.ac` run of the extracted detector alone (ss, wcs,
85 C, 2.2 V rail, 20 uA into IDET, RFOUT driven by an ideal source) passed
0.707 of RFOUT to the followers' base: CCD (0.5 pF) drove CSD (0.1 pF) and
the base's own 0.11 pF, which is the sixteen followers' junctions and 35 fF
of wiring. CSD was there to hold the reverse base-emitter voltage down
under a strong tone.

## Attempts

Each was run by editing the capacitors of the extracted detector in the
run folder of the 3.0 V case and running the same deck with ngspice, one
thread a run. CSR and CCR were changed with CSD and CCD, so that the
replica's base keeps the detector's load.

| CSD and CSR | CCD and CCR | Base / RFOUT (`.ac`) | Slope at ss, 85 C, 3.0 V (mV/dB) |
|---|---|---|---|
| 8.1 um square | 18.2 um square | 0.707 | 1.80 (as drawn) |
| 6.0 um square | 18.2 um square | | 2.01 |
| 4.5 um square | 18.2 um square | | 2.14 |
| none | 18.2 um square | 0.823 | 2.32 |
| none | 22.4 um square (0.75 pF) | 0.875 | 2.56 |
| none | 25.8 um square (1.0 pF) | | 2.69 |

The slope rises about as the 1.7th power of the divider. Beyond 0.75 pF the
base's own capacitance leaves little to gain, and the area grows with the
square of the side, so 22.4 um is built.

The breakdown bench at ff_hot (-10 dBm at RFIN, the strongest tone the
specification names), with the follower's base saved, read:

| Netlist | Q2's VCE (V) | QD's VCE (V) | QD's VBE, least (V) | VREG after the burst (V) |
|---|---|---|---|---|
| as drawn | 1.4741 | 1.0918 | -0.024 | 2.2949 |
| no CSD, CCD 22.4 um | 1.4743 | 1.0863 | -0.198 | 2.2950 |
| no CSD, CCD 25.8 um | 1.4742 | 1.0866 | -0.225 | 2.2951 |

RFOUT swings from -0.61 to +0.44 V there, so the base's reverse bias stays
far below the kit's vbe_max of 1.6 V (its HBT model cards).

## Built

CSD and CSR removed, CCD and CCR 22.4 um square, in the schematic and the
drawing (`layout/detector.tcl`); the drawn cell passes the kit's DRC and
LVS. With the bench's operating-point nodesets for the detector's nodes,
`signoff run signoff/detector_hot.toml` read:

| Supply | Slope (mV/dB) |
|---|---|
| 3.0 V | 2.57 |
| 3.6 V | 2.55 |

## Solver

On the circuit as it stood, the bench's operating point at 3.6 V failed
every gmin and source step under KLU; with the core's bias nodes set as
sparam.sp sets them it converged, and ngspice's default solver found the
same 2.1986 V on VREG without them. After the change the transient's
operating point failed at both supplies until the detector's own nodes
(DET, REP, both bases and VB) were set too. A short run with the same
nodesets converged at both supplies before the full run.
