# SPELT Verilog-A model

`model/spelt.va` models the macro pin for pin (VDD VSS VREF EN TEST RFIN RFOUT ATEST) at 2.44 GHz for system simulation. It holds the input impedance, the transfer with its compression, the noise figure as an input noise source, the detector law from RFOUT's amplitude to the ATEST level, and the two TEST states. It is continuous-time only, so OpenVAF compiles it correctly (`make model` writes `build/spelt.osdi`).

## Equations

The input is a series R-L-C (`rin`, `lin`, `cin`) fitted to the input impedance at 2.44 GHz and to its slope across 2.40 to 2.48 GHz. The current `i` through it sets Q1's base voltage `x = rx i`.

The output is a Norton source into a parallel G-C-L (`gout`, `cout`, `lout`), fitted the same way:

    i_out = gm h vsat tanh(x / vsat),   vsat = vip3 / 2
    h = 1 / (1 + mbias p),              tbias dp/dt = x^2 - p

The tanh term is the fast nonlinearity of Q1 with its degeneration. Its cubic term puts the third-order intercept at a base amplitude of `vip3`. The factor `h` is the slow loss of gain as the feed holds Q1's mean current under drive, which settles with `tbias`. With the input matched, S21 is proportional to `gm rx`, so doubling `gm` lifts S21 by 6.02 dB (a known-answer test).

Noise is a voltage source in series with the input of density `4 k 290 K 50 ohm (F - 1)`, so the model's NF with a 50 ohm source is `nf`.

The detector is an exponential follower charging a hold node against its sink:

    tdet du/dt = ndet vt (exp((kdet v_RFOUT - u) / (ndet vt)) - 1)

With a tone of amplitude A at RFOUT the hold node settles at `ndet vt ln I0(kdet A / (ndet vt))`, and with no tone it falls at the sink's slew, `ndet vt / tdet`. TEST selects the replica level `vrep` or `vrep + voff + u`, driven onto ATEST through `rtest`. EN low opens ATEST and removes the gain and the supply current `idd`.

## Parameters

The command bench `model` (`benches/model.tcl`) derives every parameter at the corner that signoff simulates, on the same netlist (lna_core extracted, the other cells schematic), and writes them to `spelt.params` in its run folder.

| Parameters | Block run |
|---|---|
| operating point | `.op` of the whole macro with its 50 ohm ports |
| Q1 and Q2 | their units alone, each terminal held at its operating point, 3x3 admittance matrices at 2.40, 2.44 and 2.48 GHz |
| networks | the whole macro with Q1's and Q2's units taken out and their five nodes held by sources, a 7x7 admittance matrix (RFIN, RFOUT and the five nodes) |
| `rin lin cin rx gm gout cout lout` | the two devices stamped into the network matrix, solved with a 50 ohm source and the mixer's 50 ohm and 150 fF |
| `vip3` | two tones of -35 dBm at 2.43 and 2.45 GHz on Q1 with its input network, degeneration and bias, its collector held where Q2's emitter sits (`meas/twotone.tcl`) |
| `mbias tbias` | one tone of -22 dBm on the same block for 250 ns, read in 25 ns windows |
| `nf` | `.noise` of the whole macro at 2.44 GHz |
| `kdet ndet tdet vrep voff rtest` | the detector, the mux and bias_ref on the operating point's rail, with the tester's load, RFOUT driven by an ideal tone of six amplitudes and then none |
| `idd` | the operating point's supply current |

The gain is never taken from the S21 it is compared with. The transistors' S21 at 2.44 GHz comes from a separate `sp` run of the whole macro, after the model has run. Because the devices' admittances and the network's are taken at one operating point, their sum reproduces the small-signal circuit exactly, and `gain_error_db` is of order 1e-5 dB. The row therefore checks the chain of block runs (the operating point, the units found by their nets, the split of the networks). The bench also prints `bare_gm_error_db`, the error of the same networks with Q1 and Q2 as bare transconductances, which is the model that finding 16 of the design review warns about.

At tt the bench runs the same two tones on the transistors and prints `transistor_iip3_dbm` beside the model's `iip3_dbm`.

## Limits of the model

- The input and output fits hold near 2.44 GHz. Off the band the model's S11 and S21 are not those of the ladder.
- The model is unilateral. Its input impedance is taken with the mixer load and its output admittance with the 50 ohm source, so S21 and S11 are exact at 2.44 GHz only for those terminations.
- The slow compression is fitted at one level (-22 dBm) and assumed to grow with the mean square drive.
- The detector law is read on the detector alone with an ideal tone. In the whole macro the detector slope at ATEST is lower than the model's (see the datasheet).
