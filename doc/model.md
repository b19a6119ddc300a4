# SPELT Verilog-A model

`model/spelt.va` models the macro pin for pin (VDD VSS VREF EN TEST GAIN RFIN RFOUT ATEST) at 2.44 GHz for system simulation. It holds the input impedance, the transfer with its compression, the noise figure as an input noise source, the detector law from RFOUT's amplitude to the ATEST level, the two TEST states and the two GAIN states. It is continuous-time only, so OpenVAF compiles it correctly (`make model` writes `build/spelt.osdi`).

## Equations

The input is a series R-L-C (`rin`, `lin`, `cin`) fitted to the input impedance at 2.44 GHz and to its slope across 2.40 to 2.48 GHz. The current `i` through it sets Q1's base voltage `x = rx i`.

The output is a Norton source into a parallel G-C-L (`gout`, `cout`, `lout`), fitted the same way:

    i_out = gm h vsat tanh(x / vsat),   vsat = vip3 / 2
    h = 1 / (1 + mbias p),              tbias dp/dt = x^2 - p

The tanh term is the fast nonlinearity of Q1 with its degeneration. Its cubic term puts the third-order intercept at a base amplitude of `vip3`. The factor `h` is the slow loss of gain as the feed holds Q1's mean current under drive, which settles with `tbias`. With the input matched, S21 is proportional to `gm rx`, so doubling `gm` lifts S21 by 6.02 dB (a known-answer test).

Noise is a voltage source in series with the input of density `4 k 290 K 50 ohm (F - 1)`, so the model's NF with a 50 ohm source is `nf`.

The detector is an exponential follower charging a hold node against its sink:

    tdet du/dt = ndet vt (exp((kdet v_RFOUT - u) / (ndet vt)) - 1)

With a tone of amplitude A at RFOUT the hold node settles at `ndet vt ln I0(kdet A / (ndet vt))`, and with no tone it falls at the sink's slew, `ndet vt / tdet`. TEST selects the replica level `vrep` or `vrep + voff + u`, driven onto ATEST through `rtest`. EN low opens ATEST and removes the gain, the bypass and the supply current.

### Low gain

With GAIN low the transfer `gm` is switched off and the input and output forms take their low-gain values (`rin_low lin_low cin_low`, `gout_low cout_low lout_low`), which are the core with Q1 off and L1 grounded. The bypass is then a two-port between RFIN and RFOUT, each admittance entry at 2.44 GHz written as `g + c d/dt`:

    i_RFIN  = y11 v_RFIN + y12 v_RFOUT
    i_RFOUT = y21 vbyp tanh(v_RFIN / vbyp) + y22 v_RFOUT

Only the forward term passes through the limiter. `vbyp` is set so that the limiter's fundamental falls by 1 dB at the RFIN amplitude where the bypass alone compresses by 1 dB (RFOUT against RFIN). The supply current is `idd_low`. With GAIN high the switches are open, and what the open T loads onto RFIN and RFOUT is part of the high-gain fits.

## Parameters

The command bench `model` (`benches/model.tcl`) derives every parameter at the corner that signoff simulates, on the same netlist (every cell extracted, its MOS fingers merged), and writes them to `spelt.params` in its run folder.

| Parameters | Block run |
|---|---|
| operating point | `.op` of the whole macro with its 50 ohm ports |
| Q1 and Q2 | their units alone, each terminal held at its operating point, 3x3 admittance matrices at 2.40, 2.44 and 2.48 GHz |
| networks | the whole macro with Q1's and Q2's units and the bypass taken out, their five nodes and gser held by sources, an 8x8 admittance matrix (RFIN, RFOUT, the five nodes and gser) |
| `rin lin cin rx gm gout cout lout` | the two devices and the open bypass stamped into the network matrix, solved with a 50 ohm source and the mixer's 50 ohm and 150 fF |
| `vip3` | two tones of -35 dBm at 2.43 and 2.45 GHz on Q1 with its input network, degeneration and bias, its collector held where Q2's emitter sits (`meas/twotone.tcl`) |
| `mbias tbias` | one tone of -22 dBm on the same block for 250 ns, read in 25 ns windows |
| `nf` | `.noise` of the whole macro at 2.44 GHz |
| `kdet ndet tdet vrep voff rtest` | the detector, the mux and bias_ref on the operating point's rail, with the tester's load, RFOUT driven by an ideal tone of six amplitudes and then none for 150 ns; kdet reads 0.864 at each corner, the divider from RFOUT to the followers' base |
| `idd` | the operating point's supply current |
| `idd_low` | the same, with GAIN low |
| bypass, open and closed | CBI, MB1, MB2, MBS and CBO with RBI, RBO, RGS and RGH, lifted from lna_core by model and nets, BYP and GAIN held at each mode's operating point, 3x3 admittance matrices (RFIN, RFOUT and the switches' gate node gser) |
| `rin_low ... lout_low` | the whole macro with GAIN low and the bypass taken out, a 3x3 admittance matrix on the same nodes, fitted as the high-gain forms (input from Y11, output from Y22) |
| `g11 c11 ... g22 c22` | the closed bypass stamped onto the low-gain matrix, gser eliminated, less the two shunt forms, at 2.44 GHz |
| `vbyp` | one tone on the closed bypass alone, gser fed through RGS as in the macro, from -20 to +20 dBm, read over the last 100 cycles of 120 ns each (steps of 10 ps; at +20 dBm the reading is within 0.03% of steps of 5 ps and 200 ns) |

