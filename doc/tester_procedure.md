# Production test

SPELT's gain is read at ATEST as a DC difference. With one tone at RFIN, the detector follower rectifies the tone at RFOUT and the replica follower, of the same size and bias but without RF, gives the zero-signal level. The tester reads ATEST in each TEST state and takes the difference, which cancels the followers' VBE. The reading therefore follows the gain at 2.44 GHz and the detector law, not the process of the followers.

Two more readings screen the low-gain mode by comparing the part with itself (the step screen below).

## Set-up

The test runs at 27 C and 3.3 V, so that only the process moves the reading.

| Pin | Condition |
|---|---|
| VDD | 3.3 V |
| VSS | ground |
| VREF | 1.2 V |
| EN | high (VDD) |
| TEST | driven by the tester, VDD logic |
| GAIN | driven by the tester, VDD logic, high except for the low-gain reading |
| RFIN | one tone at 2.44 GHz from a 50 ohm source, -22 dBm available, and -34 dBm for the high-gain step reading |
| RFOUT | the mixer input as on the product (50 ohm in parallel with 150 fF) |
| ATEST | tester channel of 1 Mohm in parallel with 20 pF |

The tone level is set at the RFIN pin, so the fixture's loss must be calibrated out. The part must have finished its start-up (at most 10 us after EN rises, row startup_time) before the sequence begins.

## Sequence

1. Apply the tone.
2. Drive TEST low, wait 300 ns and read ATEST (the low level).
3. Drive TEST high, wait 300 ns and read ATEST (the high level).
4. The reading is the high level minus the low level.
5. Set the tone to -34 dBm and take a reading as in steps 2 to 4 (the high-gain step reading).
6. Drive GAIN low, set the tone to -22 dBm, wait for the gain switch to settle and take a reading as in steps 2 to 4 (the low-gain step reading).
7. The step difference is the high-gain step reading minus the low-gain step reading.

The tester bench applies the tone from its operating point at t = 0, holds TEST high to 100 ns, drives it low and then high again at 410 ns, with 10 ns edges. Each level is the mean of the 10 ns that end 300 ns after its edge. TEST starts high, so the low level is read after ATEST has come down from the detector level, the direction in which the followers' 60 uA sinks must slew the 20 pF. A tester that averages over a longer time must start its average no earlier than 300 ns after the edge.

## Limit

| Reading | Limit |
|---|---|
| ATEST with TEST high minus ATEST with TEST low, -22 dBm, high gain | at least 55 mV |
| Step difference (high-gain step reading minus low-gain step reading) | at least 0 mV |

A part that reads below 55 mV fails, and so does a part that reads more in low gain than in high gain. We set no upper limit (see below). The project row tester_reading holds a good part's reading at this limit at 27 C and 3.3 V over the three process corners, so a design change that moves the reading fails sign-off.

## How the limit was derived

A part whose S21 is exactly 14 dB must fail at every process corner, so the limit is the highest reading that such a part gives, plus a guard band. We made that part by simulation. The low-gain bench (`benches/tester_low_gain.sp`) places a current source from the mirror's reference node (IREF) to ground and finds its value by bisection until the least S21 from 2.402 to 2.480 GHz, taken from an `.ac` run of the same deck, is 14.00 dB. It then runs the tester's sequence on that part. A part that loses its gain another way (a detuned input, say) was not simulated, and it may compress differently at -22 dBm.

The process corners at the test's conditions are tt, test_slow (ss MOS, wcs resistors, capacitors and HBTs) and test_fast (ff MOS, bcs), each at 27 C and 3.3 V, as `benches/review/review.toml` defines them. In every run all five cells are as drawn and extracted by Magic (capacitance only), with the detector of commit aab7129, whose CCD of 0.75 pF drives the followers' base alone.

| Corner | S21, least in band | Good part: reading | 14 dB part: bleed | 14 dB part: reading |
|---|---|---|---|---|
| tt | 17.1 dB | 67.3 mV | 126.4 uA | 41.8 mV |
| test_slow | 15.5 dB | 53.9 mV | 68.3 uA | 40.7 mV |
| test_fast | 18.7 dB | 87.3 mV | 175.9 uA | 50.3 mV |

