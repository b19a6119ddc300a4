# Beta-helper loop: margins and cure

The loop runs from IREF (CREF, the helpers' bases) through the four helper
units to the feed, through RBR to QR's base, and from QR's collector through
QRC back to IREF. Its return ratio is read by double injection (Tian) at the
probe vhelper between IREF and QRC's collector (IRC), on the whole macro with
every cell extracted, in `benches/helper_loop.sp`. Every figure below is from
an extracted netlist.

## Before the cure

`signoff run signoff/helper_loop.toml` on commit fffe7ed, where QRC's
collector is drawn out to IRC and nothing else has changed:

| Where | Phase margin (deg) | Gain margin (dB) | Crossover (MHz) |
|---|---|---|---|
| tt | 37.4 | 7.5 | 34 |
| ss_cold | 36.4 | 7.2 | |
| ff_hot | 27.7 | 5.5 | |
| ff, 3.0 V, -40 C | 0.18 | 0.04 | 56.5 |
| ff, 3.0 V, -40 C, ten mismatch samples | -1.18 to 2.14 | -0.27 to 0.48 | |
| every process at both ends of supply and temperature, best | 71.3 | 16.0 | |

The power-up at ff, 3.0 V and -40 C ended in a limit cycle: Q1's current
swung 1013 uA peak to peak from 10 to 11 us around 4.10 mA, and RFOUT
carried 2.9 mV peak to peak with no tone.

At ff, 3.0 V and -40 C the loop's phase falls from -75 deg at 4 MHz to
-187 deg at 63 MHz. RBR is ten rppd bars of 52.1 x 0.5 um, about 270 kohm
with some 50 fF spread along it (the kit's rppd card gives each bar its area
and edge capacitance), and it drives QR's base capacitance. That line lags
the loop by tens of degrees near the crossover, and fast, cold HBTs put the
crossover highest.

## Attempts

Each was run on the extracted netlist of the core as landed before commit
fffe7ed, with QRC's collector cut from IREF by editing the netlist, and the
loop read by the same double injection from 1 kHz to 2 GHz.

| No. | Change | ff, 3.0 V, -40 C (deg, dB) | tt (deg, dB) | Kept |
|---|---|---|---|---|
| 1 | RBR's ten bars as ideal resistors (a diagnostic, no circuit) | 37.7, 11.7 | 74.9, 18.4 | no |
| 2 | CREF four times larger, 20 pF | 36.6, 9.7 | 68.5, 17.3 | no |
| 3 | 1 pF across RBR, feed to QR's base | 78.1, above 29.7 | 78.0, above 34.2 | the cure, smaller |

Attempt 1 shows that RBR's capacitance is half of the lag, and the rest is
QR's base capacitance behind RBR. Attempt 2 moves the crossover down but not
below the line's lag, and would take a 115 um MIM. A capacitor across RBR
makes QR's base follow the feed above RBR's corner, so RBR and QR's base leave
the loop at its crossover and CREF stays the one dominant pole. The DC path,
and so the mirror's ratio, is unchanged.

## Size of the capacitor across RBR

With 0.5 pF drawn (18.2 um square), the settling after GAIN rises read 1.18,
1.66 and 0.81 us at tt, ss_cold and ff_hot, against 1.03, 1.49 and 0.68 us
without it (commit fffe7ed), in a copy of the gain_switch bench whose steps
were capped at 5 ns. RBR and the capacitor make a pole-zero pair near 1 MHz,
whose slow tail adds to the settling. The size was swept by editing the
capacitor in the extracted netlist of that drawing, with the same copy:

| Square side (um) | Capacitance (pF) | Phase margin, ff, 3.0 V, -40 C (deg) | Phase margin, tt (deg) | gain_switch at ss_cold (us) |
|---|---|---|---|---|
| 18.2 | 0.50 | 79.1 | 79.2 | 1.656 |
| 12.9 | 0.25 | 81.4 | 82.2 | 1.560 |
| 10.0 | 0.15 | 84.2 | 86.0 | 1.527 |
| 8.0 | 0.10 | 87.7 | 91.0 | 1.514 |

CFF is built at 10 um, 0.15 pF, three times RBR's own capacitance, which
costs 0.04 us of the settling at ss_cold. With the bench as it stands, the
gain_switch row reads 1.06, 1.52 and 0.71 us at tt, ss_cold and ff_hot on the
redrawn core (`signoff sim signoff/spelt.toml gain_switch`), against 1.02,
1.49 and 0.68 us in the last CI run before the cure.

## As built

CFF is drawn right of RBR's bars, its top plate on the ref_base line and its
bottom plate on the feed rise. `signoff run signoff/helper_loop.toml` on the
redrawn core, every cell extracted, ended SIGNOFF PASS:

| Row | Worst | Where | Limit |
|---|---|---|---|
| Phase margin, three corners | 84.7 deg | ss_cold | 50 |
| Phase margin, every process at both ends of supply and temperature | 83.5 deg | tt, 3.6 V, -40 C | 50 |
| Phase margin, ff, 3.0 V, -40 C, ten mismatch samples | 83.1 deg | sample 8 | 50 |
| Gain margin, three corners | 57.6 dB | ff_hot | 12 |
| Gain margin, every process at both ends of supply and temperature | 56.6 dB | ff, 3.0 V, -40 C | 12 |
| Gain margin, ff, 3.0 V, -40 C, ten mismatch samples | 56.1 dB | sample 4 | 12 |
| Q1's current, peak to peak from 10 to 11 us after power-up | 0.075 uA | ff, 3.0 V, -40 C | 10 |

The phase stays above -180 deg up to 10 GHz in every run, so each gain
margin is the loop gain at 10 GHz, a bound.

## Wiring resistance

Extraction is capacitance only. The drawn wiring of the loop, from squares,
is about 2.5 ohm at the helpers' bases, 10 ohm on the feed bus and rise,
3 ohm on the ref_base line, 1.2 ohm from QR's emitter to RER, 1.2 ohm on IRC
and 0.1 ohm to CREF. At ff, 3.0 V and -40 C, with ten times these (25, 100,
30, 12, 12 and 1 ohm) typed into the extracted netlist of the redrawn core,
the phase margin went from 84.2 to 83.8 deg and the gain margin bound from
56.6 to 58.1 dB. The rows ask for 50 deg and 12 dB, five degrees and two
decibels above the usual 45 deg and 10 dB.

## Other rows

The clean-clone CI run of 58f9fd3 against that of 0572166 (the last before
the cure), every cell extracted in both:

| Row | Before | After |
|---|---|---|
| gain_switch, tt, ss_cold, ff_hot (us) | 1.02, 1.49, 0.68 | 1.06, 1.52, 0.71 |
| supply_step_bias, tt, ss_cold, ff_hot (%) | 1.06, 0.93, 1.00 | 0.66, 0.59, 0.66 |
| ldo_gain_margin, tt, ss_cold, ff_hot (dB) | 13.0, 13.5, 12.3 | 12.8, 13.2, 11.6 |
| ldo_phase_margin, tt, ss_cold, ff_hot (deg) | 92.0, 86.4, 95.2 | 92.2, 86.6, 95.3 |
| vreg_after_burst, ff_hot (V) | 2.2943 | 2.2949 |

The faster helper loop holds Q1's current closer through the supply steps.
At ff_hot, ldo_loop on the redrawn core reads a gain margin of 12.04 dB with
CFF taken out of the extracted netlist and 11.58 dB with it, so CFF costs the
LDO about 0.5 dB there, and the rest of the change from 12.3 dB came with the
redrawn core. Every S21, NF, S11, mu, detector and breakdown figure, and
every figure of the model bench, is within 0.2% of the earlier run's at the
three corners; the transistors' two-tone IIP3 at tt went from -11.94 to
-11.87 dBm, and psrr_10m fell by 0.03 dB. The ten mismatch
samples of every mismatch row differ sample by sample from the earlier run's
(the worst replica offset went from 1.31 to 2.15 mV, the worst S11 at ff and
-40 C from -11.00 to -11.19 dB), which fits the draws shifting with the one
more device in the extracted core; no run has separated the two.