The gain is never taken from the S21 it is compared with. The transistors' S21 at 2.44 GHz comes from a separate `sp` run of the whole macro, after the model has run. The networks are taken without Q1, Q2 and the bypass, and the open bypass is stamped back on RFIN, RFOUT and gser. RGS belongs to the bypass alone, and gser is a port of both, where the networks keep its wire capacitance. While MRD took its gate from gser, RGS stood in both. Because the devices' admittances, the bypass's and the network's are taken at one operating point, their sum reproduces the small-signal circuit. `gain_error_db` was of order 1e-5 dB; since lna_core was redrawn with MRD's gate on gclamp it reads 0.006 to 0.013 dB over the corners (run R of the datasheet), and the cause of that change is not traced. The row therefore checks the chain of block runs (the operating point, the units found by their nets, the bypass found by its nets, the split of the networks). The bench also prints `bare_gm_error_db`, the error of the same networks with Q1 and Q2 as bare transconductances, which is the model that finding 16 of the design review warns about.

The runs whose nodes are held by sources (the networks, and the macro in low gain without the bypass) start their operating point from the whole macro's at the same corner, which the bench's first operating point writes as an ASCII raw file, less the held nodes; from the typical corner's starting guesses they failed at ss_cold and at ff_hot. The model's own decks run at the project's reltol of 1e-4, as every bench does; at ngspice's default the model's detector slope read 3.24 mV/dB at tt, and at 1e-4 it reads 3.17.

At tt the compression bench (`benches/compression.tcl`) runs the same two tones on the transistors and prints `transistor_iip3_dbm`, to set beside the model's `iip3_dbm`.

In low gain the bench prints the model's S21 and S11 beside the transistors' (`transistor_s21_low_db`, from an `sp` run with GAIN low) and `blocks_s21_low_db`, the core and the closed bypass summed, with the model's difference from the transistors as `gain_error_low_db`. With the gate node kept as a port the low-gain split is exact too. A first cut that held the gates at DC in the bypass run read S21 0.08 dB high and S11 2 dB low in low gain, and one that left them floating read S21 0.5 dB high. The model's input 1 dB compression in low gain, `p1db_low_model_dbm`, comes from one tone a run from -20 to +20 dBm at every corner. At tt the compression bench sweeps the transistors (-20, 0, 6, 10, 12, 14 and 16 dBm, 120 ns each, read over the last 100 ns) for `p1db_low_dbm`, and two tones of -5 dBm give `iip3_low_dbm`. The sweep is written to `compression_low.txt` in its run folder. These runs left the model bench, where they took 11 of its 16 minutes at tt, so that the planted coil fault, which reruns the model bench, stays short. The bench runs its block runs four at a time, one single-thread ngspice process each (the ten bypass tones, the bypass, Q1 and Q2, the networks, the low-gain core, Q1's input block, the noise run and the detector law), and reads each where its figures are needed; at tt, with every run started at once, it took 1 min 37 s uncontended (`signoff sim` of the model bench at tt), where it took 5.6 minutes with the runs one after another. Four at a time keeps the three corners, which signoff runs side by side, from crowding the longest benches of the spec check.

## Limits of the model

- The input and output fits hold near 2.44 GHz. Off the band the model's S11 and S21 are not those of the ladder.
- The model is unilateral. Its input impedance is taken with the mixer load and its output admittance with the 50 ohm source, so S21 and S11 are exact at 2.44 GHz only for those terminations.
- The slow compression is fitted at one level (-22 dBm) and assumed to grow with the mean square drive.
- In low gain the noise is not modelled. The input noise source stays, and the bypass's loss makes no noise.
- In low gain the core's shunt forms are taken with gser held, and whatever else of the low-gain circuit couples RFIN and RFOUT is counted as the bypass, so the bypass parameters are those of the bypass as the macro loads it, not of the T alone.
- The bypass limiter is symmetric and acts at once. The transistors clip on one side and shift the bypass's DC level through RBI and RBO over tens of nanoseconds, so the model's gain above the 1 dB point is not theirs.
- The detector law is read on the detector alone with an ideal tone. In the whole macro the detector slope at ATEST is lower than the model's (see the datasheet).