The good part's reading comes from `signoff sim signoff/spelt.toml tester --corner tt,ss_cold,ff_hot --samples 0 -j 3`, which runs the tester row at 27 C and 3.3 V with each corner's process, the same conditions as tt, test_slow and test_fast. S21 and the 14 dB part come from the deck of `signoff sim benches/review/review.toml tester_low_gain --corner tt,test_slow,test_fast --samples 0 -j 3`; under signoff each run passed its 30-minute limit beside other runs, so the three decks that it wrote were run to the end with ngspice alone. Both benches integrate with the trapezoidal rule, because gear at their 15 ps step damps the input network and reads the gain low (design review case 22).

The guard band is 4 mV:

- 3 mV for the replica offset under mismatch. This is the limit of the row replica_offset_mismatch. The worst of its ten samples at tt is 1.41 mV, and the offset is 0.0 mV at each corner without mismatch (replica bench, run R of the datasheet).
- 1 mV for the tester. Its accuracy is not known here, so it is a requirement on the tester. The channel must read the difference of the two levels within ±0.5 mV, and the tone at RFIN must be within ±0.1 dB of -22 dBm, which is worth about 0.9 mV near the limit.

The highest 14 dB reading is 50.3 mV at test_fast, which with the guard band gives 54.3 mV, rounded up to 55 mV. Near the limit the reading moves about 8.8 mV per dB of S21 ((53.9 - 40.7) mV over (15.5 - 14.0) dB at test_slow), so the guard band is worth about 0.45 dB of gain. The lowest good reading is 53.9 mV at test_slow, 1.1 mV under the limit, so a good slow part fails the test; this stands in `signoff/pending` as the row tester_reading. Between that part and the highest 14 dB part there are 3.6 mV, less than the guard band, so no limit at -22 dBm screens every 14 dB part and passes every good one with the guard band on both sides.

We first tried -27 dBm over the specification's corners (tt, ss_cold at -40 C and 3.0 V, ff_hot at 85 C and 3.6 V). The limit of 23 mV held there but failed at two crossings of the temperature and supply ranges, where the temperature moves the detector law against the gain. At 27 C and -27 dBm the window between the slowest good part (22.8 mV) and the highest 14 dB part (16.0 mV) was 6.8 mV at 3.9 mV per dB, against 7.7 mV at 6.6 mV per dB at -22 dBm with the same circuit (lna_core the only drawn cell, the detector's earlier divider). The test therefore runs at -22 dBm, where the guard band costs less gain, and at one temperature.

## Part with Q1 at half its current

The same bench halves Q1's operating-point current by bisection on the bleed, reads Q1's current as the drop across R3 (xdut.xcore.emit1 to ground, scaled by a copy of R3 in the bench at the corner) and runs the tester's sequence.

| Corner | Bleed | Q1, as drawn | Q1, halved | S21, least in band | Reading |
|---|---|---|---|---|---|
| tt | 146.8 uA | 5.25 mA | 2.63 mA | 13.2 dB | 37.5 mV |
| test_slow | 134.0 uA | 4.80 mA | 2.40 mA | 11.7 dB | 27.5 mV |
| test_fast | 160.2 uA | 5.79 mA | 2.93 mA | 14.7 dB | 54.0 mV |

At tt and test_slow the part's gain is too low and it reads well under the limit. At test_fast halving Q1's current leaves S21 at 14.7 dB, which meets its row, and the part reads 54.0 mV, 1.0 mV under the limit, and fails.

## Step screen

The tones of the two step readings are 12 dB apart, so with a gain step of exactly 12 dB RFOUT carries the same tone in both and the two readings are equal. They pass through the same detector, mux and replica at the same level, so the detector law, its process and the replica offset cancel in the step difference. A larger step puts the low-gain tone lower at RFOUT and the difference above zero, and a step under 12 dB puts it below zero. Each tone is below compression in its mode. The -34 dBm tone is 10 dB under the model's 1 dB point in high gain (-23.9 dBm at tt in run D of the datasheet), and the -22 dBm tone is 35 dB under the transistors' 1 dB point in low gain (+12.8 dBm at tt, row p1db_low).

