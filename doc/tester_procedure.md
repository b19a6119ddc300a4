# Production test

SPELT's gain is read at ATEST as a DC difference. With one tone at RFIN, the detector follower rectifies the tone at RFOUT and the replica follower, of the same size and bias but without RF, gives the zero-signal level. The tester reads ATEST in each TEST state and takes the difference, which cancels the followers' VBE. The reading therefore follows the gain at 2.44 GHz and the detector law, not the process of the followers.

## Set-up

| Pin | Condition |
|---|---|
| VDD | 3.3 V |
| VSS | ground |
| VREF | 1.2 V |
| EN | high (VDD) |
| TEST | driven by the tester, VDD logic |
| RFIN | one tone at 2.44 GHz, -27 dBm available from a 50 ohm source |
| RFOUT | the mixer input as on the product (50 ohm in parallel with 150 fF) |
| ATEST | tester channel of 1 Mohm in parallel with 20 pF |

The tone level is set at the RFIN pin, so the fixture's loss must be calibrated out. The part must have finished its start-up (at most 10 us after EN rises, row startup_time) before the sequence begins.

## Sequence

1. Apply the tone.
2. Drive TEST low, wait 300 ns and read ATEST (the low level).
3. Drive TEST high, wait 300 ns and read ATEST (the high level).
4. The reading is the high level minus the low level.

The tester bench applies the tone from its operating point at t = 0, holds TEST high to 100 ns, drives it low and then high again at 410 ns, with 10 ns edges. Each level is the mean of the 10 ns that end 300 ns after its edge. TEST starts high, so the low level is read after ATEST has come down from the detector level, the direction in which the followers' 60 uA sinks must slew the 20 pF. A tester that averages over a longer time must start its average no earlier than 300 ns after the edge.

## Limit

| Reading | Limit |
|---|---|
| ATEST with TEST high minus ATEST with TEST low | at least 23 mV |

A part that reads below 23 mV fails. We set no upper limit (see below).

## How the limit was derived

A part whose S21 is exactly 14 dB must fail at every corner, so the limit is the highest reading that such a part gives over the corners, plus a guard band. We made that part by simulation rather than from the detector slope. The low-gain bench places a current source from the mirror's reference node (IREF) to ground and finds its value by bisection until the least S21 from 2.402 to 2.480 GHz, taken from an `.ac` run of the same deck, is 14.00 dB. It then runs the tester's sequence on that part. A part that loses its gain another way (a detuned input, say) was not simulated, and it may compress differently at -27 dBm. An estimate from the corner's own reading and the detector bench's least slope (2.57 mV/dB at ss_cold) would give about 22 mV at ss_cold. That estimate is high, because the least slope is taken at the lowest levels of the detector's range, while near the limit the reading moves about 4 mV per dB of S21 ((27.5 - 18.7) mV over (16.2 - 14.0) dB at ss_cold).

In every run lna_core is the drawn core as Magic extracts it (capacitance only), and bias_ref, the LDO, the detector and the test mux are their schematics. Every figure in the tables below comes from the runs named beside it, and the records are in `runs/tester.txt`.

| Corner | S21, least in band | Good part: tone gain at -27 dBm | Good part: reading | 14 dB part: bleed | 14 dB part: tone gain | 14 dB part: reading |
|---|---|---|---|---|---|---|
| tt | 17.6 dB | 16.5 dB | 30.6 mV | 142.9 uA | 12.9 dB | 15.2 mV |
| ss_cold | 16.2 dB | 15.0 dB | 27.5 mV | 72.5 uA | 12.8 dB | 18.7 mV |
| ff_hot | 18.9 dB | 17.9 dB | 35.8 mV | 225.5 uA | 13.2 dB | 13.3 mV |

The good part's reading and tone gain come from `signoff sim signoff/spelt.toml tester --corner CORNER`. S21 and the 14 dB part come from `signoff sim benches/review/review.toml tester_low_gain --corner CORNER --samples 0` (drawn_s21_db and the edge_ figures). The tone gain is the fundamental at RFOUT against the source's available power over the last 100 ns. Against the macro bench's tone gain at -40 dBm (17.7, 16.4 and 18.9 dB in the sign-off run) the stage compresses by 1.0 to 1.4 dB at -27 dBm. The S21 column agrees with the sparam bench's figures in the sign-off run.

The guard band is 4 mV:

