# hbt_vce: greatest HBT collector-emitter voltage at -10 dBm, ff_hot

Each attempt below ran benches/breakdown.sp, or a copy of it with the
changes named, at ff_hot on the schematic. The limit is 1.6 V. Attempts 1 to
3 left the row unmet, and attempt 7 meets it.

## Attempt 1: the first core, tone switched on at full level
RD 87 ohm, cascode divider 1 kohm over 20 kohm, feed 2 kohm. With the tone
at -10 dBm from t = 0, Q2 reached 2.61 V at 145 ns and Q1 1.75 V in the
first nanosecond, and ngspice stopped with "timestep too small" in bias_ref's
diode unit. The collector swing forward-biased Q2's base-collector junction,
its base current pulled the cascode base from 2.06 V to 0.7 V, and Q1
saturated. Best figure: none within the limit.

## Attempt 2: a ramped burst and a stiffer core
The burst ramps up over 200 ns, as a radio's PA ramps. Runs were made with
the feed at 8 and 20 kohm, RD at 30 and 50 ohm and the divider at 230 ohm
over 4.2 kohm. The greatest Q2 voltage fell from 1.99 V to 1.35 V, but every
run stopped with "timestep too small" in Q1 or in bias_ref's diode unit
between 83 and 168 ns, where the tone is between -17.6 and -11.5 dBm. With
the design values (feed 10 kohm, RD 50 ohm, divider 425 ohm over 8.3 kohm)
the copy stops at 106 ns with Q2 at 1.49 V and Q1 at 1.40 V. The sign-off
bench itself, `signoff sim signoff/spelt.toml breakdown --corner ff_hot`,
goes further: it stops at 199.7 ns, as the burst reaches -10 dBm, with Q2 at
1.73 V and Q1 at 1.65 V. Q2 first passed 1.6 V at 127 ns, near -14 dBm.
This is the best figure of the row.

## Attempt 3: simulator settings and a diagnostic without self-heating
The ramped run with the 230 ohm over 4.2 kohm divider, repeated with gmin
1e-10, with rshunt 1e9 and with trtol 3 and chgtol 1e-15, stopped between
127 and 176 ns. The tone switched on at full level, repeated with trap
integration, with a 5 ps step and with maxord 2, stopped between 1 and
31 ns. With the core's HBTs set to selft=0 (a diagnostic only, never the
product), the run went on to 189 ns (about -11 dBm) and Q1 had reached
1.66 V and Q2 1.73 V by then.

## Attempt 4: a stronger feed alone
The first three attempts never looked past the stop, so the ff_hot waveforms
of the landed core were read first. By 190 ns Q1's mean current had risen
from 7 to 18.4 mA, L3B swung from 1.04 to 2.94 V, and Q2 saturated in every
trough. Its base current dragged the cascode base down to 0.67 V and kicked it
up to 2.40 V as the stored charge left, and those kicks set both peaks (Q2
1.73 V, Q1 1.65 V).

A copy of the bench, run to 320 ns, raised the feed to 30 kohm (RBR 540
kohm). Q1's mean current peaked at 15.5 mA instead of 18.4 mA, but Q2
reached 1.61 V and Q1 1.70 V. A diagnostic copy with an ideal 6.4 uA source in
place of the feed (never the product) held the current to 12 mA at the end of
the ramp and 6 mA in the hold, and Q2 to 1.46 V, yet Q1 reached 1.80 V.
Missed, for two reasons:
- CIN's 6.3 pF sits on Q1's base DC node, and only Q1's own base current can
  pull that node down, so no passive feed holds the current during the ramp.
- In the deep class C that a held current brings, Q1's collector floats up to
  about 0.3 V below the cascode base while Q2 is off.

## Attempt 5: the output power into the port rather than into RD
With COUT at 1 pF the output branch looks like about 146 ohm across RD's
50 ohm, so most of the output current heats RD. A copy of the bench with COUT
at 3 pF and RD at 33 ohm keeps S21 where it was and cuts L3B's swing per volt
of source from 11.2 to 6.4 V/V at ff_hot. With the 10 kohm feed, Q2 fell to
1.43 V and the run went past 200 ns without a solver stop. Q1 reached 1.64 V.
Missed on Q1: Q2 still saturated in the troughs (L3B at 1.31 V against a
2.06 V cascode base), and the cascode base still kicked up to 2.4 V.

