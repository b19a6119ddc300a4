Design review
=============

The plan was reviewed by hand calculation before any design work, and the
cases below were worked through it. A second round, on the drawn core, the
model and the strong-input cures, added cases 12 to 16. The first cut itself
showed cases 17 to 20, and the runs of the model showed cases 21 and 22. A
third round, on the low-gain mode and the drawing of every cell, added cases
23 to 27. Each row names the test or run that covers it. Rows 1 to 11 and 17
to 19 are met on the schematic unless the last column says otherwise. Rows 12
to 16 and 20 to 28 name the netlist that their figures come from.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A capacitive emitter network gives Q1 a negative input resistance, so
       NF and S11 fail at the fast HBT corner.
     - high
     - R3 is 1 ohm with C6 of 1 pF, so R3 C6 is 1 ps. Re(Zin) into Q1's bases
       is 8.7 ohm at tt, 12.7 ohm with wcs HBTs and 5.7 ohm with bcs HBTs.
     - ``make review-zin`` (runs/zin_base.txt); sparam and noise at every
       corner.
   * - 2
     - Q1's base is a high-Q load, so L1 needs 30 to 35 nH and its loss costs
       about 3 dB of NF.
     - high
     - C5 of 0.18 pF brings the base reactance near 210 ohm. With the
       wiring of Q1's row and the off bypass on RFIN, L1 is 11.85 nH. At tt
       L1 made 35% of the noise that the macro adds and the base stopper 43%
       when L1 was 12.15 nH, before the bypass.
     - noise at every corner; ``make review-noise``
       (runs/noise_contributions.txt).
   * - 3
     - Q2's collector-emitter voltage at -10 dBm reaches 1.6 to 1.7 V at
       ff_hot.
     - high
     - The first cut budgeted the swing as 1.5 x Idc x R_L and missed, because
       Q2 saturated in every trough and its base current collapsed the
       cascode base. The cure of case 14 couples the output to the port
       (COUT 5 pF, RD 32 ohm), lowers the cascode base to 0.80 of VREG on an
       rppd divider, and holds Q1's feed with 15 kohm. Greatest VCE 1.48 V
       (Q2) on the extracted core, Q1 1.31 V.
     - breakdown at ff_hot, to the end of the burst; runs/breakdown_attempts.md.
   * - 4
     - The mirror's reference transistor sits at 2 VBE, above 1.6 V cold,
       and the followers reach about 1.45 V cold.
     - high
     - The reference unit has its own cascode (QRC) on the cascode base
       network, and the followers' bases sit 0.3 V below VREG. The greatest
       DC voltage is 1.43 V (QH, with VREG at 2.31 V).
     - ``make review-hbt-dc`` at nine corners and crossings, VREG at 2.09
       and 2.31 V (runs/hbt_dc.txt).
   * - 5
     - EN rising with VDD up overshoots the rail and takes Q2 over 1.6 V.
     - high
     - A soft-start RC on the reference, shorted while EN is low, and a
       supply detector that holds it until VDD is up.
     - startup at every corner: startup_peak and startup_bias.
   * - 6
     - A pass device sized cold drops out hot at 3.0 V.
     - high
     - The pass device (300 um) is sized at ss, 85 C and 3.0 V.
     - ``make review-ldo-hot`` at ss and ff, 85 C, 3.0 V (runs/ldo_hot.txt).
   * - 7
     - The mirror does not deliver 5.5 mA, because Q1 sits on R3 and the
       feed resistor while the reference unit does not.
     - medium
     - The reference unit carries 18 R3 in its emitter and 18 RF in its base
       path. Q1 carries 5.3 mA at tt for 0.30 mA of IREF.
     - current; startup_bias at every corner.
   * - 8
     - A VREG-referred bias spreads Q1's current 2.3 times and loads the LDO
       below a low feed pole.
     - medium
     - bias_ref is a PTAT cell with a start-up device. Q1 runs from 4.1 to
       6.3 mA between -40 and 85 C at tt, and its transconductance stays
       within 0.3%. The feed pole is 32 MHz, and the feed capacitor moves
       the LDO's phase margin by less than 0.1 degree.
     - sparam at ss_cold; ldo_loop with the real load; ``make review-feed``
       with the feed capacitor at a third, once and three times its value,
       and Q1's current over temperature (runs/feed_and_temperature.txt).
   * - 9
     - A damping resistor in series with L2 cannot keep Q2's emitter
       positive at 20 GHz.
     - medium
     - 100 ohm across L2.
     - sparam: mu from 0.1 to 20 GHz at every corner.
   * - 10
     - The detector cannot settle in 50 ns with the tester's 20 pF.
     - low
     - 60 uA sinks, 125 ns a level, 300 ns after a change of TEST.
     - detector prints drift_max_mv, the change of ATEST over the last 10 ns
       of each level.
   * - 11
     - With one inverter the mux cannot turn both gates off while EN is low.
     - low
     - An EN gate in series with the TEST pair, with its own inverter, and
       clamps on DET, REP and the node between the gates while EN is low.
       Without the clamps, gate leakage at ff_hot lifted DET to 3.56 V.
     - ``make review-mux``: the macro in all four EN and TEST states, with
       ATEST forced to 0 V and pulled to VDD through 1 Mohm, at tt, ss_cold
       and ff_hot (runs/mux_states.txt).
   * - 12
     - Base wiring moves the match. Each femtofarad at Q1's base lowers the
       S11 dip by about 3.4 MHz, and the schematic carried nothing there.
     - high
     - The base strap and emitter bus are wire loads in lna_core's schematic,
       left out of the LVS netlist. The first estimate was 21 fF at the base.
       The first extraction gave 54 fF (30 fF to VSS, 24 fF to the emitter
       band) and 51 fF of CIN's bottom plate on L1A. The loads now equal the
       extraction and CIN's bottom plate sits on RFIN. The fixed wiring
       capacitance narrows the corner spread. The drawn bypass adds about
       35 fF on RFIN (CBI's bottom plate, through its 4 pF), so C1 grew to 0.18 pF (15 x 8 um) and L1 became
       11.85 nH, and S11 is at most -12.3 dB at every corner on the
       extracted core.
     - sparam at every corner on the extracted core; ``make sim-schematic``
       for the schematic with its loads; runs/s11_match.md.
   * - 13
     - Wiring resistance in Q1's emitter and base never reaches a simulation,
       because extraction is capacitance only.
     - high
     - ``make layout`` prints both from squares and sheet resistance: the
       emitter return is 43 mohm (4.3% of R3) and the base strap 0.51 ohm.
       The script stops when the emitter return passes 5% of R3. The
       schematic carries both (RBUS, RSTRAP), so the schematic's NF includes
       the strap.
     - ``make layout`` (runs/layout.txt); noise with ``make sim-schematic``
       at ss, 85 C, 3.0 V.
   * - 14
     - Every cure for the breakdown row costs another row. Less load gain
       costs S21 at ss, 85 C and 3.0 V, more R3 costs NF, a doubled feed eats
       the bias cell's headroom, and Q1 passes 1.6 V when Q2 cuts off.
     - high
     - The swing was budgeted from the ff_hot waveform. Q2 must not saturate,
       which caps L3B's amplitude near 0.6 V, and Q1 peaks about 0.3 V below
       the cascode base, which caps that base near 1.85 V. The output is
       coupled to the port so that less current heats RD, the IREF node comes
       down first (four helper units), and then the feed rises to 15 kohm.
       Costs on the extracted core: S21 15.3 dB and NF 4.02 dB at ss, 85 C,
       3.0 V, mu at least 1.08 at every corner and crossing, start-up within
       0.1 mA of before, and the bias cell keeps 0.3 V of output headroom at
       2.09 V and -40 C. The supply current at tt rises by 0.8 mA.
     - breakdown at ff_hot; sparam and noise at the crossings
       (runs/crossings.txt); core at ss_cold prints the headroom.
   * - 15
     - A core row fed by an ideal IREF passes on a bias that the chip cannot
       give, because IREF sits near 1.9 V cold.
     - medium
     - benches/core.sp biases the core from bias_ref's schematic on the same
       rail at the corner's VREG (2.09, 2.2 and 2.31 V), with the detector's
       reference diode on IDET, and prints the bias cell's output headroom.
     - core at every corner of signoff/lna_core.toml.
   * - 16
     - A model from Q1's gm and the passive networks misses half the base
       reactance, so its gain error is several dB, and nothing compares its
       cubic with the transistors.
     - medium
     - The model bench takes the 3x3 admittances of Q1's and Q2's units alone
       at their operating point and those of the rest of the macro, and
       solves them together. The gain error is below 1e-4 dB at every
       corner, where the same networks with bare transconductances miss by
       0.6 to 2.0 dB. The cubic comes from two tones on Q1 with its input
       network, degeneration and bias.
     - model at every corner (gain_error_db, bare_gm_error_db), and at tt
       the model's iip3_dbm beside transistor_iip3_dbm, which the
       compression bench reads from two tones on the whole macro.
   * - 17
     - The LDO's input pair carries no current below about 0.7 V, so EN
       rising with the rail discharged slams the pass gate.
     - high
     - A PMOS input pair that works from 0 V. The startup bench holds EN low
       for 40 us, and the rail is at 0.05 mV before EN rises.
     - startup at every corner (vreg_off_v is printed).
   * - 18
     - The end of a -10 dBm burst lifts VREG through the slow loop, and the
       bench never ends the tone.
     - high
     - The breakdown bench ends the burst within 20 ns and reads every HBT to
       1000 ns. VREG peaks at 2.33 V after the burst on the extracted core, and
       the helper, which sits across the rail, reaches 1.46 V. Q2 stays below
       1.25 V after the burst, so no overvoltage path is added.
     - breakdown at ff_hot (q2_after_v, vreg_after_v).
   * - 19
     - No bench reads the replica level, so an offset between the TEST
       states reads as gain.
     - high
     - The followers are 16 units each. The offset is 0 mV at every corner
       and at most 1.5 mV in ten mismatch samples.
     - replica, with the rows replica_offset and replica_offset_mismatch
       (at most 3 mV).
   * - 20
     - At ff_hot Q1 carries 7.1 mA, and the kit's rsil model prints jmax and
       vmax warnings on R3 (40 um wide) and the reference's RER.
     - medium
     - None needed. The warnings come from solver iterates that did not
       converge, since the kit's cards leave jmax and vmax at the model's
       defaults of 100 A/um and 9.9e9 V. At DC R3 carries 0.18 mA/um against
       the kit's 2 mA/um for rsil, and the highest ratio in the macro is 0.49
       (RCB1, rppd) at ff_hot.
     - current_density at ff_hot and ss_cold, schematic of every cell
       (make review-current-density, runs/current_density.txt).
   * - 21
     - The noise decks gave the 50 ohm source ``temp=16.85``, which this
       ngspice takes as 27 C plus that value, so the source sat at 317 K at
       every corner and NF read about 0.2 dB high.
     - low
     - The source is noiseless and its 290 K noise enters the formula. NF is
       now 2.93 dB at tt, 2.51 at ss_cold, 3.16 at ff_hot and 3.85 at ss, 85 C
       and 3.0 V, with lna_core extracted.
     - noise at every corner; the check of a 50 ohm load at 85 C (3.49 dB)
       is in doc/failures.md.
   * - 22
     - Gear integration at the 15 ps step of the detector bench damps the
       high-Q input network, so a -40 dBm tone at tt reads 17.45 dB of gain
       where a 2 ps step reads 17.69 dB, the trapezoidal rule at 15 ps
       17.65 dB and the S-parameters 17.73 dB (lna_core extracted).
     - low
     - None. The error lowers the detector bench's readings, so its slope
       row is judged on the safe side, and the tester's limits carry it as
       part of their guard band.
     - ``make review-step`` (runs/integration_step.txt).
   * - 23
     - A low-gain mode that only steers Q1's output current leaves Q1's
       drive, and its compression near -24 dBm, unchanged.
     - medium
     - Low gain turns the core off and routes RFIN to RFOUT through a T of
       sg13_hv switches. The candidates are compared in the table below.
     - p1db_low on the transistors at tt, p1db_low_model at every corner.
   * - 24
     - The detector cell's own row, if written from 40 to 126 mV at RFOUT,
       fails at every corner because the follower slope goes with the square
       of the amplitude.
     - high
     - The locked cell row drives RFOUT from the level of the macro's
       -32 dBm input at each corner's S21. The drawn detector's base lines
       run on narrow Metal5 inside the units' rings, because the first
       drawing put 63 fF on the base and took the cell's slope at tt from
       3.79 to 3.31 mV/dB; with 35 fF it reads 3.51, 3.29 and 4.04 mV/dB at
       tt, ss_cold and ff_hot (det_alone on the extracted cell).
     - det_alone on the extracted cell, which signoff voids while the locked
       row has no reason for the missing VDD (pending, tool); detector_slope
       on the macro with every cell extracted.
   * - 25
     - At the end of the -10 dBm burst Q1's mean current falls from 13.7 to
       7.1 mA and VREG reaches 2.329 V at ff_hot.
     - high
     - The release is about 13 mA, not 6.6, because Q1's base feed holds
       it off for 50 ns after the burst. A booster branch (MYO, with MYP
       returning its idle current) pulls the first stage's output down while
       VREG rises, and the tail current is doubled, so the amplifier follows
       the pass gate. VREG after the burst is 2.287 V at ff_hot with lna_core
       extracted and the LDO schematic (runs/ldo_load_release.md). The same
       release occurs when GAIN falls, so the core's bias is steered off over
       600 ns and L1 is clamped only after it.
     - vreg_after_burst at ff_hot; supply_step rows and
       gain_switch_vreg_high at every corner.
   * - 26
     - One tone cannot screen the gain step, because RFOUT in low gain falls
       below the detector's range.
     - medium
     - The tester reads high gain at a tone 12 dB below the low-gain tone,
       so RFOUT sits at the same level in both readings.
     - tester in both gains at the three process corners, and a part whose
       step is 2 dB short.
   * - 27
     - RF transients for the new rows would take CI past 30 minutes.
     - low
     - The switching bench is RF-free and starts from the operating point in
       low gain, so it runs 14 us. The low-gain burst runs at ff_hot only.
       The switching bench's steps grow to 10 ns, so the falling edge also
       runs with 10 ps steps for 900 ns at tt and ff_hot (gain_fall), which
       found a 3 GHz burst while MRD took its gate from gser.
     - Per-bench times of the CI run in the README; gain_fall_vce. With
       every cell drawn, Magic's extraction gives one device a MOS finger
       (bias_ref 356 for the schematic's 30), and the macro bench took 261 s
       at tt against about 50 s. The macro simulates Magic's extraction with
       the fingers merged back into devices (layout/merge_fingers.py, which
       signoff checks against the schematic), and the transient benches run
       on KLU: the macro bench's analysis at tt then took 30 s, against 92 s
       with the default solver on the merged netlist.
   * - 28
     - The beta-helper loop oscillates at 54 MHz at ff, 3.0 V and -40 C,
       because RBR's spread capacitance lags it near crossover.
     - high
     - CFF, 0.15 pF across RBR.
     - helper_loop configuration, extracted.
   * - 29
     - The detector slope falls to 1.8 mV/dB at ss and 85 C: least gain,
       greatest thermal voltage, and 0.71 of RFOUT at the base.
     - high
     - CSD removed, CCD 0.75 pF: 0.87 of RFOUT.
     - detector_hot configuration, extracted.
   * - 30
     - The datasheet's -10 dBm limit claimed every temperature and no
       envelope; at fast process and -40 C, or with nanosecond burst edges,
       Q2 passes 1.6 V.
     - high
     - Narrowed to 85 C and the bench's envelope.
     - breakdown bench at ff_hot.

Low-gain candidates
-------------------

The switching candidates were compared on lna_core's schematic with every
other cell schematic, using the sparam and noise decks, and one more deck
for each change. Candidate C is built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Candidate
     - Circuit
     - Figures
   * - A
     - The plan's bypass: 40 um series switches, 2 pF blocks, the core off
       with L1, the off base and C5 left across RFIN, RD in the load.
     - At tt S11 in low gain -6.5 dB and S21 -18.4 dB. The L1 branch is a
       trap of about 33 - j34 ohm, and RD takes some 4.7 dB of the bypass
       output, so NF in low gain would exceed 10 dB.
   * - B
     - The fallback: Q1 kept on, its current dumped to VREG, and a switched
       attenuator ahead of the ladder.
     - The attenuator's series switch alone (80 um, on) ahead of CIN takes
       high-gain NF at ss, 85 C and 3.0 V from 3.77 to 5.28 dB, past the
       4.5 dB row, before any shunt arm is added.
   * - C
     - A with the trap and the load removed: MBC grounds L1 in low gain, MRD
       opens RD, the switches are 80 um and the blocks 4 pF. L1 is 11.8 nH
       to re-centre high gain with the off bypass.
     - S11 in low gain -14.7, -15.1 and -14.2 dB, gain step 23.4, 21.4 and
       25.2 dB, NF in low gain 6.1, 4.8 and 7.4 dB at tt, ss_cold and
       ff_hot. High-gain NF at ss, 85 C and 3.0 V is 3.77 dB.
