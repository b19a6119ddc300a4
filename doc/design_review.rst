Design review
=============

The plan was reviewed by hand calculation before any design work, and the
cases below were worked through it. A second round, on the drawn core, the
model and the strong-input cures, added cases 12 to 16, and the first cut
itself showed cases 17 to 19. Each row names the test or run that covers it.
Rows 1 to 11 and 17 to 19 are met on the schematic unless the last column
says otherwise. Rows 12 to 16 name the netlist that their figures come from.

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
     - C5 of 0.18 pF brings the base reactance near 210 ohm and L1 to
       14.5 nH. L1 takes 22% of the output noise and the base stopper 14%.
     - noise at every corner; ``make review-noise``
       (runs/noise_contributions.txt).
   * - 3
     - Q2's collector-emitter voltage at -10 dBm reaches 1.6 to 1.7 V at
       ff_hot.
     - high
     - Q2 is biased at 0.95 V and Q1 at 1.2 V, the load damping is 50 ohm,
       the cascode base divider is stiff and the feed is 10 kohm. The row is
       still unmet: Q2 passes 1.6 V near -14 dBm and reaches 1.73 V as the
       burst reaches -10 dBm, where the run stops.
     - breakdown at ff_hot; runs/breakdown_attempts.md. Listed in
       signoff/pending.
   * - 4
     - The mirror's reference transistor sits at 2 VBE, above 1.6 V cold,
       and the followers reach about 1.45 V cold.
     - high
     - The reference unit has its own cascode (QRC) on the cascode base
       network, and the followers' bases sit 0.3 V below VREG. The greatest
       DC voltage is 1.48 V (QH, ff at 85 C and 3.0 V, VREG 2.31 V).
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
     - The breakdown bench now ends the burst within 20 ns and keeps reading
       every HBT. No overvoltage path is added yet, because the run stops
       before the burst ends.
     - breakdown at ff_hot. Listed in signoff/pending.
   * - 19
     - No bench reads the replica level, so an offset between the TEST
       states reads as gain.
     - high
     - The followers are 16 units each. The offset is 0 mV at every corner
       and at most 1.7 mV in ten mismatch samples.
     - replica, with the rows replica_offset and replica_offset_mismatch
       (at most 3 mV).
