Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and
again after the first circuit by reading its netlists and benches and running them on a clean clone. The
table keeps each failing case they showed, its severity, the fix that was taken, and the run or test that
covers it. The state column says whether that run has been made and what it gave.

Every analog cell is drawn (``layout/``) and every bench simulates its own extraction (capacitance only),
with each transistor's identical fingers merged into one device. A figure marked extracted
comes from the sign-off run of ``.ci/run`` on a clean clone of the submitted tree, unless a ``signoff sim``
run is named (``make sim BENCH=... CORNER=...``, one bench at one corner). One marked schematic comes from
a run before the core was drawn. A block run is a scratch deck of the block's designer on the block's
schematic, which is not kept in the project. A finding is closed where its run or test was made and
holds. It stays open where a part of its run is not built yet or a figure misses.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 25 15 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - The output device's input capacitance (Cgs plus a Miller-multiplied Cgd) was missing from the
       level plan, so the balun node's pole fell to 0.8 to 1.1 GHz and the output power to -1.3 to -4 dBm.
     - breaks pout, function_corners
     - Cascoded output device, balun at 0.7 mA a side with less degeneration and a 3.6 pF coupling
       capacitor, node pole kept above 1.3 GHz at ss_hot. In the layout the coupling capacitor sits over
       the mirror, so the balun output and gate tracks stay short.
     - tx on the extracted core at every corner, at least 1 dB above the -3 dBm row; core_transconductance
       on the core alone.
     - Closed. tx, extracted: 1.19 dBm at tt, 0.01 dBm at ss_hot (worst), 3.0 dB above the row, and -0.68
       dBm at ff, 1.62 V, 85 C over the supply and temperature ends (pout_range).
       core_transconductance, extracted: 28.2 mS at ss_hot (worst), 34.7 mS at tt, against 16 mS. The node
       pole itself (1.36 GHz at ss_hot) comes from a schematic block run and was not measured on the
       extracted core.
   * - R2
     - With an output resistance of a few hundred ohm, a diode replica at 0.7 V ran the output device 10 to
       58% high and the driven supply current reached 9.8 to 12.6 mA.
     - breaks supply_current
     - Cascode on the output device and on its replica, both built from the same 3 um unit, drawn as 3 um
       fingers in the layout; driven mean current budgeted with margin.
     - tx at tt: supply current with and without the carrier; the project's row output_current holds the
       quiescent output current to 5.5 mA within 5% at tt.
     - Closed. tx, extracted, tt: 9.34 mA with the carrier, output current 5.49 mA (0.2% under design). The
       planted layout fault (one 150 um finger) gives 6.30 mA and fails output_current.
   * - R3
     - The bare drain reached 2.6 V at ff_cold, 2.2 V across a gate oxide.
     - reliability
     - The cascode divides the swing, now with its gate following part of the drain swing (C1).
     - tx at every corner, at both supply and both temperature ends (device_stress).
     - Closed. See C1.
   * - R4
     - Solved with 50 ohm directly at RFOUT, the network gave 8.9 to 9.9 dB at 928 MHz at ss.
     - breaks return_loss
     - C1 and C2 solved again with both bond wires, the pads, the divider at the drain and the stage's
       own output admittance; termination about 1.05 kohm.
     - s22 on the extracted core at every corner, 902 to 928 MHz, at least 11 dB.
     - Closed. s22, extracted: 23.0 dB at tt, 14.6 dB worst (ff_hot).
   * - R5
     - At the crest at ss_cold the balun's output-side device left saturation by about 0.13 V.
     - degrades pout, im3
     - pfet_01v8_lvt mirror; headroom taken at the crest with the corner's own currents.
     - tx prints the least VDS - VDSAT of the pair and mirror devices over a cycle; the model's AM-AM at
       ss_cold.
     - Closed. tx, extracted: least pair margin 0.156 V (ss_cold, 1.62 V), least mirror margin 52 mV
       (ff, 1.62 V, 85 C), see C2. The model bench's core sweep at ss_cold, extracted, compresses by 1.12 dB
       at the stated drive, the most of any corner, and the model's IM3 there is -39.9 dBc.
   * - R6
     - A poly reference resistor let the current fall to about 0.55 of typical at ss_cold.
     - degrades pout at ss_cold
     - n+ diffusion reference resistor.
     - startup prints the reference currents at every corner; tx prints the output current.
     - Closed for the reference. iref, extracted: IB_VGA 16.7 uA at ss_cold to 22.9 uA at ff_hot. IB_OUT now
       carries the temperature-compensated output bias (11.7 uA at ff_cold to 24.5 uA at ss_hot), and tx,
       extracted, gives an output current of 4.12 mA (ff_cold) to 7.50 mA (ff_hot). The overdrive rule is
       C5.
   * - R7
     - A reset between codes could draw a new mismatch sample for each code.
     - breaks the check
     - The code is set by alter on the sources of T1 to T8 with no reset; code 8 is measured again after a
       return to code 0.
     - gain, ten mismatch samples at tt.
     - Closed. Run: the repeat of code 8 agrees to better than 1e-4 dB in every sample; worst step error
       0.21 dB (schematic).
   * - R8
     - One board file held the 50 ohm load, so a 50 ohm port read a perfect match as 9.5 dB, and the
       coil's current was missed by a supply current taken at VDD alone.
     - breaks the check
     - Board in named pieces; the antenna resistor is the port; supply current is VDD plus the coil supply.
     - Project test with a 50 ohm and a 100 ohm dummy in place of the chip; tx with the output disabled.
     - Closed. Test run: 180 dB (the floor of the measurement) and 9.54 dB. See C4 for the disabled run.
   * - R9
     - A reference stuck at zero settles at once, and benches could pass on an unbiased stage; ngspice
       falls back to a transient operating point silently.
     - breaks the check
     - Every block bench prints no figure unless its operating point is in a window of its design value and
       was not the transient fallback; startup measures settling against the expected current.
     - Project tests of the post scripts; the planted start-up fault (MKICK's drain on nbias) with the
       startup bench at every corner.
     - Closed. With the fault the reference stays near 1e-16 A and startup prints no figure at any of the
       five corners, so bias_startup fails.
   * - R10
     - The whole-circuit run was priced at 5 minutes, and takes 8 to 14.
     - CI time
     - System run at a 25 ps step, with the sequencer co-simulated (C3), now 1.0 us long.
     - CI log; ``make time-system``.
     - Closed. See C3.
   * - R11
     - With K = 4 the beta multiplier's return ratio was -3.5 dB, 0.5 dB inside bias_loop.
     - degrades bias_loop margin
     - K = 8.
     - loop (double injection at MN2's gate) at every corner and both supply ends.
     - Closed. loop: -6.6 to -7.3 dB at every corner, supply end and crossing, largest at 1 kHz with no
       peaking (after K1).
   * - S1
     - In power-down the 480 ohm termination and the coil loss stay on the shared antenna pin, about
       54 ohm, so a receiver on the same pin loses about 3.5 dB.
     - degrades the receiver
     - PMOS switch at the VDD end of the termination, open in power-down. The project's row
       shared_pin_load holds the chip's own power-down conductance at RFOUT to 0.5 mS.
     - s22 at every corner.
     - Closed. s22, extracted: 0.30 to 0.38 mS. The antenna side still shows the coil's own loss through
       the match, which the receiver's match must take up.
   * - S2
     - Device stress at ff_cold had been budgeted with the typical swing, and no row failed above 1.98 V.
     - reliability
     - tx withholds its output power when any device voltage on an RF node exceeds 1.98 V, and the
       project's row device_stress holds it.
     - tx at every corner; project test of the withholding.
     - Closed. See C1.
   * - C1
     - At 1.98 V and -40 C the cascode's drain-source voltage was 1.979 V at tt and 2.085 V at ss, and
       2.00 V at tt into 100 ohm. device_stress passed only because ss was paired with 1.62 V.
     - reliability
     - Self-biased lvt cascode: a 0.25 pF MIM from the drain and a 0.66 pF MIM to VSS put about 0.3 of the
       drain swing on the cascode gate, which is fed from the divider (about 0.94 VDD) through 20 kohm.
       The divider and the replica cascode's gate sit on their own node, off RF. C1, C2 and the
       termination were solved again. tx prints every device on an RF node, the cascode's gate-source and
       the termination switch's gate-source among them.
     - device_stress over 1.62 and 1.98 V and -40 and 85 C at every corner; vswr (25, 100, 40 + j30 and
       40 - j30 ohm) with the row vswr_stress at 1.98 V and both temperature ends.
     - Closed. tx, extracted: largest 1.768 V (termination switch gate-source, ff, 1.98 V, -40 C); the
       cascode's drain-source is 1.41 V at ss, 1.98 V, -40 C (against 2.09 V on the first circuit). vswr,
       extracted: largest 1.770 V into VSWR 2 and 1.772 V into VSWR 3 (termination switch gate-source);
       the cascode's drain-source reaches 1.75 V into VSWR 3 at ss, 1.98 V, -40 C (H1).
   * - C2
     - The mirror's output-side device had -1 mV of VDS - VDSAT at the crest at ff_hot.
     - degrades pout, im3
     - An offset sink lowers the balun output below the diode node where the lvt threshold is low (H2),
       and the mirror's halves are equal again. Margins come from node voltages and kit probe devices in
       the bench, because the extracted core's devices cannot be read.
     - Project row balun_margin, at least 0 V, every corner at 1.62 and 1.98 V and -40 and 85 C.
     - Closed. tx, extracted: least 52.1 mV (mirror, ff, 1.62 V, 85 C), above the 50 mV aim; 0.116 V at
       ff_hot, and the pair keeps 0.156 V at ss_cold. At the skewed
       corners see H2.
   * - C3
     - The five system runs took 120 of the check's 145 CPU minutes, the sequencer on transistors 93% of
       each.
     - CI time
     - The system bench co-simulates the synthesised netlist in Icarus through d_cosim, behind kit buffers
       on transistors. pdn keeps the sequencer on transistors over four whole clock cycles. The bench
       system_transistors (``make system-transistors``) repeats the tt run on transistors.
     - CI log; co-simulated against whole-transistor run at tt.
     - Closed. At tt, extracted, side by side (``make time-system TIME_CORNER=tt`` and ``make
       system-transistors``): 1.233 against 1.237 dBm, wake-up 596.7 against 594.5 ns, 277 against 1,290
       CPU seconds (first release). Open for the budget: with the KLU solver, the VSWR 3 loads and the
       compensated bias the whole check took 114.7 CPU minutes and 19.6 minutes on 8 cores (CI run), against
       100; the first release's check took 183 CPU minutes on a slower machine. The system runs took 60.7
       of those minutes, 12.1 a run. tx and system at tt cost 0.83 and 0.76 times the first release's tree,
       run side by side on the CI run's machine (README, CI time).
   * - C4
     - R8's tx run with the output disabled was never made.
     - breaks the check (unproven)
     - tx runs a third transient with PA_EN low and withholds the supply current unless it drops by at
       least 0.95 times the output current.
     - tx with PA_EN low, every corner.
     - Closed. tx, extracted, tt: 9.34 mA on, 3.44 mA with PA_EN low, a drop of 5.90 mA against 5.89 mA of
       output current. The output bias mirrors and the replica stay on with PA_EN low, because they follow
       EN_BAL.
   * - C5
     - The rule of an overdrive at least 1.5 times the gate drive was missed at ss_cold (1.49) and ff_cold
       (1.42).
     - degrades im3 at the cold corners
     - None beyond C1. The lvt cascode lifts the output device's drain, but the ratio at ss_cold is 1.30.
     - Block run of tx with device reads on the schematic.
     - Closed by the im3 row, with the rule itself still missed. Ratio 1.73 at tt, 1.30 at ss_cold, 1.99
       at ss_hot, 2.40 at ff_hot, 1.63 at ff_cold (block run). Both output devices stay saturated at the
       trough (0.098 V and 0.306 V at ss_cold). The model's IM3 with two tones of -9 dBm is -39.9 dBc at
       ss_cold and -41.2 dBc at ff_cold, against -30 dBc, and -37.5 dBc at ss_hot, the worst corner
       (model bench, CI run).
   * - C6
     - Every bench held VSS and VDD ideal at the die, although the output device's RF current returns
       through the ground bond wires.
     - degrades pout, rf_stability (unproven)
     - board_supply: two VDD and four VSS bond wires, 1 nH and 0.1 ohm each; on-chip decoupling
       incaster_decap, about 90 pF of MOS capacitance behind 2 ohm, which damps the supply loop's
       resonance near 610 MHz.
     - Every bench runs with them; kick at every corner; the decap's own row; supply_stress in tx at the
       supply and temperature ends.
     - Open in one part. tx at tt on the schematic lost 0.6 dB to the wires alone and 0.3 dB with the
       damped decoupling. kick, extracted: ringing below the solver's floor (-184.4 dB or less) at every
       corner, -211 dB or less at the crossings (with only the core drawn). tx now prints the die's own
       supply, and the project's row supply_stress holds it to 1.98 V: with every cell extracted it reaches 1.9935 V at 1.98 V (tt,
       85 C), about 17 mV of 915 MHz ripple on the bond wires, so a device across the whole supply sees
       up to 14 mV over 1.98 V at the crest. Doubling the decoupling (1.990 V) and halving its damping
       resistor (1.996 V) did not hold it (scratch tx runs on the schematic); the row is in
       ``signoff/pending``.
   * - V1
     - At 1.98 V a termination switch gate at VSS sees 1.98 V gate to drain at DC.
     - reliability
     - The gate sits at a 0.2 V tap; tx prints its gate-drain and gate-source voltages.
     - device_stress at every corner and supply end.
     - Closed. tx, extracted: 1.767 V at 1.98 V and -40 C, the largest device voltage of the design outside
       VSWR 2 and 3. tx prints the devices on nodes that swing past the supply (output device, cascode,
       termination switch and its pull-up). The balun, bias and enable devices stay between the die's
       rails, so they are bounded by the die supply, which tx now prints (C6, supply_stress).
   * - V2
     - The mirror's margin is about abs(Vtp) - vo - vd, so the VGA's common mode is no lever.
     - breaks the new row
     - A DC level of the balun output below the diode node (C2).
     - balun_margin; the pair's margin at ss_cold.
     - Closed for the row. See C2.
   * - V3
     - A vswr bench at the five corners alone never reaches 1.98 V at ss or tt.
     - breaks the check
     - vswr runs at 1.98 V and both temperature ends of every process.
     - vswr_stress with ``at``.
     - Closed. See C1.
   * - V4
     - A self-biased cascode with k near 0.5 raises the Miller factor, drops the balun pole, takes the output
       device out of saturation at ss_cold and loads the match.
     - breaks pout, return_loss
     - k of about 0.3 (0.296 at ss_cold, 0.306 at ff_hot in a block run), 0.91 pF of divider capacitance,
       C1, C2 and the termination solved again.
     - tx, s22 and vswr on the extracted core at every corner.
     - Closed. See R1, R4 and C1.
   * - K1
     - Outside the five corners: at ff with 1.98 V, -40 C and high resistors and capacitors the start-up
       device stayed on, the loop peaked at +12.6 dB near 89 MHz and the reference did not settle; at ss
       with 1.98 V and -40 C the loop peaked at -2.3 dB.
     - breaks bias_loop, bias_startup at a crossing
     - MDONE 4 um wide (was 1 um), so it sinks the keeper's current at every corner.
     - Crossed corners outside CI, once each; the project's row bias_loop_supply at both supply ends of
       every corner in CI.
     - Closed. See the crossed corners below.
   * - K2
     - At ss, 1.98 V, -40 C with high passives READY rose 38 ns before the output settled.
     - breaks READY
     - The balun and the output bias start with the reference.
     - Rows ready_after_settling; twelve crossings once.
     - Closed. system, extracted: 87 ns or more.
   * - H1
     - Into VSWR 3 (reflection 0.5) at 1.98 V and -40 C the cascode's drain-source voltage reached 2.009 V
       at ss near 315 degrees and 1.94 V at tt (tx with the antenna replaced, extracted, outside CI).
     - reliability
     - The temperature-compensated output bias lowers the cold output current, and the cascode gate sits at
       about 0.99 VDD in place of 0.95 VDD, which moves about 60 mV of the crest to the output device. k is
       kept, because a larger k cost 0.23 dB of output power at ss_hot.
     - The project's row vswr3_stress: the vswr bench runs the four VSWR 2 and eight VSWR 3 antennas in one
       transient at 1.98 V and both temperature ends of every process corner.
     - Closed. vswr, extracted: largest 1.772 V at ss, 1.98 V, -40 C over the eight VSWR 3 loads (the
       previous core's largest was the termination switch's gate-source voltage, and its cascode reached
       1.750 V drain to source there).
   * - H2
     - At fs and 85 C the balun mirror's output device left saturation at the crest (-37 mV at 1.62 V,
       -26 mV at 1.98 V), and at sf and -40 C the pair kept 16 mV (tx, extracted, outside CI).
     - degrades pout, im3 at the skewed corners
     - The balun output sits at VDD less the lvt diode's gate-source voltage, 0.47 V at fs, 85 C and
       0.83 V at sf, -40 C, so a fixed offset moved the failure from one corner to the other. An lvt sense
       finger with its gate at VDD less an lvt NMOS's gate-source voltage drives a sink on the balun
       output through a knee of four tail units, so the offset is near zero at tt, ss_hot and sf, -40 C
       and about 0.13 V at fs, 1.62 V, 85 C. The mirror's halves are equal again.
     - ``make skew``: tx at sf and fs, 1.62 V with high passives and 1.98 V with low passives, -40 and
       85 C.
     - Closed at seven of the eight points. make skew, extracted: pair 68 mV least (sf, 1.62 V, -40 C),
       mirror 67 mV least (fs, 1.62 V, 85 C). Output power at the skewed corners -0.46 dBm at least (fs,
       1.62 V, 85 C). At sf, 1.98 V, -40 C tx withholds its figures, because the output device's current
       (5.30 mA) lies above its window there since the reference was drawn; with only the core drawn it
       gave a pair margin of 55 mV. tx, pdn and system, extracted: 0.01 dBm at ss_hot, 9.34 mA at tt,
       0.791 uA at ff_hot, wake-up 603 ns at ss_cold.
   * - H3
     - No bench reported harmonics; the 3rd at ss_cold was -39.9 dBm, above the -41.2 dBm that restricted
       bands commonly allow without a board filter.
     - degrades a figure (unreported)
     - tx prints the 2nd and 3rd harmonics at the antenna in dBc and dBm over the fundamental's cycles. At
       the 25 ps step the 3rd reads 0.2 dB low against a 5 ps run at ss_cold.
     - tx at every corner and at the supply and temperature ends.
     - Closed for the report. tx, extracted: the 3rd is -40.6 dBm at ss_cold and -39.9 dBm at ff_cold, the
       most over the five corners and their supply and temperature ends, so a board filter is still needed
       for the restricted bands. The 2nd reaches -22.0 dBm (-23.1 dBc) at ss, 1.98 V, -40 C. No row.
   * - H4
     - The model's IM3 was 1.5 dB better than a two-tone transient of the whole chain on transistors at
       ss_hot (-38.49 against -37.02 dBc), because the model took the VGA as linear.
     - degrades the model's agreement
     - The model bench drives the VGA alone at code 8 with a staircase of 0.1 to 2 times the stated input
       and fits its gain against the input amplitude (vga_k2, vga_k4), which the model applies before the
       code's gain. The fit is made on the gain of each level, so the small levels weigh as much as the
       large ones.
     - ``make im3-transistors CORNER=...`` at every corner, beside the model's im3 of the CI run.
     - Closed. make im3-transistors, extracted, against the model's im3 of the CI run: -42.66 against
       -42.11 dBc at tt, -39.59 against -39.93 at ss_cold, -38.30 against -37.50 at ss_hot, -44.23 against
       -42.66 at ff_hot and -40.24 against -41.20 at ff_cold, so the model is within 1.6 dB and on the
       pessimistic side at ss_hot. model_agreement holds within 0.09 dB.
   * - H5
     - Under mismatch at tt the output device's quiescent current had a sigma of 0.42 mA (7.5%, 50 samples
       of three seeds), the supply current's mean plus three sigma was 10.36 mA, and sample 1 of the CI
       run's ten drew 10.28 mA. supply_current judged only the nominal run.
     - breaks supply_current in production
     - The reference's core runs at eight times its current as eight copies of MP1, MP2, MN1, MN2 and R1,
       and its ptat and supply branches at four times as four copies, so nbias, pbias and MDONE's ratio
       are unchanged. Mbias_out and Mbias_sink are two 8/4 units each, Mpbias_diode and Mreplica_source 2
       and 22 units of 8/2, and the replica is two units at the output device's density, one on each side
       of it between dummies, with a cascode of two units.
     - The project's row supply_current_mismatch, tx.idd_ma at most 10 mA as mean plus three sigma over
       the ten samples at tt; 50 samples of seed 2 recorded beside it.
     - Open. tx, extracted, 50 samples of seed 2: sigma 0.273 mA at a mean of 9.33 mA (10.15 mA), none
       above 10 mA, against the 0.22 mA aim. Over the CI run's ten samples with every cell drawn the row
       reads 10.10 mA (sigma 0.248 mA at a mean of 9.36 mA) and is in ``signoff/pending``. The two replica units carry most of the rest, and more units raise the
       mean by more than they take off three sigma (doc/failures.md, output stage).
   * - H6
     - At fs and 85 C the balun mirror's output device left saturation at the crest, and a fixed offset
       moved the failure to the pair at sf, -40 C (H2).
     - degrades pout and im3 at sf and fs
     - A tracking offset on the balun output: an lvt sense finger with its gate at VDD less an lvt NMOS's
       gate-source voltage feeds a knee of four tail units, and only the current above the knee reaches a
       sink on the balun output through the load resistor. The mirror's halves are equal again. The
       offset is feed-forward and forms no loop, and it is switched off with EN_BAL.
     - ``make skew`` at sf and fs at both supply and temperature ends; balun_margin at the five corners.
     - Closed. See H2 and C2.
   * - H7
     - The model extrapolated or held its gain and clamped its input and drive outside the characterised
       ranges without a word (1.29 dBm at VDD = 2.5 V).
     - degrades the model's use
     - The model warns with the value and the range when VDD leaves vdd_low to vdd_high, or the input or
       the drive passes its characterised maximum. Note that it holds the gain at the nearer supply end
       rather than extrapolating it, as the warning says.
     - ``tests/test_model_range.py``: an Icarus testbench of the model with VDD, the input and the drive
       outside their ranges.
     - Closed. The test expects no warning while VDD ramps from 0 V with EN low, one at 2.5 V, one below
       1.62 V, one for the input and one for the drive, and fails on a missing or garbled parameter file.
       The logic and model benches print no warning.
   * - X1
     - A sigma from the CI run's ten samples reads up to 1.37 times the true one, so a design at a sigma
       of 4.5% would read about 10.1 mA on those ten and fail.
     - breaks the new row
     - Design aim of a supply current sigma of at most 0.22 mA over 50 samples of other seeds, recorded
       beside the row.
     - supply_current_mismatch on the CI run's samples; 50 samples of seed 2.
     - Open with H5. The aim is missed (0.273 mA).
   * - X2
     - The offset's sink and each added replica unit raise the mean, which no budget line carried, and
       the core's 1:1 bias mirrors of 4 um2 were left out of the levers.
     - breaks supply_current_mismatch, eats supply_current's margin
     - Budget lines for the replica units, the scaled reference and the offset in the datasheet's supply
       budget; the core's bias mirrors grown to 8/4 and 8/2 units.
     - supply_current and supply_current_mismatch together.
     - Closed for the budget. tx, extracted: 9.34 mA at tt with 5% margin kept (9.5 mA). The mismatch row
       is open (H5).
   * - X3
     - A straight tracking law would put 40 to 76 mV of offset at ss_hot, where the stretch row kept
       0.09 dB.
     - degrades pout_stretch
     - Offset with a knee, near zero wherever the lvt diode's gate-source voltage is above about 0.6 V;
       mirror ratio back to 1; the offset's sink and bias sit beside the tails, away from the gate track.
     - pout_stretch at ss_hot; ``make skew``.
     - Closed. tx, extracted: 0.01 dBm at ss_hot, after the drawn VGA's output wiring took 0.31 dB of gain
       at code 8; the offset is 0 there and 4 mV at tt (block run, schematic).
   * - X4
     - MN1 and MN2 grown in width against MDONE bring back the start-up failure at ff, 1.98 V, -40 C with
       high passives; grown in length they move the threshold coefficient of the compensation.
     - breaks start-up and the loop outside CI
     - The reference is scaled by copies of every device of its core, so W/L, MDONE's ratio and the gate
       voltages stay as they were.
     - ``make skew`` runs startup and loop at ff with high passives and ss with low passives, at both
       supply and temperature ends.
     - Closed for the start-up, with one figure withheld. make skew, extracted: seven crossings settle in
       52 to 78 ns with the loop at -6.58 to -7.32 dB. At ff, high passives, 1.98 V, -40 C both benches
       withhold their figures, because IB_OUT (6.77 uA) lies below its window, which the separate process
       and passives factors do not place at that crossing; the released reference gives 6.57 uA there.
       The kick node sits at 16 mV and IB_VGA at its expected value, so the core has started.
   * - X5
     - A single warning is spent while VDD ramps from 0 V with EN low, and a check before the parameter
       file is read finds every value out of range.
     - degrades the model's use (H7 unfixed)
     - Warnings on each entry into an out-of-range state, re-armed on return, only after the parameters
       are read and while BIAS_EN is high.
     - ``tests/test_model_range.py``.
     - Closed. See H7.
   * - W2
     - The benches' windows held the output device's current to 3.3 to 8.25 mA at every corner, so every
       transistor row at ff_hot would print nothing once the output bias rose with temperature.
     - breaks rows at ff_hot
     - Each window is 0.75 to 1.25 times an expected value at the run's own process, passives, supply and
       temperature (``benches/post/operating.py``); vswr holds its driven mean current to a window of its
       own.
     - Project tests of the windows with values just inside and outside both ends at two corners, and of
       the design's runs against their expected values; the planted faults.
     - Closed. Every bench prints its figures at every corner and supply and temperature end; the design's
       runs lie within 0.90 to 1.02 times their expected output current (tx) and 0.85 to 1.15 times under
       drive (vswr).
   * - W1
     - Drawn as single fingers, the VGA's unit devices and the reference's dummies would take the analog
       path from about 457 to about 1,000 extracted devices, about twice every bench's cost.
     - CI time, breaks the check
     - Every drawn cell is simulated from its flattened copy's extraction with identical fingers merged into
       one device with m and mult (``scripts/merged_netlist.py``), given to signoff by the cell's
       ``extracted`` key; dummies with every terminal on one net are left out and couplings below 0.5 fF
       go to ground at both ends. KLU stays.
     - tx and system at tt timed side by side with the tree in which only the core was drawn; the CI run.
     - Open. The 1,353 drawn transistor fingers are simulated as 158 transistors, as many as the
       schematics hold, and the check takes 37.5 CPU minutes. tx and system at tt still cost
       1.24 and 1.15 times the tree with only the core drawn, because the drawn cells' 470
       parasitic capacitors and the kit cells' extracted layouts add work at every time point, and signoff
       extracts every drawn cell again for each ``signoff sim`` (doc/failures.md, benches).
   * - W5
     - A decoupling drawn as a few very wide devices puts tens of ohm of gate poly in series with a
       decoupling designed for 2 ohm, which a capacitance-only extraction cannot see.
     - degrades pout on silicon, breaks the check
     - 200 fingers of 7/8 um with every gate strapped at both ends, and a damping resistor drawn as one wide
       n+ poly body; the decap's own row adds the gate poly's resistance computed from the drawn finger
       geometry (``benches/post/decap.py``).
     - ``signoff/incaster_decap.toml``, rows decap_capacitance and decap_series_resistance at the five
       corners.
     - Closed. decap, extracted: 89.3 to 91.1 pF and 1.69 to 2.48 ohm at the loop's resonance (611 MHz at
       tt), of which the gate poly adds about 0.02 ohm; the damping resistor is drawn 180 by 7.5 um, because
       at 12 by 0.5 um its contact heads would have added 2.5 to 5 ohm that no extraction sees
       (doc/failures.md, decap layout).

Crossed corners
---------------

Besides the five locked corners, the shortest bench of each block was run once outside CI at six
crossings that the specification's ranges allow: ss at 1.98 V and -40 C with high passives, ff at 1.62 V
and 85 C with low passives, ss at 1.62 V with low passives at both temperature ends, and ff at 1.98 V with
high passives at both temperature ends. The runs used a scratch configuration with these corners and
the project's benches, with the drawn core extracted. Only K1 failed, and it was mended. After the fix
every row held at every crossing.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Worst at the crossings
   * - incaster_iref
     - startup, loop
     - settling 41.1 ns; return ratio -6.59 dB (ss, 1.62 V, 85 C, low passives)
   * - incaster_vga
     - gain
     - range 16.95 dB, step error 0.187 dB
   * - incaster_core with incaster_match
     - tx, s22, vswr, kick
     - output power -1.19 dBm (ff, 1.62 V, 85 C, low passives); return loss 14.3 dB (same crossing);
       largest device voltage 1.78 V, and 1.86 V into VSWR 2 (ss, 1.98 V, -40 C, 100 ohm); balun margin
       27 mV (ff, 1.98 V, 85 C, high passives); ringing -211 dB or less
