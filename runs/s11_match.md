# Input match over corners

Runs of benches/sparam.sp and benches/noise.sp on the schematic, with the
whole macro and the real bias. The worst S11 over 2.402 to 2.480 GHz is the
largest of tt, ss_cold and ff_hot. From step 6 on, the NF column gives the
crossing at ss, 85 C and 3.0 V, which is the noisiest case.

| Step | Change | Worst S11 (corner) | Worst NF |
|---|---|---|---|
| 1 | R3 3 ohm, C5 0.35 pF, L1 13.5 nH, ideal PTAT current | -4.8 dB (ss_cold) | 3.9 dB |
| 2 | R3 1 ohm, C5 0.2 pF, L1 14.5 nH, C1 0.29 pF; a grid over C5, L1 and C1 | -7.5 dB (ff_hot) | 3.0 dB |
| 3 | as 2, 60 random points over R3 (1 to 4.5 ohm), C5, L1, C1 and CIN | -7.0 dB | 3.0 dB |
| 4 | a 13 ohm rsil base stopper (RB), C5 0.18 pF | -9.8 dB (ss_cold) | 3.6 dB (ff_hot) |
| 5 | as 4, with the wire loads of Q1's row (21 fF and 1.4 ohm on the base strap, 40 fF and 0.08 ohm on the emitter bus) | -7.8 dB (ss_cold) | 3.64 dB (ff_hot), 4.43 dB at ss, 85 C, 3.0 V |
| 6 | search over CIN, C1, L1 and a rsil RB, NF at ss, 85 C, 3.0 V held to 4.1 dB | -9.5 dB (ss_cold), predicted | 4.1 dB (ss_hot_low), predicted |
| 7 | as 6 with C5 of 0.27, 0.37 and 0.46 pF, and with R3 of 0.5 and 2 ohm | -8.3 to -9.6 dB, predicted | 4.1 dB, predicted |
| 8 | RB in rppd (20 um wide, 21 ohm), C1 74 fF, L1 13.45 nH | -11.3 dB (ss_cold) | 4.22 dB (ss_hot_low) |
| 9 | as 8 with L1 13.35 nH | -11.8 dB (ss_cold, ff_hot) | 4.21 dB (ss_hot_low) |
| 10 | as 9, the first drawn core extracted (54 fF at the base, 51 fF of CIN's bottom plate on L1A) | -5.4 dB (ss_cold), -8.0 dB at tt | not run |
| 11 | CIN's bottom plate on RFIN, the wire loads set to the extraction (30 fF to VSS and 24 fF to the emitter at the base, 47 fF at the emitter, 0.55 and 0.043 ohm), L1 swept from 11.6 to 14.0 nH | -11.1 dB (ff_cold_high) at 12.2 nH | 4.04 dB (ss_hot_low) at 12.2 nH |
| 12 | L1 12.3 nH, extracted core | -12.0 dB (ss_cold, ff_cold_high) | not run |
| 13 | the strong-input cure merged and drawn, L1 12.15 nH, extracted core | -12.2 dB (ss_cold, ff_hot), -11.8 dB (ff_cold_high) | see runs/crossings.txt |

Steps 1 to 3 show that the base network's Q of about 8 cannot hold S11
below -8 dB while the HBT and MIM corners move its resonance by about 4%,
whatever the ladder values. The base stopper lowers the Q and costs about
0.6 dB of NF at tt. A lower feed resistor at the 50 ohm side (500 and
900 ohm) also lowered the Q, but raised NF to 5 and 10 dB through the
helper's noise, so it was dropped.

Step 4 was the design until the wire loads went in. Its figures at the three
corners came from `signoff sim signoff/spelt.toml sparam --corner C` and the
noise bench the same way.

## Wire loads and the second search

The wire loads of step 5 are estimates for the planned row: Q1's 18 units and
the reference unit on a 7 um pitch between two dummies, the base strap in
Metal2 2 um wide and 133 um long below the row, fed at its middle from RB, and
the emitter pads joined by a Metal2 rail with Metal3 to Metal5 stacked above it.
Capacitance is taken from the area and fringe coefficients of the kit's Magic
extraction rules, and resistance from the kit's sheet resistances (0.088 ohm
per square on Metal2 to Metal5, 9 ohm per via cut).

| Load | Geometry | Estimate |
|---|---|---|
| CSTRAP | strap 266 um², feed 45 um², 18 Metal1 stubs | 21 fF |
| RSTRAP | 66 squares fed at the middle (1/12 of end to end), feed 5 squares, vias | 1.4 ohm |
| CBUS | Metal2 rail and Metal3 over the row, R3's head | 40 fF |
| RBUS | stacked bus (8.3 mohm/um) collected by R3's 40 um head, via arrays at both heads of R3 | 0.08 ohm |

