# LDO load release after a -10 dBm burst

The breakdown bench at ff_hot ends its -10 dBm burst at 600 ns, and VREG then peaked at 2.326 V (2.329 V in the clean-clone CI run), above the 2.31 V limit of the start-up window. All runs below are on the schematic of the LDO and bias_ref with lna_core extracted.

## What the rail sees
A copy of the breakdown bench that writes VREG and Q1's current (review bench `breakdown_trace`, `signoff sim benches/review/review.toml breakdown_trace --corner ff_hot`, 10 ns means) shows that the release is larger than the plan assumed. Q1 does not fall back to its 7.1 mA. Its base feed holds it off for about 50 ns after the burst (0.35 mA from 620 to 640 ns), and only at 780 ns is it back at 7 mA. So the LDO sees a load step of about 13 mA, twice the 6.6 mA of the plan. In the first 20 ns the pass gate rose from 1.80 to 2.89 V on the booster (CB, MY, MYM, MFR, MFU) and the pass device switched off. The booster then let go, the Miller capacitor had pushed the first stage's output (out1) up, and the second stage's fixed sink pulled the pass gate back down, so VREG rose a second time to its peak at about 35 ns and stayed near 2.30 V until Q1 came back.

## RF-free stand-in
The review bench `load_release` replaces the burst with a current on VREG shaped like that trace (6.5 mA more during the burst, 6.6 mA less for 50 ns after it) at ff_hot. It reads 2.337 V where the breakdown bench reads 2.326 V, so it is about 10 mV pessimistic, and it runs in 7 s. It means nothing at the other corners, where Q1 draws less than the stand-in takes away.

## Attempts (stand-in at ff_hot unless said)
| Change | VREG after the burst | Why it was not kept |
| --- | --- | --- |
| None | 2.337 V | |
| 100 pF more on VREG (ideal) | 2.331 V | the peak is set by the loop's slow recovery, not the first charge |
| 200 pF more on VREG (ideal) | 2.324 V | as above, and the macro's MIM area already passes the kit's recommended total per chip |
| CB 50 um (3.75 pF) | 2.326 V | small gain; CB also sets the start-up ramp |
| MFU twice as wide | 2.326 V | small gain |
| MY0 four times as wide | rail lost | the booster's idle current, 49 times MY0's, turned the pass device off |
| Shunt from y on VREG (7 to 40 um) | 2.337 V | y moves only about 0.1 V, so the shunt carries nothing |
| Sink from y into out1 alone (1 to 7 um) | 2.300 to 2.157 V | its idle current offsets the amplifier: VREG fell 23 to 140 mV |
| Sink into out1 with a matched source (10:10) | 2.288 V | idle offset +26 mV at ss_cold, +16 mV at tt; loop gain at 100 kHz 14 dB |
| The same with twice the channel lengths | 2.237 V | offset -47 mV at ff_hot |
| Tail current doubled alone | not read | the stand-in's operating point did not converge |
| Output mirrors two or four times | 2.279 V (four times) | gain margin 9.3 dB (two times) and 3.7 dB (four times) at ff_hot |
| Tail doubled and a matched 5:5 sink and source into out1 | 2.295 V | kept |

## The cure
The tail (M1T) is twice as wide, so the first stage slews twice as fast. MYO, five times the booster diode MY, sinks from out1 while VREG rises, so the second stage follows the pass gate instead of pulling it back, and MYP, five times MY0, returns MYO's idle current to out1. Their idle currents cancel to within a few mV of VREG: 2.1991 V at ff_hot, 2.2033 V at tt and 2.2075 V at ss_cold, against 2.2003, about 2.200 and about 2.200 V before.

The booster's path into out1 closes a local loop around the output stage. The loop gain through the probe at 100 kHz falls from 42 to 22 dB at tt, the phase margin rises from 55 to 91 to 100 degrees, and the gain margin is 11.5 dB at ff_hot, its least corner (`signoff sim signoff/spelt.toml ldo_loop`). The rejection at 10 MHz is 22.1 dB at ff_hot and at 100 kHz 45.3 dB. The supply current at tt rose by 26 uA.

The breakdown bench at ff_hot (`signoff sim signoff/spelt.toml breakdown --corner ff_hot`, lna_core extracted, the other cells schematic) now reads VREG after the burst at 2.287 V, and the greatest HBT VCE at 1.478 V on Q2. The row vreg_after_burst holds it at 2.31 V.
