# Design failures

Each entry is a failure met while the first cut of SPELT was built, with its cause and the fix.

## LNA core
- **Input match only at one corner.** With R3 at 3 ohm and no base resistance, S11 was -20 dB at tt but -6 dB at ss_cold and -7 dB at ff_hot. The base network has a Q near 8, and the HBT and MIM corners move its resonance by about 4%. The fix is a 13 ohm rsil base stopper (RB) and R3 cut to 1 ohm, which lowers the Q and keeps S11 below -9.7 dB at every corner for about 0.6 dB of NF.
- **Large base reactance.** Without C5 the base reactance was about 550 ohm and L1 had to be 35 nH, whose loss alone cost more than 3 dB of NF. C5 of 0.18 pF brings the reactance near 210 ohm and L1 to 14.5 nH.
- **Helper loop ringing near 200 MHz.** Three of ten mismatch samples showed |S11| above one at 200 MHz, because the beta-helper loop (IREF node, helper, feed capacitor, reference unit) had little phase margin. A 5 pF capacitor on the IREF node sets its dominant pole.
- **Helper loop unstable at fast process and -40 C.** With every cell extracted, the beta-helper loop had 0.2 deg of phase margin at ff, 3.0 V and -40 C (37 deg at tt), and a power-up with no kick ended in a 54 MHz limit cycle of 1 mA peak to peak in Q1's current. CREF had been sized at tt, no transient bench kicked the loop (each starts from the operating point), and the crossings had no fast process at 3.0 V and -40 C. RBR, 270 kohm in ten rppd bars, is an RC line of some 50 fF that with QR's base capacitance lags the loop by tens of degrees near its 50 MHz crossover. Four times CREF left 37 deg. A capacitor across RBR lets QR's base follow the feed at the crossover, so CREF is the one dominant pole. At 0.5 pF it slowed the settling after GAIN rises by 0.17 us at ss_cold, through the slow pole-zero pair that it makes with RBR, so CFF is 0.15 pF, and the loop keeps at least 83 deg at every corner, crossing and mismatch sample (`runs/helper_loop.md`, configuration helper_loop).
- **Model warnings taken for R3's current density.** The kit's rsil model printed jmax and vmax warnings on R3, then 20 um wide, and R3 was widened to 40 um with the reference unit's resistor kept at w/18. The warnings still came at ff_hot, because they come from solver iterates that did not converge, not from the operating point. The kit's cards set no jmax or vmax, so the model keeps its defaults of 100 A/um and 9.9e9 V, and a DC run of R3 alone at 20 mA prints nothing. Read at DC against the kit's limits (2 mA per um of drawn width for rsil, 1.2 for rppd, 0.6 for rhigh), R3 carries 0.18 mA/um at ff_hot and no resistor in the macro passes 0.49 of its limit (`runs/current_density.txt`, schematic of every cell).
- **Q1 current unreadable in probes.** xschem's bus instances (Q1[17:0]) give names with brackets, which ngspice's @ syntax cannot take. Q1 is drawn as 18 named units.
- **Collapse under a strong tone.** At -10 dBm the collector swing drove Q2 into saturation, its base current pulled the cascode base down through the 1 kohm divider, and Q2 reached 2.6 V. A 425 ohm over 8.3 kohm divider, 50 ohm load damping and a 10 kohm feed brought Q2 to 1.73 V, still over the limit. Q1's mean current rose from 7 to 18 mA, Q2 still saturated in every trough and the cascode base kicked up to 2.4 V as the stored charge left. The cure couples the output to the port (COUT 5 pF, RD 32 ohm), sets the cascode base at 0.80 of VREG on an rppd divider whose ratio holds over the corners, and raises the feed to 15 kohm after the helper's four units lower the IREF node. Q2 now peaks at 1.48 V on the extracted core (runs/breakdown_attempts.md).
- **Feed alone cannot hold the current.** A 30 kohm feed, and even an ideal current source in a diagnostic copy, left Q1 at 1.70 to 1.80 V, because CIN holds Q1's base node and only the base current can pull it down during the ramp, and in deep class C Q1's collector floats up to about 0.3 V below the cascode base. The cure therefore lowers the cascode base as well.
- **Solver stop in the steady hold.** With the cure, ngspice stopped at 347 ns on Q1's turn-off edge while the waveforms repeated cycle to cycle. The breakdown bench caps the step at 20 ps, about 20 points a cycle, and runs to 1000 ns.