- 3 mV for the replica offset under mismatch. This is the limit of the row replica_offset_mismatch. The worst of its ten samples at tt is 1.5 mV, and the offset is 0.0 mV at each corner without mismatch (replica bench, sign-off run).
- 1 mV for the tester. Its accuracy is not known here, so it is a requirement on the tester. The channel must read the difference of the two levels within ±0.5 mV, and the tone at RFIN must be within ±0.1 dB of -27 dBm, which is worth 0.4 mV at 4 mV/dB.

The highest 14 dB reading is 18.7 mV at ss_cold, which with the guard band gives 22.7 mV, rounded up to 23 mV. The lowest good reading is 27.5 mV, also at ss_cold. It clears the limit by 4.5 mV, so a good part at that corner still passes with the full offset and tester error against it (27.5 - 4 = 23.5 mV). The margin between the good part and the 14 dB part at ss_cold is only 8.8 mV, so a looser tone source or channel needs a wider guard band than this margin allows.

We kept -27 dBm, the middle of the detector's range, because the margins work there. Other levels were not simulated.

## Part with Q1 at half its current

The same bench halves Q1's operating-point current by bisection on the bleed, reads Q1's current as the drop across R3 (xdut.xcore.emit1 to ground, 1.0 ohm nominal, scaled by a copy of R3 in the bench at the corner) and runs the tester's sequence.

| Corner | Bleed | Q1, as drawn | Q1, halved | Q1 under the tone | S21, least in band | Tone gain | Reading |
|---|---|---|---|---|---|---|---|
| tt | 150.6 uA | 5.39 mA | 2.70 mA | 3.09 mA | 13.7 dB | 12.6 dB | 14.3 mV |
| ss_cold | 106.4 uA | 3.81 mA | 1.90 mA | 2.31 mA | 12.3 dB | 11.2 dB | 14.5 mV |
| ff_hot | 199.1 uA | 7.12 mA | 3.56 mA | 4.05 mA | 14.9 dB | 14.0 dB | 16.1 mV |

The part reads 14.3 to 16.1 mV and fails at every corner. At ff_hot its S21 of 14.9 dB still meets the S21 row, and it fails all the same, because the single limit is set by the cold corner, where the detector is most sensitive. At ff_hot a part reads 23 mV at an S21 of about 16 dB, interpolated between these runs.

## What the test screens

- Gain too low. Every 14 dB part and every part with Q1 at half its current reads under the limit at the three corners (simulated, tables above).
- A dead LNA. With no tone at RFOUT the reading is the replica offset, at most 3 mV (replica bench, no RF). This case was not simulated with the tester bench.
- A dead detector or mux. A mux that does not switch, or an open ATEST pulled down by the tester's 1 Mohm, reads about 0 mV. A detector follower that conducts nothing leaves DET at its sink's end near VSS and reads far below zero. These cases were not simulated.

## What the test cannot screen

- Noise figure, S11 at any frequency, and the gain at the band edges. A part whose response is shifted in frequency can read well at 2.44 GHz and still miss S21 at 2.402 or 2.480 GHz.
- Breakdown margin under a -10 dBm input, stability (mu), linearity, rail rejection, the LDO's loop margins and the start-up.
- Faults that raise the reading, because there is no upper limit. A detector whose sink is open, a part with too much gain and an oscillating part were not simulated, and the specification sets no gain maximum, so no figure supports an upper limit.
- A low gain masked by a more sensitive detector. The reading holds the product of the two, and only the replica offset is guard-banded. The detector law under mismatch was not run.
- The crossings of the specification's ranges. The limit holds at tt, ss_cold and ff_hot, where the slow part is cold and the fast part hot. At the crossings the temperature moves the detector law against the gain:

| Crossing | Part | S21, least in band | Reading | Run |
|---|---|---|---|---|
| ss_hot_low (ss, 3.0 V, 85 C) | good | 15.3 dB | 19.0 mV | `signoff sim benches/review/review.toml tester --corner ss_hot_low --samples 0` |
| ff_cold_high (ff, 3.6 V, -40 C) | 14 dB | 14.0 dB | 21.0 mV | `signoff sim benches/review/review.toml tester_low_gain --corner ff_hot,ff_cold_high --samples 0` |

A good part tested hot at the slow corner would fail, and a 14 dB part tested cold at the fast corner passes once its offset and the tester's error reach 2 mV. The S21 of 15.3 dB is the sign-off run's project row s21_slow_hot. No single limit at -27 dBm separates these two cases, so the test should run at one stated temperature, with limits derived at that temperature over the process corners. Those runs have not been made.