## Attempt 6: a lower and stiffer cascode base
On top of attempt 5, both divider legs became rppd, so that the ratio holds
over the corners (RCB2 was rhigh and ran from 5.95 kohm at ff_hot to
13.1 kohm at ss_cold). The cascode base moved to 0.82 of VREG, the feed to
20 kohm, and Q2 to eight units. The copy ran to 320 ns with Q1 at 1.45 V and
Q2 at 1.45 V. It met the row, but two costs ruled it out:
- The eight Q2 units alone took S11 at ff, 3.6 V, -40 C from -8.8 to -8.0 dB.
- The 20 kohm feed left the bias cell's outputs only 0.16 V at ss, 85 C with
  the rail at 2.09 V.

## Attempt 7: the cure
The cure keeps six Q2 units and follows the order of design review finding
14. The IREF node comes down first, because the helper is four units (VT ln 4
lower). The feed then rises to 15 kohm, with RBR at 270 kohm. The cascode base
sits at 0.80 of VREG (424 ohm over 1.70 kohm, both rppd), which the copies
showed to be the best ratio:

| Cascode base / VREG | Q1 (V) | Q2 (V) |
| --- | --- | --- |
| 0.84 | 1.49 | 1.54 |
| 0.82 | 1.45 | 1.51 |
| 0.80 | 1.41 | 1.50 |
| 0.78 | 1.37 | 1.52 |

COUT is 5 pF and RD 32 ohm, which takes another 10% off L3B's swing at equal
gain. `signoff sim signoff/spelt.toml breakdown --corner ff_hot --samples 0`
on the schematic runs to 1000 ns:

| Figure | Value |
| --- | --- |
| Greatest VCE, any HBT (Q2, 200 ns) | 1.495 V |
| Q1 (434 ns) | 1.421 V |
| Helper QH (611 ns, on VREG's overshoot) | 1.473 V |
| Reference QR, cascode QRC | 1.200 V, 0.934 V |
| Detector and replica followers | 1.114 V, 1.138 V |
| bias_ref units (unit, octal) | 0.706 V, 0.642 V |
| Q2 after the burst (620 to 1000 ns) | 1.245 V |
| Greatest VREG after the burst | 2.342 V |
| Q1's mean current, 500 to 600 ns | 14.6 mA (18.4 mA before) |

No safe-operating warning was printed, and the run took 12 minutes.

The bench's step is now capped at 20 ps. Without the cap the solver stopped at
347 ns on Q1's turn-off edge in the steady hold, where every VCE was below
1.5 V and the waveforms repeated from cycle to cycle. This is a solver
setting on a circuit that is right, and it changes no figure before the stop.
Met.

## The cure on the drawn core
With lna_core drawn and extracted, and L1 re-centred to 12.15 nH, the
sign-off run (`signoff run signoff/spelt.toml`) gave at ff_hot: greatest VCE
1.480 V on Q2, Q1 1.313 V, the helper 1.460 V, Q2 after the burst 1.246 V,
the greatest VREG after the burst 2.329 V, and Q1's mean current 13.7 mA from
500 to 600 ns, read from R3's drop. The run took 11 minutes. Met.

## What this shows
The 1.5 x Idc x R_L budget fails because Q2 saturates and the cascode base
collapses, not because the swing alone is too large. The swing is budgeted
from the waveform instead. Q2 must not saturate, so L3B's trough must stay
above about 0.4 V below the cascode base. Q2's peak then comes to about twice
the amplitude plus 0.27 V, which caps the amplitude near 0.6 V. Q1's peak is
about 0.3 V below the cascode base, which caps the cascode base near 1.85 V.
The cure meets both with a smaller swing at equal gain, a lower and stiffer
cascode base, and a moderately held feed.