- **Match lost to the row's wiring.** The first estimate of the base strap and emitter bus (21 fF and 1.4 ohm at the base, 40 fF and 0.08 ohm at the emitter) took S11 at ss_cold from -9.8 to -7.8 dB. A 21 ohm rppd stopper, whose resistance drifts little with temperature where rsil rose 39% from -40 to 85 C, and L1 at 13.35 nH brought the corners back to -11.8 dB.
- **Extraction above the wiring estimate.** The first drawn core put 54.5 fF on Q1's base (29.6 fF to VSS and 24.1 fF to the emitter band) against the estimate of 21 fF, and 51 fF on L1A from CIN's bottom plate. With it the macro's S11 was -8.0 dB at tt and -5.4 dB at ss_cold. CIN now has its bottom plate on RFIN, the schematic carries the extracted strap capacitances, and L1 is 12.3 nH. The fixed wiring capacitance also narrows the spread of the base reactance over the corners, so S11 now holds -12 dB at every corner on the extracted core.
- **Schematic runs without their wire loads.** Once lna_core had a layout, the macro configuration named the LVS netlist as its schematic, which leaves the wire loads out, and schematic runs disagreed with extraction by 7 dB of S11. Naming the netlist with the loads instead broke the extraction's net names, so probes inside the core failed. The configuration keeps the LVS netlist, and `make sim-schematic` simulates the macro with the loads for design work.
- **Device probes lost in extraction.** The start-up and breakdown benches summed Q1's units by name, and the extracted core renumbers its devices. Both benches now read Q1's current from R3's drop, scaled by a copy of R3 in the bench.

## Layout
- **Magic's DRC style left active.** The first layout wrote its GDS after switching Magic to its full DRC style, which broke the written layers. The GDS is now written before the DRC count.
- **Emitter metal over the bases.** An M2 emitter band across the row added base-to-emitter capacitance at Q1. The band's M2 now stays on the emitter pads, and M3 to M5 carry the current over the collectors.
- **Stopper widened in the schematic only.** The 20 um rppd stopper overlapped R3's landing and C5 in the drawing, which Magic reported as 18 errors of our own. The script stops on any such error, so the wider device was placed anew.

- **Strip pitch fixed at one channel length.** The drawing helpers placed a MOS device's source and drain strips 0.83 um apart, which holds only for l = 0.45 um. Magic's generator puts them l + 0.38 um apart, so the helpers now take the pitch from l.
- **Small Metal2 pads on resistor ends.** Magic's 0.5 and 1 um rppd bring each end up to a Metal2 pad below the 0.144 um2 that M2.d allows. Every end gets a larger Metal2 pad.
- **Vias over a resistor's contacts.** A via stack on a resistor's own end contact is an overlap between subcells, which Magic refuses. The stacks start beside the contact, or on Metal2, joined on Metal1.
- **Wide straps beside gate bars.** Metal1 straps to a guard ring, and a body rail merged into the rings, made wide Metal1 beside the generator's gate contacts (M1.e), and a strap onto a gate bar gave M2.b against its contact row. Straps are under 0.3 um wide, rails run 0.5 um below the rings, and drains reach their net over other metal.
- **A 0.3 um finger boxed in.** bias_ref's MS2 (w 0.3, l 50 um) with a guard ring and both gate contacts left no room for a Via1 on its drain. It is drawn without a ring, with a substrate tie beside it and a thick-oxide mask hint over the whole device.
- **MIM devices over the kit's area.** The LDO's 91 um decoupling units and its 115 um CF and CSS passed Magic's generator, which does not apply its size limits in `gencell_makecell`, but fail the kit's MIM.g of 5625 um2 a device. The schematic now has the same areas as m=2 units of 70 x 59.15 um and m=4 units of 57.5 um, which LVS compares by w, l and m.
- **Loop probe inside the cell.** The LDO's 0 V probe between the divider tap and the amplifier's input would not survive extraction. FB and FBD are ports of the cell, and the probe stands in the top.
- **Base line loading the detector.** The detector's first drawing put 63 fF of wiring on the followers' base node, which cut the RF divider at the base from 0.83 to 0.76 and the cell's slope at tt from 3.79 to 3.31 mV/dB. The base lines now run on 0.4 um Metal5 inside the units' rings, away from the emitter lines, for 35 fF and 3.51 mV/dB.
- **Dummy finger kept by LVS.** A dummy finger in the detector's shared sink array has its gate on IDET, so LVS keeps it. The array has 15 fingers, with MBIAS on the end finger.

