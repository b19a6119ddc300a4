# hbt_vce: greatest HBT collector-emitter voltage at -10 dBm, ff_hot

The row is unmet. Each attempt below ran benches/breakdown.sp, or a copy of
it with the changes named, at ff_hot on the schematic. The limit is 1.6 V.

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

## What this shows
At about -11 dBm the fundamental current of Q1 already exceeds what the
1.5 x Idc x R_L budget of the plan assumed, because the mean current rises
faster than the 10 kohm feed can hold it over the burst's ramp, and the
collector swing goes past the rail. The next step is a cure in the circuit,
not in the bench: a series resistance or a clamp that limits Q1's peak
current, or a gain step for strong signals, which the specification names
as later work.
