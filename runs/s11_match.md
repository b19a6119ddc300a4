# Input match over corners

Runs of benches/sparam.sp and benches/noise.sp on the schematic, with the
whole macro and the real bias. The worst S11 over 2.402 to 2.480 GHz is the
largest of tt, ss_cold and ff_hot.

| Step | Change | Worst S11 (corner) | Worst NF |
|---|---|---|---|
| 1 | R3 3 ohm, C5 0.35 pF, L1 13.5 nH, ideal PTAT current | -4.8 dB (ss_cold) | 3.9 dB |
| 2 | R3 1 ohm, C5 0.2 pF, L1 14.5 nH, C1 0.29 pF; a grid over C5, L1 and C1 | -7.5 dB (ff_hot) | 3.0 dB |
| 3 | as 2, 60 random points over R3 (1 to 4.5 ohm), C5, L1, C1 and CIN | -7.0 dB | 3.0 dB |
| 4 | a 13 ohm rsil base stopper (RB), C5 0.18 pF | -9.8 dB (ss_cold) | 3.6 dB (ff_hot) |

Steps 1 to 3 show that the base network's Q of about 8 cannot hold S11
below -8 dB while the HBT and MIM corners move its resonance by about 4%,
whatever the ladder values. The base stopper lowers the Q and costs about
0.6 dB of NF at tt. A lower feed resistor at the 50 ohm side (500 and
900 ohm) also lowered the Q, but raised NF to 5 and 10 dB through the
helper's noise, so it was dropped.

Step 4 is the design. Its figures at the three corners came from
`signoff sim signoff/spelt.toml sparam --corner C` and the noise bench the
same way.