## bias_ref
- **Start-up hidden by the bench.** The first DC bench held IREF at 1.75 V from t=0 with VREG at 0, and the drain junctions started the cell. The loads now ramp with VREG.
- **Start-up device cut off by body effect.** The first kick NMOS had its source on the cascode node and stayed off. Its source is now at VSS.
- **Start-up released too early.** Sensing the cascode node's voltage let go of the kick at nA currents, and the cell crept up for 40 us. The start-up now compares a copy of the cell current with a weak sink.
- **Output compliance hot.** At ff_hot the 160 um output units left the 0.2 V headroom with 2.5% error. The units are 320 um wide.

## ldo
- **Overshoot at the supply ramp.** The soft start charged before VDD was up and the amplifier wound up in dropout, so VREG reached 2.55 V. A supply detector holds the soft-start capacitor low until VDD is about 2 V.
- **Slow load-step recovery.** A 9 to 4 mA step lifted VREG to 2.5 V. CF of 20 pF into the cascode source, CC cut to 1 pF and a capacitively coupled pass-gate booster bring the peak to 2.28 V at tt.
- **Booster latched off.** A booster gated from an internal node whose level moves with corner held the LDO off at ff_hot. It is now capacitively coupled with its own diode bias.
- **Load release after a -10 dBm burst.** As a burst ends, Q1's base feed holds Q1 off for about 50 ns, so the LDO sees a 13 mA release, and VREG reached 2.33 V at ff_hot. The booster turned the pass device off, but the Miller capacitor had lifted the first stage's output and the second stage pulled the pass gate back. More decoupling or a stronger booster moved the peak by under 15 mV. A second booster branch (MYO, with MYP returning its idle current) now pulls the first stage's output down while VREG rises, and the tail current is doubled, which brings the peak to 2.287 V (runs/ldo_load_release.md).

## detector and test_mux
- **Replica offset with mismatch.** Single-unit followers gave up to 9.7 mV between the TEST states in ten mismatch samples (4 dB of reading error at 2.5 mV/dB). Each follower is now 16 units, and the spread is 1.7 mV.
- **Followers over 1.6 V on a fast rail.** A 20 ns VREG ramp took both followers past 1.6 V because their bases lag the rail through about 50 kohm. The LDO's soft start ramps VREG over microseconds, so the followers stay below 1.3 V.
- **Followers reverse-biased while EN is low.** At ff_hot with EN low and the tester's 1 Mohm pulling ATEST to 3.6 V, the off EN gate leaked enough to lift DET and REP to 3.56 V, with the followers' bases at 0 V, far past BVEBO. Three small hv NMOS clamps, driven by the inverted EN, now hold DET, REP and the node between the gates at VSS while EN is low.
- **Mux too slow hot.** The first gates gave 526 ohm at ss and 85 C. They were doubled in width to 264 ohm.
- **Slope short at the slow process and 85 C.** The detector read 1.80 mV/dB at 3.0 V and 1.79 at 3.6 V on its lowest step at ss and 85 C, where the LNA gives its least gain and the square-law follower's level falls with the thermal voltage. The base got only 0.71 of RFOUT, because CCD (0.5 pF) drove CSD (0.1 pF) and the base's own 0.11 pF, and the detector bench ran at the three corners only. CSD and CSR are gone and CCD and CCR are 0.75 pF, which passes 0.87 of RFOUT, and the slope there reads 2.57 and 2.55 mV/dB (`runs/detector_slow_hot.md`). The base's reverse bias at -10 dBm and ff_hot rose from 0.02 to 0.20 V.