RBUS is above the 5% of R3 that the plan allows for the emitter return. The
via arrays at R3's heads are about 0.03 ohm of it, so the layout needs more
Metal1 area and vias there to reach 0.05 ohm. The via1 cuts inside the kit's
npn13G2 cell are taken as part of the device.

Steps 6 and 7 were searched by hand outside the benches. For each corner and
crossing, an .ac run of the whole macro gave the impedance into Q1's bases,
the feed's admittance at L1A and the gain from the base to RFOUT. The ladder
was then computed around them, with the noise of the coil and RB referred to
the source. The prediction agreed with `sparam` within about 0.5 dB of S11
and 0.2 dB of NF. That search is not committed. Steps 8 and 9 are bench runs:
`signoff sim signoff/spelt.toml BENCH --corner C --samples 0` at the three
corners and `signoff sim benches/review/review.toml BENCH --corner C --samples 0`
at the six crossings. Their record was replaced by `runs/crossings.txt`,
which `make crossings` writes for the design as it now stands.

## Why -12 dB at every corner was out of reach on the schematic

The base network is a series resonance of L1 with the capacitance at Q1's
base. At 2.44 GHz the reactance into the bases is -191 ohm at ss_cold and
-234 ohm at ff_hot (-211 ohm at tt). Both the MIM corner (C5) and the HBT
corner move it, and in the same direction, by about 10%. The coils do not
move. No capacitor of the ladder can cancel it: every MIM in a low-pass
ladder moves the input the same way when the cap corner rises, and a search
for a CIN and C1 that null the first-order change found none.

The reflection is then set by the spread of the series reactance over the
series resistance of the branch, |S11| of about dX / 2R. With dX of about
22 ohm between the corners and 7 ohm more across the band, -12 dB needs about
55 ohm in the branch. Q1 itself gives only 4 to 16 ohm, so the rest comes from
the coil (17 ohm at Q 12) and RB, and every ohm of RB is noise. In the search
each 0.1 dB of NF at ss, 85 C, 3.0 V bought about 0.35 dB of S11 at the
corners. More C5 lowers the reactance but lowers Q1's real part faster and
costs gain. An rsil stopper drifts +39% from -40 to 85 C while Q1's real part
also rises when hot, so RB went to rppd, whose drift is small. That step alone
was worth about 2 dB at the worst corner.

Steps 10 to 13 were run on the drawn core. Step 11 ran the macro with the
core's schematic and its wire loads (now `make sim-schematic`), and steps 10,
12 and 13 ran `signoff sim signoff/spelt.toml sparam --corner C --samples 0`
and the review configuration at the crossings, with the core extracted. The
extraction put five times the estimated capacitance on the base. That fixed
capacitance has no corner, so it narrows the spread of the base reactance,
and with L1 re-centred the three corners meet the -12 dB stretch row. Step 13
is the design.

Step 9 was the compromise on the schematic before the layout: -11.8 dB at ss_cold and ff_hot (the stretch row is
missed by 0.2 dB), -11.3 dB at the worst crossing (ff, -40 C, 3.6 V), -10.2 dB
in the worst of ten mismatch samples there, and NF of 4.21 dB at ss, 85 C,
3.0 V. With RB raised to about 23 ohm the corners reach -12 dB and NF there
rises to about 4.3 dB. The search also predicted -12.4 dB at the corners with
NF of 4.1 dB for R3 of 0.5 ohm (RER then 9 ohm), which was not run on the
benches.

| Figure | tt | ss_cold | ff_hot | Worst crossing |
|---|---|---|---|---|
| S11 in band | -20.1 dB | -11.8 dB | -11.8 dB | -11.3 dB (ff_cold_high) |
| S21 in band | 18.2 dB | 17.2 dB | 18.7 dB | 16.1 dB (ss_hot_low) |
| NF in band | 3.28 dB | 2.85 dB | 3.52 dB | 4.21 dB (ss_hot_low) |
| Flatness of Zin, 2.402 to 2.480 GHz | 0.52 dB | 1.17 dB | 0.58 dB | 0.87 dB (ss_hot_low) |
| Flatness of Zin, 2.2 to 2.65 GHz | 3.3 dB | 5.1 dB | 3.8 dB | 4.15 dB (ff_cold_high) |
| mu, 0.1 to 20 GHz | 1.075 | 1.062 | 1.092 | 1.062 (ss_hot_low) |

Moving the base capacitance by 10 fF (half the strap estimate) moves the worst
corner from -11.9 dB to -10.0 to -10.6 dB in the search, so the match still
depends on the extraction of Q1's row, though far less than before.