The step-screen bench (`benches/tester_step.sp`, beside the gain screen's `benches/tester.sp`) runs each reading from the operating point of its own GAIN level, so it does not simulate the switching of GAIN. The tester must wait at least the settling time of the gain_switch bench after GAIN falls before step 6.

| Part at tt, 27 C, 3.3 V | Gain, high gain | Gain, low gain | High-gain step reading | Low-gain step reading | Step difference |
|---|---|---|---|---|---|
| good part | 17.24 dB | -6.02 dB | 9.14 mV | 0.76 mV | 8.38 mV |
| step 2 dB short | 15.75 dB | 5.75 dB | 6.19 mV | 233.96 mV | -227.76 mV |

The good part's gains are the tone's fundamental at RFOUT against the available power during each read. The short part's are S21 at 2.44 GHz from `.ac`, and its tone gain during the low-gain read was 5.57 dB.

The good part comes from `make sim-schematic BENCH=tester CORNER=tt`, which then held the step screen as well and read the gain screen at 54.1 mV in the same run; the step screen is now its own bench, `tester_step`. The short part comes from `signoff sim benches/review/review.toml tester_short_step --corner tt --samples 0 --schematic`, with the include pointed at the schematic configuration that `make sim-schematic` writes. In both runs every cell is its schematic, lna_core included, because the drawn core does not yet have the GAIN and BYP ports. The step screen was not run at test_slow or test_fast.

A passive bypass cannot lose less than it does, so a part with too small a step is one whose core still amplifies in low gain. The short-step bench (`benches/tester_short_step.sp`) makes such a part without touching the product's cells. In low gain it holds MBC's gate low through 1 kohm, so L1 is never grounded, and drives 1 mA into IREF, standing for a steering switch in bias_ref that does not open. S21 in low gain stops rising at about 5.8 dB (5.6 dB at 0.5 mA, 5.8 dB at 5 mA, `.ac` at tt), so this fault alone shortens the step only to about 11.7 dB. The part is therefore also given less gain in high gain by the bleed of the low-gain bench, found by bisection on `.ac` runs at 2.44 GHz until the step is 10 dB. Its high-gain S21 at 2.44 GHz is 15.75 dB, above the 14 dB part of the gain screen, but its gain-screen reading was not run.

The short part fails, by far more than its gain predicts. With the two tones 2 dB apart at RFOUT its low-gain reading should be a little above its 6.19 mV high-gain reading, and it is 233.96 mV. The part oscillates: with no tone at all, its low-gain state swings RFOUT by 1.18 V peak to peak at 3.28 GHz (`runs/tester_short_step.txt`, tt, lna_core extracted), because its core is biased while L1 is not grounded and MRD has opened the load's damping. The detector reads the oscillation. A part whose step is short by a milder fault was not simulated, so the screen's behaviour at a step just under 12 dB rests on the good part's reading and on the rule above, not on a run.

The limit has no guard band yet. The tester's ±0.5 mV on each level is worth up to 2 mV on the step difference. The slope of the difference against the step near 12 dB was not simulated, so the gain step that this error costs is not known.

## What the test screens

- A gain step under 12 dB at tt, 27 C and 3.3 V. The one part simulated, with a 10 dB step, reads more in low gain than in high gain (table above), though by more than its step alone explains.
- Gain too low at 27 C and 3.3 V. Every 14 dB part and every part with Q1 at half its current and S21 under 14 dB reads under the limit at the three process corners (simulated, tables above).
- A dead LNA. With no tone at RFOUT the reading is the replica offset, at most 3 mV (replica bench, no RF). This case was not simulated with the tester bench.
- A dead detector or mux. A mux that does not switch, or an open ATEST pulled down by the tester's 1 Mohm, reads about 0 mV. A detector follower that conducts nothing leaves DET at its sink's end near VSS and reads far below zero. These cases were not simulated.

## What the test cannot screen

- The gain at other temperatures and supplies. The limit holds only at 27 C and 3.3 V. The specification's corners and crossings are held by design, and the tester's own temperature and supply tolerance were not simulated, so a test at another temperature needs its own limit.
- Noise figure, S11 at any frequency, and the gain at the band edges. A part whose response is shifted in frequency can read well at 2.44 GHz and still miss S21 at 2.402 or 2.480 GHz.
- Breakdown margin under a -10 dBm input, stability (mu), linearity, rail rejection, the LDO's loop margins and the start-up.
- A bypass whose switches do not turn on. Such a part reads less in low gain and passes the step screen. Low-gain S21, S11 and compression are not screened.
- Faults that raise the reading, because there is no upper limit. A detector whose sink is open, a part with too much gain and an oscillating part were not simulated, and the specification sets no gain maximum, so no figure supports an upper limit.
- A low gain masked by a more sensitive detector. The reading holds the product of the two, and only the replica offset is guard-banded. The detector law under mismatch was not run.