## Benches and measurements
- **Extraction one device a finger.** Magic's extraction gives one MOS device for every finger, so with every cell drawn bias_ref had 356 devices for its schematic's 30, and the macro bench took 261 s at tt against about 50 s, most of it in device evaluation. `layout/merge_fingers.py` merges the fingers of one model and length between the same nets back into one device, which the macro simulates and signoff checks against the schematic.
- **KLU's operating point on the extracted macro.** With every cell extracted, the tester, step-screen, falling-edge and two-tone runs stopped at their operating point on singular matrices at some corners, and one mismatch sample of the replica bench did not converge. The KLU benches take 1 Tohm from every node to ground, and the replica, current and start-up benches went back to the default solver.
- **Operating points lost when the detector's divider changed.** Under KLU the detector bench's operating point failed every gmin and source step at ss, 85 C and 3.6 V, and once CSD was removed and CCD enlarged, the macro bench (tt, then ss_cold), the supply-step bench (tt, then ss_cold), the gain switching bench (ff_hot) and the detector bench (ss, 85 C, 3.0 V) lost theirs too, and the breakdown run stopped on a timestep too small at 300 ns at ff_hot; the circuit's DC is unchanged, and each failure moved with the nodesets and the netlist's order. The whole-macro decks now set the core's bias nodes and the detector's own nodes as nodesets, the gain switching bench VREG and the detector's nodes, and the macro and supply-step benches, short runs, went back to ngspice's default solver, which converged where KLU did not.
- **A planted fault that no longer bit.** The PTAT resistor fault was typed in bias_ref's schematic only, and once the macro simulated the drawn cell it changed nothing that the start-up row saw. The fault is now typed in the schematic and drawn in the layout, as a designer would carry it through.
- **Supply-step start at -40 C.** The supply-step bench's operating point at 3.3 V did not converge at ss_cold. The run starts at the corner's own supply and moves to 3.3 V over a microsecond before the steps.
- **Operating point lost to the loop probe.** With the helper loop's probe as a 0 V source in the top between IREF and IRC, KLU's operating point of the extracted macro failed at tt in the gain switching, falling-edge and low-gain compression runs, and once the switching run had a nodeset on VREG, its step collapsed at ff_hot 380 ns after GAIN rose from an operating point within 1 mV of one that ran through. A resistor of 1 mohm in its place ran every case through, so the top joins IRC to IREF with it, and the loop bench opens that resistor and bridges it with its own probe.
- **Load release larger than planned.** An RF-free stand-in that took 6.6 mA off VREG read 2.26 V, where the breakdown bench read 2.33 V. A trace of the burst showed Q1 held off for 50 ns after it, a 13 mA release, and the stand-in now follows that trace.
- **Tester limit derived on a partly drawn macro.** The 40 mV limit came from a part whose S21 is exactly 14 dB, run with lna_core alone drawn. With every cell drawn and the detector's larger divider that part reads 50.3 mV at the fast process corner, so the limit is now 55 mV, and a good slow part reads 53.9 mV against it; the window between the two is 3.6 mV, less than the 4 mV guard band. Not cured (`runs/tester_reading_attempts.md`).
- **Review decks on the extracted core.** Under signoff the noise summary plot (noise2) is never written, so the noise-share deck now reads the contributions from the spectrum plot. The input-impedance, feed and temperature decks reach devices by name, which the extraction renumbers, so `make review` runs them on the core's LVS netlist with `--schematic`.
- **Stale nodesets.** The sparam and noise decks carried nodesets from before the cure (Q1's collector at 1.23 V, the cascode base at 2.1 V). They now hold the cured operating point (0.89 V and 1.76 V), with no change to any figure.
- **Exit status lost in the test runner.** Tcl's `catch` gave 1 for any failing child, so a kit-rule verdict of 1 could not be told from an unreadable layout (2). The runner now reads the child's own status.
- **Parameter defaults.** In ngspice the first .param definition of a name wins, so a deck's later override was silently ignored during the first LNA sweeps.
- **Operating point of the whole macro.** Two of ten mismatch samples and the first noise run failed their operating point. A nodeset of VREG at 2.2 V, together with the final bias_ref, makes every operating point converge.
- **NaN read as a number.** Tcl's `string is double` accepts "nan", so a garbled wrdata line passed. The reader now takes only finite decimal numbers.
- **Source resistor hotter than 290 K.** The noise decks gave the 50 ohm source `temp=16.85`, which this ngspice takes as 27 C plus 16.85, so the source sat at 317 K at every corner and every NF read about 0.2 dB high (3.13 dB at tt for 2.93). The source is now noiseless and its 290 K noise is added in the formula, NF = 1 + inoise^2/(4 k 290 K 50 ohm), which a 50 ohm load at 85 C checks to 3.49 dB.

## Model
- **Third-order products near the record's floor.** The first two-tone runs read the products with ngspice's `fourier`, whose bare window lets a bias that is still settling leak into bins two away from the tones. A Hann window (`meas/twotone.tcl`) closes that path, and its known-answer case holds a 1% drift to 0.01 dB. On Q1's block run both windows gave the products within 0.2 dB, but the record also holds lines at 2.40 and 2.48 GHz, which are no product of the tones, at about half the products' level. Their origin was not found, and the intercept moved by at most 1 dB between tones of -35 and -28 dBm.
- **Detector law read without the tester.** The first law came from the detector with only its own node capacitance and levels of 40 ns. The hold then droops within each carrier cycle, and the model's hold node, fitted to the bare detector's rise, drooped a second time. The law is now read at ATEST with the tester's 20 pF, and the hold node's time constant comes from the level's fall at the sink's slew.
- **No slow compression.** The first model compressed only through its cubic term and read a detector slope of 3.85 mV/dB at tt against 3.10 on the transistors. At -22 dBm the feed pulls Q1's mean current from 7.1 to 6.2 mA within about 30 ns, which costs another 1.6 dB. The model now carries that loss as a gain factor of the mean square drive, fitted from a 250 ns block run.

- **Gear damps the input network.** At the 15 ps step of the detector and first tester benches, gear integration read a -40 dBm tone 0.24 dB below a 2 ps step at tt. The tester benches and the model's input-device runs now use the trapezoidal rule. The detector bench keeps gear, which errs low for its slope row.

## Production test
- **Limit over the temperature corners.** The first limit, 23 mV at -27 dBm, was set over tt, ss_cold and ff_hot. At the crossings a good part at ss, 85 C and 3.0 V read 19.0 mV and a 14 dB part at ff, -40 C and 3.6 V read 21.0 mV, because the temperature moves the detector law against the gain. The test now runs at 27 C and 3.3 V, with its limit set over the process corners there.
- **Window too narrow at -27 dBm.** At 27 C the slow good part and the highest 14 dB part lay 6.8 mV apart at 3.9 mV/dB, so the 4 mV guard band cost a full dB. At -22 dBm they lie 7.7 mV apart at 6.6 mV/dB, and the limit is 40 mV.

## Low-gain mode
- **Trap across RFIN.** With Q1 off, L1 resonated in band with the off base and C5, and the branch sat across RFIN as about 33 - j34 ohm. The plan's bypass then gave S11 of -6.5 dB and S21 of -18.4 dB at tt. MBC now grounds L1 in low gain, which takes the branch out of resonance.
- **Load damping eating the bypass.** RD (32 ohm) stayed across L3 in low gain and took some 4.7 dB of the bypass output. MRD in series with RD opens it in low gain, and RD shrank to 22 ohm so that the pair still gives 32 ohm in high gain.
- **Helper at 2 V in low gain.** With the bias steered off, feed falls to about 0.1 V while the helpers' collectors sat on VREG, so each helper held 2.0 V. A PMOS switch in the collectors left a floating node that made ngspice crawl in 7 ps steps at ff_hot and still showed 2.0 V on the rising edge. The helpers now take their collectors from a tap at 0.68 of VREG on the cascode base divider, 1.48 V, which holds them under 1.45 V in both modes.
- **Q1 near 1.6 V with the core off.** With no current in the cascode, col1 floated up towards the cascode base and Q1 reached 1.60 V on the rising edge. RCL, 100 kohm from col1 to ground, keeps 10 uA in Q2, so col1 holds near 1.07 V.
- **Rail out of its window on the GAIN edges.** MBC killed Q1's 7.4 mA in 15 ns when GAIN fell, and on the rising edge the mirror's drains, left at VREG while the switch was off, dumped their charge into IREF and Q1 overshot by 18%. VREG went from 2.079 to 2.331 V at ff_hot. The mirror current is now steered to ground by a weak NMOS on the same 600 ns ramp, and the clamp closes through its own 600 ns ramp with a fast release, so VREG stays within 2.118 to 2.287 V.
- **Switching bench too slow.** A bench that ramped the supply before both edges took 3.5 minutes a corner. It now starts from the operating point in low gain and runs 14 us.
- **Switching run slow on the drawn core.** With lna_core extracted, the gain_switch bench ran more than 17 minutes a corner, and for a while it left CI. The run was not crawling on a weak node: ngspice's step control chattered at about 11 GHz and 1 uV on the input network with the core off, which held every step near 4 ps and walked IREF 46 mV from its operating point in 40 ns of an RF-free run. An `.ac` run of the same netlist shows no resonance there, and the chatter stops when the truncation-error floor on charge (chgtol) is raised from ngspice's 1e-14 C to 3e-14 C; the run then holds its operating point and takes about 20 s a corner. At 1e-13 C the settling reads within 0.008 us of that at 3e-14 C (runs/step_control.txt). The schematic chattered too: at the default it was stopped after 15 minutes at tt, so its earlier 1 to 2 minutes and 0.94 us at tt came from an earlier state of the circuit. The option is set in gain_switch and in breakdown_low, whose low-gain run showed the same chatter and now takes about a third of its time.
- **Model bench without an operating point at ss_cold and ff_hot.** The model's network run, which holds Q1's and Q2's nodes with sources, lost its operating point at ss_cold in one CI run and at ff_hot in the next (gmin and source stepping failed, then "timestep too small" on bias_ref's QA), and every model row went unmeasured. Its starting guesses were the typical corner's, 50 mV off the held nodes at the other corners. The run now starts from the whole macro's own operating point at that corner, written as an ASCII raw file, less the held nodes, and converges at all three (ngspice's wrnodev, tried first, lowercases its path, so it failed in a clone whose folder name has capitals).
- **Oscillation burst when GAIN falls.** A run of the falling edge with steps of at most 10 ps, lna_core extracted, showed about 35 ns of oscillation at 3.05 GHz with Q2's VCE at 1.85 V. MRD takes its gate from gser, which rises within nanoseconds of GAIN, so the output tank loses its damping while the core still carries most of its bias and L1 is still free; that is the state in which the short-step test part oscillates for good. The gain_switch bench, whose steps grow to 10 ns, did not see it, and neither did the schematic. Moving MRD's gates to gclamp, which rises with MBC's clamp after the bias has gone, removed the burst, and lna_core is redrawn with gclamp on Metal4 to MRD's gate bar. The bench gain_fall now runs the falling edge with 10 ps steps in CI.
- **Replica sample without an operating point.** After MRD's gate moved to gclamp, the replica bench's first mismatch sample at tt lost its operating point: from VREG's nodeset alone the first Newton steps drove an HBT's self-heating to NaN, and gmin stepping, source stepping and the transient start all failed. The bench now also sets the core's typical levels as nodesets, as the other whole-macro decks do, and the sample reads 0.01 mV, as before the change.
