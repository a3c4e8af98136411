# Design failures

Each entry gives what failed, its cause and the fix that was kept. Those under the blocks were found on the
schematic, and those under the layouts and the benches name the netlists they were found on.

## Output stage (incaster_core, incaster_match)

**MIM capacitors at half size.** The capacitors were multiplied with `mult`, which the kit's MIM subcircuit reads only for mismatch, so each came out at half its value. The multiplier is now `MF`, which xschem writes as `m`.

**Output current did not track the replica.** A single 3 um replica finger against a 150 um output device gave 5.43 to 7.39 mA over the corners, because the kit's threshold shift depends on the total width. The output device and its cascode are now 50 copies of the replica unit, and the bias mirrors are built from 4/1 units (since grown for matching, below), which gives 5.15 to 5.88 mA.

**Output power short with 0.4 mA a side in the balun.** The first balun gave -4.6 dBm at tt. The node impedance is (R + 1/gm of the PMOS)/2, so the mirror's 1/gm costs bandwidth without adding gain, and the output device's gate (about 0.19 pF) dominates the node. The balun now runs 0.7 mA a side with less degeneration, and the coupling capacitor is 3.6 pF.

**Termination switch too small.** At 40 um the PMOS switch had 93 ohm on resistance, its drain swung 0.16 V around VDD, and its gate oxide saw 2.14 V at ff_cold. It is now 240 um wide with a longer resistor.

**Termination switch gate oxide at 2.007 V.** With its gate at VSS and its drain riding the RF ripple just above a 1.98 V supply, the widened switch still exceeded 1.98 V at ff_cold. Its gate is now pulled down to a tap of about 0.2 V on the cascode gate divider, which costs about 2 ohm of on resistance.

**Cascode gate too low.** At about 0.8 VDD the output device kept only about 40 mV of saturation margin at the current crest at ss_hot. The cascode gate now sits at about 0.92 VDD, which also lowers the cascode's drain-source stress at ff_cold.

**Slow or inaccurate output bias mirror.** A large 8/1 PMOS mirror took about 40 ns to charge from 20 uA and delayed wake-up, and short lvt units ran the replica 13% high from channel-length modulation. The mirror is now pfet_01v8 units of 4/1, since grown to 8/2 at the same current density for matching.

**Self-biased cascode detuned the match.** The first cut of the self-biased cascode (a standard-threshold cascode with k of about 0.3 and the old C1, C2 and termination) lost 1.2 dB of output power at ss_hot and brought the return loss down to 10.4 dB, because the divider put about 0.17 pF on the drain. The cascode is now lvt, C1 and C2 are about 16% smaller, and the termination resistor is 12 um long (about 1.05 kohm).

**Output current rises at ff with the lvt cascode.** The lvt cascode and the higher gate lift the output device's drain to about 1.4 V DC, while the replica's cascode runs in triode and holds the replica near 0.6 V. Short-channel effects at L = 0.15 um then raise the output current from 6.59 to 7.15 mA at ff_hot and from 5.46 to 5.57 mA at tt. It is kept, because the supply current at tt is 8.9 mA.

**Balun mirror margin at ff_hot.** With equal diode and output halves the mirror's output device kept only 3.5 mV of saturation margin at the crest at ff_hot. The output half is now 16 of the diode's 20 fingers, so the load resistor carries the difference and the balun output sits below the diode node. The margin is now 39 mV on the extracted core at ff_hot and 1.98 V, short of the 50 mV aim, paid from the pair's margin at ss_cold (0.11 V). The offset sink of the next entries later replaced the ratio, and the two halves are again 20 fingers each. The mirror now keeps 0.113 V at ff_hot (tx, extracted).

**Margins read from device probes.** Once the core is simulated from its extracted layout its devices are renumbered, so tx could no longer read vdsat from the core's devices. Every margin and stress figure is now computed from node voltages, with vdsat from kit probe devices in the bench that copy their counterparts' terminal voltages. These differ from the internal @m figures by about 8 mV, because @m vds is taken inside the nrd and nrs resistances.

**Balun margin at the skewed process corners.** At fs and 85 C the mirror's output device left saturation at the crest (-37 mV at 1.62 V, -26 mV at 1.98 V), while at sf and -40 C the pair kept only 16 mV (tx, extracted core, make skew). A sink of eight tail units (160 uA) on the balun output lowered the output's DC level by 37 mV at sf, -40 C and by 49 mV at fs, 85 C. The mirror at fs, 85 C then kept about 20 mV, but the pair at sf, -40 C left saturation by about 20 mV and lost 0.38 dB of output power there, and the output power at ss_hot fell from -0.51 to -0.75 dBm. A narrower pair (10 or 8 fingers in place of 14) lowered its tail by 19 to 31 mV, but cost more output power again. The cause is that the balun output sits at VDD less the lvt diode's gate-source voltage, which spans 0.47 V at fs, 85 C to 0.83 V at sf, -40 C. The mirror needs the output lower where that voltage is small, and the pair needs it higher where it is large, so a fixed offset moves the failure from one corner to the other. The offset would have to follow the diode's gate-source voltage, from about 0 at sf, -40 C to about 130 mV at fs, 85 C. The pair's own gate-source voltage is 0.84 V at both corners, so the offset is now taken from the difference between an NMOS and an lvt gate-source voltage. An lvt sense device of one mirror finger (4/0.35) has its gate at VDD less the gate-source voltage of an lvt NMOS (3.5/1 at 20 uA, about 0.8 V), and four tail units (80 uA) take its current. Only the sense current above them reaches a 1/0.5 diode, which sixteen copies mirror into the balun output, so the output falls by half the sink current times Rload where the lvt threshold is low. The sink takes 15 uA at tt (4 mV of offset), none at ss_hot or sf, -40 C, and 430 uA at fs, 1.62 V, 85 C (0.13 V), in a block run on the schematic. The mirror's output half is back to 20 fingers. The new devices form no loop, so they need no start-up of their own. make skew on the extracted core gives at least 54 mV on the pair (sf, 1.62 V, -40 C) and 62 mV on the mirror (fs, 1.62 V, 85 C), and at least -0.22 dBm of output power.

**Soft knee of a degenerated sense device.** The first cut of the offset drove the lvt sense device through a poly resistor from VDD, with its gate at VDD less a standard NMOS's gate-source voltage (4/1 at 20 uA, about 0.94 V), and mirrored its current into the balun output. Its knee was too soft, with 74 mV of offset at tt, 30 mV at sf, -40 C and only 91 mV at fs, 1.62 V, 85 C (block run, schematic). With an lvt reference of 8 or 16 um the offset was still 78 to 89 mV at tt against 129 to 141 mV at fs, 1.62 V, 85 C. The sense current is now compared with four tail units, and nothing reaches the sink below the knee.

**Offset devices lengthened the gate track.** Drawn between the mirror and the output stage, the offset devices lengthened the gate track by about 57 um. The extraction put 15.5 fF more on the gate, 17 fF more on the balun output and 12 fF more on the mirror node, and the output power at ss_hot fell to -0.013 dBm against 0.091 dBm before (tx, extracted), below the stretch row. The sink and its bias now sit left of the pair, beside the tails, and only the sense device and its switch sit beside the mirror. The output power at ss_hot is now 0.150 dBm.

**Power-down current through the offset sink.** The first drawn offset raised the power-down current at ff_hot to 14.4 uA (pdn, extracted). With its gate pulled to VDD the lvt sense device still leaks 0.78 uA at ff_hot across 1.4 V of drain-source voltage, and the diode and sink multiplied that by fifteen. A series NMOS switch at the sense drain (1 um, 4 um, and 4 um lvt) cut the offset at fs, 1.62 V, 85 C to 0.1 to 27 mV, because the sense drain must stay below its gate plus the lvt threshold (about 1.2 V there) while the diode alone needs about 1.0 V (block run, schematic). The switch is now a 16/0.15 PMOS at the sense source, which moves the knee by about 10 mV, and the sink went from 14 to 16 fingers to keep the offset. The switch's own leakage of about 8 nA, multiplied by the sink, still gave 0.751 uA, so a pull-down holds the sink's gate at VSS in power-down. The power-down current is now 0.575 uA against 0.566 uA before the offset (pdn, extracted).

**Balun margin at ff, 1.62 V, 85 C.** With low passives the reference current runs high, so the four knee units took most of the sense current at ff, 1.62 V, 85 C. The mirror kept 36.5 mV there against 41.0 mV before the offset (tx, extracted), short of the 50 mV aim. The offset's NMOS reference was narrowed from 4 to 3.5 um, which gives 48.2 mV there and 4 mV of offset at tt. The aim is still missed by 1.8 mV at that point.

**Cascode stress into VSWR 3.** At ss, 1.98 V and -40 C the cascode's drain-source voltage reached 2.009 V into 69 - j65 ohm (reflection 0.5 at 315 degrees) and 1.980 V into 150 ohm (vswr, extracted core). With the output bias's cold current lowered to the compensated 0.82 times (the replica source at 9 units in place of 11) it fell to 1.940 V. A larger k, with Ccascode at 16 by 16 um in place of 18 by 18, gave 1.921 V on its own, but it lowered the output power at ss_hot from -0.51 to -0.74 dBm. k is kept. The cascode gate now sits at about 0.99 VDD in place of 0.95 VDD, with the divider switch 8 um wide and the top resistor 2 um wide, which moves about 60 mV of the crest from the cascode to the output device. The cascode then reaches 1.948 V at ss, 1.98 V, -40 C, and the output power at ss_hot rises from -0.51 to -0.40 dBm.

**Replica and bias mirrors under mismatch.** Over 50 mismatch samples at tt the ratio of the output device's current to IB_OUT spread with a sigma of 6.6%, and the output device's current with 9.9% (seed 3, an operating point of the quiet transmit path outside the project's benches, core from its schematic). The 4/1 bias mirrors grown to 8/2 at the same current density left 6.0%, and with the replica's own mismatch removed the ratio spread by only 1.3% (seed 2), so the single 3 um replica finger carried nearly all of it. Two replica units gave 4.5% and four units 3.4%. Each unit costs 110 uA, so four units together with the reference's added 180 uA would have taken tx's supply current at tt to about 9.45 mA, at the 9.5 mA budget, and would have raised its mean plus three sigma rather than lowered it. The replica is now two units, one on each side of the output device between dummies, with a cascode of two units, Mbias_out and Mbias_sink are two 8/4 units each, and Mpbias_diode and Mreplica_source are 2 and 22 units of 8/2.

**Replica cascode left at one unit.** With four replica units under the old single cascode unit, the cascode ran deeper in triode, the replica's drain fell from 0.79 to 0.60 V, and the output device's current rose 9% at tt, because the short replica then needs more gate voltage for its current. The cascode has as many units as the replica.

**Supply current spread above its design target.** The aim was a supply current sigma of about 0.22 mA over 50 samples at a mean of about 9.1 mA. The attempts below are each a quiet operating point of the transmit path over 50 samples at tt (seed 3, core from its schematic unless marked extracted); the reference column is the scale of its core and of its ptat and supply branches in current, and the scaled references before the kept one are the first cut described under Reference.

| Replica units | Core bias mirrors | Reference | Output current sigma | Supply current mean | Supply current sigma |
|---|---|---|---|---|---|
| 1 | 4/1 | 1, 1 | 9.9% | 8.79 mA | 0.66 mA |
| 1 | 8/2 | 1, 1 | 9.4% | 8.85 mA | 0.64 mA |
| 2 | 8/2 | 1, 1 | 8.1% | 8.92 mA | 0.58 mA |
| 4 | 8/2 | 1, 1 | 7.3% | 9.10 mA | 0.55 mA |
| 4 | 8/2 | 4, 1 | 5.7% | 9.01 mA | 0.39 mA |
| 4 | 8/2 | 4, 2 | 5.3% | 9.13 mA | 0.37 mA |
| 4 | 8/2 | 8, 4 | 4.7% | 9.18 mA | 0.32 mA |
| 3 | 8/2 | 8, 4 | 5.1% | 9.08 mA | 0.33 mA |
| 3 | 16/4 and 8/2 | 8, 4 | 4.9% | 9.12 mA | 0.32 mA |
| 2 | 16/4 and 8/2 | 8, 4 | 5.5% | 9.03 mA | 0.36 mA |
| 2, extracted, kept | two 8/4 and 8/2 | 8, 4 | 4.5% | 8.87 mA | 0.28 mA |

Over 50 samples of seed 2 the kept design gives tx a supply current sigma of 0.27 mA at a mean of 9.26 mA (mean plus three sigma 10.08 mA, largest sample 10.03 mA), and over the CI run's ten samples 0.32 mA at 9.31 mA, so supply_current_mismatch reads 10.27 mA and fails (tx, extracted core). The same circuit with the output bias mirrors still between the balun and the output device, whose extraction orders the devices differently and so draws other samples, gave 0.30 mA at 9.24 mA over seed 2 and 0.15 mA at 9.32 mA (9.79 mA) over the CI run's ten. At a true sigma near 0.27 mA a ten-sample mean plus three sigma falls between about 9.8 and 10.4 mA in 95% of draws, so the row is not held by this design. With the replica's mismatch removed the same bench's supply current sigma fell from 0.35 to 0.22 mA (seed 2), so the rest of the spread is the replica's, and each further unit raises the mean by more than it takes off three sigma. The chip's own current without the output device spreads by about 0.09 mA (the VGA and the balun), which sets a floor under the supply current's sigma.

With the balun's offset added and the core simulated from its merged extraction, over 50 samples of seed 2 the supply current has a sigma of 0.274 mA at a mean of 9.33 mA (mean plus three sigma 10.15 mA, largest sample 9.86 mA, none above 10 mA), and over the CI run's ten samples 0.340 mA at 9.53 mA, which reads 10.55 mA, with one sample at 10.13 mA (tx, extracted core, `signoff sim` at tt). The merged extraction draws one mismatch sample for each merged device, so these samples differ from the finger-by-finger ones (0.251 mA at 9.36 mA over seed 2, 10.34 mA over the CI run's ten), at the same spread within the scatter of 50 samples. The offset sink adds little to the spread, because it is near zero at tt. The row supply_current_mismatch is therefore unmet after the attempts in the table above (more replica units, larger core bias mirrors, a scaled reference, and their combinations), and stands in `signoff/pending` with this figure. With every cell drawn and simulated from its extraction, 50 samples of seed 2 give 0.273 mA at 9.33 mA (10.15 mA, largest sample 9.91 mA), and the CI run's ten 0.248 mA at 9.36 mA, which reads 10.10 mA.

**Wake-up slower with the larger mirrors.** The grown output bias mirrors put about seven times the old gate area on PBIAS (2 and 22 units of 8/2 against 2 and 11 of 4/1) and sixteen times on IB_OUT, both charged from about 20 uA when PA_EN rose, so the wake-up time rose from 597 to 663 ns at tt, 647 to 728 ns at ss_cold, 613 to 663 ns at ss_hot, 557 to 614 ns at ff_hot and 597 to 708 ns at ff_cold (system, extracted core). At ss_cold the output then came within 1 dB about 28 ns after READY, and the model bench's settling runs at ss_cold and ff_cold ended before the output had settled. The pull-down of IB_OUT and the pull-up of PBIAS were moved to EN_BAL, so that both nodes settled with the balun two cycles before PA_EN, and only the replica's gate, held at VSS by its pull-down until PA_EN, is released at PA_EN. That pull-down is now 4 um wide, because it sinks the replica source's 220 uA while PA_EN is low and must keep the output device's gate within about 40 mV of VSS. The wake-up at ss_cold was then 642.6 ns and the model bench's core settling 148.6 ns there (system and model by `signoff sim`, extracted core).

**READY before the settled output at 1.98 V and -40 C.** At ss with high passives, 1.98 V and -40 C, READY rose 38.2 ns before the output came within 1 dB of its final level (700.6 against 738.8 ns, the output 2.75 dB low at READY; system by `signoff sim`, every cell extracted). PBIAS was released at VGA_EN and slewed down from VDD on IB_OUT alone, which is least at high supply and cold, so 82 ns after PA_EN it still sat at 0.85 V against its final 0.68 V. The balun's turn-on step at VGA_EN had meanwhile pulled the output device's gate to -0.25 V through the coupling capacitor, and the gate began to charge through Rgate only once PBIAS arrived (node voltages from a copy of the same system deck with more nodes saved). The system bench ran at the five corners alone, where the output settled 50 ns or more before READY, and the move of PBIAS's pull-up to EN_BAL had been run at ss_cold only. The system bench now prints READY's time less the output's 1 dB settling (ready_margin_ns), held at zero or more at the five corners and at this crossing by rows of the project's own.

The first repair gave the core an enable of its own for the output bias, with its own inverter, so that the pull-down of IB_OUT and the pull-up of PBIAS followed BIAS_EN. The output then settled 74.3 to 168.3 ns before READY at the ten crossings that were run (all but ff at 1.98 V), but the redrawn core's extraction listed its devices in another order, so the ten fixed-seed samples drew other mismatch: supply_current_mismatch read 10.46 mA against 10.10 mA, and tx's output power at tt read 1.18 against 1.19 dBm. That repair was left out. The balun's enable now takes BIAS_EN in `spice/incaster_path.spice`, so the balun and the output bias mirrors start with the reference. At the same crossing PBIAS then comes within 10 mV of its final value about 80 ns before PA_EN, and the output device's gate sits at 13 mV when PA_EN rises, because the balun's turn-on step has long decayed (the copy of the system deck with more nodes saved). The core's drawing and every bench with static enables are unchanged. The output now rises from a gate at VSS with the coupling capacitor's time constant, about 43 ns at ss with high passives.

| Crossing, passives of the process corner | Output within 1 dB | READY after it | Output at READY |
|---|---|---|---|
| ss, 1.98 V, -40 C, before the repair | 738.8 ns | -38.2 ns | -2.75 dB |
| ss, 1.98 V, -40 C | 613.1 ns | 87.4 ns | -0.13 dB |
| ss, 1.62 V, -40 C (ss_cold) | 603.3 ns | 97.3 ns | -0.09 dB |
| ss, 1.98 V, 85 C | 590.2 ns | 110.4 ns | -0.07 dB |
| ss, 1.62 V, 85 C (ss_hot) | 579.2 ns | 121.4 ns | -0.05 dB |
| tt, 1.98 V, -40 C | 579.2 ns | 121.3 ns | -0.03 dB |
| tt, 1.62 V, -40 C | 573.8 ns | 126.8 ns | -0.02 dB |
| tt, 1.98 V, 85 C | 560.7 ns | 139.9 ns | -0.02 dB |
| tt, 1.62 V, 85 C | 553.0 ns | 147.6 ns | -0.01 dB |
| ff, 1.98 V, -40 C (ff_cold) | 549.7 ns | 150.8 ns | -0.01 dB |
| ff, 1.62 V, -40 C | 545.4 ns | 155.2 ns | 0.00 dB |
| ff, 1.98 V, 85 C (ff_hot) | 534.4 ns | 166.1 ns | 0.00 dB |
| ff, 1.62 V, 85 C | 529.0 ns | 171.6 ns | 0.00 dB |
| ff with high passives, 1.98 V, -40 C, before the repair | 808.7 ns | -108.2 ns | -21.89 dB |
| ff with high passives, 1.98 V, -40 C | 624.0 ns | 76.5 ns | -0.18 dB |

Each row is one system run by `signoff sim` (every cell extracted), times from the EN edge, with READY at 700.5 to 700.6 ns throughout. The two rows before the repair are runs of the tree before it on the same bench. The last crossing, which no row binds, was run from `benches/incaster_skew.toml`. The same file's sf and fs points (1.62 V with high passives and 1.98 V with low passives, -40 and 85 C) give 88.6 to 173.8 ns, the other crossed-passives points 90.7 to 180.4 ns, and five mismatch samples at ss, 1.98 V, -40 C give 79.8 to 91.8 ns (system by `signoff sim`, every cell extracted).

## Reference (incaster_iref)

**Slow settling.** Mirrors of W = 20, L = 2 put about 2.7 pF on the PMOS bias line, and a weak start-up device could not pull it down quickly, so the outputs took 130 to 220 ns to settle. The mirrors are now 10/1 and the start-up device 1/0.5, which settles in 32 to 42 ns.

**Transient stall on disable.** When EN fell, the gate coupling of the K device pulled the resistor's top about 0.1 V below VSS, and the diffusion resistor's junction model held the time step near 1 ps, so a 1.6 us run made no progress. A clamp on that node and a slower bias pull-down keep the dip to 11 to 23 mV.

**Operating point at zero current.** The start-up acted only on the rising edge of EN, so with EN high from the start the operating point could settle in the zero-current state, and once, with a second copy of the chip in the s22 bench, it did. The bench's bias window caught it and printed no return loss. A 0.42/8 PMOS now holds the start-up node up while the core is off, about 1 uA when enabled, so the only DC solution is the running one and a collapsed core restarts.

**Start-up device left on at the crossed corners.** At ff with 1.98 V, -40 C and high resistors and capacitors the start-up keeper's 1 uA was more than the 1 um MDONE could sink, so the kick node sat at 0.68 V and MKICK fed about 0.9 uA into pbias. The loop's return ratio then peaked at +12.6 dB near 89 MHz and the reference currents still moved by 2 uA after 400 ns. At ss with 1.98 V and -40 C it peaked at -2.3 dB. MDONE is now 4 um wide, which holds the kick node under 20 mV at every corner and crossing, and the loop stays between -6.6 and -7.3 dB with no peaking. The row bias_loop_supply now runs the loop at both supply ends of every corner.

**Compensation branch of long devices had too little slope.** A Widlar branch driven from nbias, with an L = 1 device and high-resistance poly in its source, moved IB_OUT only from 0.94 to 1.05 times the reference's own temperature shape over -40 to 85 C, because with equal lengths the thresholds cancel and the slope is only the ratio of the two resistors' coefficients. The branch device is now L = 0.25, whose threshold falls less with temperature than that of MN1. At L = 0.15 and 0.18 the slope was larger but the branch ran at 0.7 to 0.8 of its typical current at ss, so those lengths were dropped.

**Compensation branch followed the supply.** The L = 0.25 device's drain-induced barrier lowering raised the branch current 12% from 1.62 to 1.98 V at tt and -40 C, against 6% for the old output, so the output device's current rose 24% over the supply range instead of 19%, and the 1.62 V points (ss_hot among them) fell further. A supply branch of about 4 uA through 320 squares of poly is now taken out of the branch's diode, so IB_OUT falls with the supply and offsets the rise of the core's mirrors.

**Scratch operating points read high.** Operating-point sweeps run outside signoff, without its start-up file (`ngbehavior=hsa`), put the compensated output device at 5.61 mA at tt where the tx bench read 5.28 mA, and gave a steeper temperature slope. The old circuit differed by only 0.8%. Sweeps now run with the same start-up file as the benches, and the output mirror was resized from their figures.

**Output power at ss_hot short of 0 dBm on the compensated bias alone.** With the compensated bias on the first release's core the output power at ss, 1.62 V, 85 C rose from -0.51 to -0.01 dBm (tx, extracted core, output device at 6.69 mA), and there it follows the output current only weakly: a trial with the output mirror 10% wider gave 7.28 mA and 0.10 dBm. More hot current would need a higher level, which the output_current row bounds at tt, or a steeper slope, which this branch reaches only by lowering the cold current further (3.1 mA at ss, 1.98 V, -40 C). The row was met once the cascode gate was raised to about 0.99 VDD (section Output stage), which gives 0.09 dBm there.

**Output current spread under mismatch.** The compensated output takes the supply branch away from the branch current, about 4 of 9 uA at tt, so a mismatch of MW against MN1 is amplified about twice. With MW at W = 16 in 4 fingers the output device's current spread over the ten mismatch samples at tt with a sigma of 0.79 mA against 0.57 mA before, and one sample ran at 7.14 mA, 28% above the design value, where tx withholds its figures, so pout_mismatch was not measured. MW is now 64 um in 16 fingers with RW at 36 squares, which keeps the temperature slope and cuts IB_OUT's sigma at tt from 1.66 to 1.10 uA and the output current's from 0.79 to 0.53 mA (5.05 to 6.75 mA over the samples, tx with ten samples).

**Reference core of 4 um2 under mismatch.** Over 50 samples at tt IB_OUT spread with a sigma of 6.1% and IB_VGA with 4.5% (seed 3, the operating point above). MN1 and MN2 at twice the width and length cut IB_VGA's spread only to 4.0%, and they moved MN1's gate-source voltage, so the compensation branch fell and IB_OUT with it, from 19.5 to 13.1 uA. MP1 and MP2 at 20/2 cut it to 3.0%, but their length against MVGA's raised IB_VGA to 25 uA. The core now runs at eight times its current, 80 uA a side, as eight copies each of MP1, MP2, MN1, MN2 and R1, so nbias and pbias keep their voltages and MW, MDONE and the mirrors see their old gates, at a cost of 140 uA. The ptat branch (MW, RW, MPW) and the supply branch (MSD, MSK, RS, MSW) run at four times their current as four copies, about 40 uA more, and MOUT is 37.3 um for 5.5 mA at tt. IB_OUT's sigma fell to 2.6% and IB_VGA's to 2.2% (seed 2). Of IB_OUT's 2.6%, MOUT against MPW carries about 1.8%, MP1 and MP2 1.4%, MN1 and MN2 1.4% and MW 0.7% (each found by removing that pair's mismatch). MOUT and MPW at L = 2 cut IB_OUT's sigma to 2.2%, but the longer diode moved MW's drain and raised the cold output current by about 1% (ss_cold, ff_cold) while lowering the hot one, so L stays 1.

**Scaled reference moved the corners.** The first cut of the scaled reference drew the copies as single wide devices (MP1 80 um in 8 fingers) and R1 8 um wide. ngspice bins a device by its total width and the diffusion resistor's corners follow its width, so IB_VGA fell 8% at ss_cold and IB_OUT rose 11% at ff_cold against the old reference. Copies with mult keep the old bins and bodies. The supply branch switch MSW, left at one copy, then carried four times its old current, and its larger drop in series with RS raised IB_OUT by 1.6% at tt and 3.1% at ff_cold, and it is now four copies as well. IB_VGA then equals the old reference's at the five corners and IB_OUT lies within 0.3% of it.

**Output reference below its window at ff, high passives, 1.98 V, -40 C.** make skew runs startup and loop at ff with high passives and ss with low passives at both supply and temperature ends. At ff with high passives, 1.98 V and -40 C both benches withhold their figures, because IB_OUT is 6.38 uA against a window of 7.01 to 11.68 uA (startup, loop and a scratch operating point agree). The kick node sits at 16 mV and IB_VGA at 15.6 uA, its expected value, so the core has started and only the compensated branch is low: at the cold, high-supply end the supply branch takes most of MW's current, and the high passives lower MW's current further. The released reference gives 6.57 uA there and is withheld in the same way, so the expected value's separate process and passives factors do not reach this crossing. The other seven crossings settle in 43 to 62 ns with the loop between -7.28 and -6.59 dB.

**Supply resistor in segments refused by the extraction check.** The first drawing folded each of the four RS copies into eight segments, with the bodies shortened by 1.17 squares for every added head (about 300 ohm at tt), so that each copy kept its resistance. signoff accepts the project's extraction only where its sizes match the schematic, and it refused RS at L = 311.8 against 320. Each copy is now one 320 um body between two heads, lying along the row above the tracks, which keeps both the schematic's value and its size.

**Rule errors of the first drawing.** The mirror's four drain columns came within the metal 3 spacing of the next device's stubs, so the next device now starts 1.6 um further right, and the supply pair's two columns 0.8 um. MOUT's 18.65 um fingers put the source and drain levels, a quarter of the width from the middle, off the 5 nm grid, and the via pads lost their enclosure. The levels of the interleaved drain procedure are now snapped to the grid. The top heads of the 42.5 um n+ diffusion segments lay more than 15 um from a substrate tap (LU.2), so a tap runs above the heads as well as below.

**Start-up slower with the extracted bias lines.** The extraction puts 0.21 pF on nbias and 0.17 pF on pbias, 54 fF of it between the two, where the schematic estimated 3 and 10 fF. With the first placement the outputs settled in 64.5 ns at tt and 90.0 ns at ss_cold against 49.9 and 68.8 ns on the schematic (startup). The supply pair and the start-up devices now sit left of the mirror and the kick sink and bias pull-downs between the mirror and the array, which shortens the bias tracks, and the outputs settle in 61.2 ns at tt, 83.3 ns at ss_cold and 50.6 ns at ff_cold (47.7 ns on the schematic). The same run at tt without the reference's extracted capacitors settles in 46.2 ns. The row bias_startup (at most 250 ns) keeps its margin.

**Extracted outputs move at the process corners.** The merged extraction simulates each drawn finger at its own width with m, while the schematic's multi-finger devices (MN2 W = 32 with nf = 8, MW W = 64 with nf = 16, MVGA and MBAL W = 20 and MOUT W = 37.3 with nf = 2) take the model bin of their total width. A W = 32, nf = 8 nfet and eight 4 um fingers at the same bias agree at tt and differ by 1.6% at ss_cold and 1.4% at ff_cold, while the diffusion and poly resistors agree exactly. Against the schematic, IB_VGA moves by -0.2% at tt, -1.7% at ss_cold, -1.3% at ss_hot, +0.9% at ff_hot and +1.2% at ff_cold, and IB_OUT by -0.5, -3.4, -2.3, +2.2 and +4.5% (iref bench). The extracted netlist with the five devices written back in the schematic's shapes gives the schematic's currents within 1.0%. On tx at ss_hot the output power falls from 0.226 to 0.157 dBm at 1.62 V and 85 C and from 1.729 to 1.560 dBm at -40 C. The figures are those of the drawn fingers, as for the core, and the schematic keeps its sizes.

**Output current above its window at a skewed corner.** With the reference drawn, `make skew` withholds tx at sf, 1.98 V, -40 C, because the output device's quiescent current, 5.30 mA, lies above its window of 3.12 to 5.20 mA. The extracted mirrors simulate each finger at its own width, which moves IB_OUT by up to 4.5% at the cold fast corners against the schematic, and the window's separate process and passives factors do not follow that at this crossing. With only the core drawn the same point gave 1.96 dBm. The window is kept, and the point stays withheld in the README's table of the skewed corners.

## VGA (incaster_vga)

**Poly resistors sized for the wrong sheet resistance.** res_high_po is about 325 ohm/sq of body plus about 300 ohm of heads in this kit, not 2 kohm/sq. The first cut put the pair drains at 0.19 V with the pair in triode, and code 8 at -16.7 dB. The resistors were resized.

**Narrow fingers fell outside their model bin.** ngspice picks the bin by the total width but evaluates the device at W/nf, so narrow fingers failed (a negative saturation velocity at 6.72 um with nf = 16, and up to 30 times the current per finger at L = 0.8 um). The 0.42 um cascode fingers are separate instances per group, and nf is kept only where every finger is at least 7 um wide.

**Code-dependent cascode output conductance.** At L = 0.15 um the steering cascodes gave a range of 18.2 dB and steps up to 2.63 dB. They are now L = 0.8 um, with a worst step error of 0.19 dB.

**Leaking gain-line inverters.** The pfet_01v8 at L = 0.15 um leaked 37 nA each at ff_hot, 0.30 uA in power-down. They are now L = 0.35 um, about 3 nA.

**Slow input bias.** With 0.4 pF and 15 kohm coupling, the gate common mode took about 112 ns to reach 1% at ss. The coupling is now 0.3 pF and 8 kohm, 91 ns or less.

**Tail mirror at L = 0.25 um.** It was tried for a faster bias node, but the tail current fell at ff_cold and the output common mode rose to 1.71 V, so the tail went back to L = 0.3 um.

**No room under the input bias.** nfet_01v8 at L = 0.15 um has a threshold of about 0.7 V, which leaves the tails no headroom under a 1.0 V gate bias. The pair and the cascodes are nfet_01v8_lvt.

**Latch-up distance in the first cascode arrays.** The first drawing tied the arrays' substrate only through a ring around each array, and Magic's full rules reported 256 places where an n-diffusion lay more than 15 um from a p-tap (LU.2). Every row of units now has a tap strip above it, joined to the ring in li.

**Coupling capacitors' vias across their neighbours' tracks.** The input MIMs' via4 squares (1.6 um) sat on 0.6 um tracks and shorted INN to IB and gate_p to gate_n in the first extraction. The tracks of INP, INN, gate_p and gate_n are 1.8 um wide, as the core's capacitor tracks are.

**Output pole of the first drawn arrays.** The first arrays drew every cascode finger as a separate unit with its own diffusion, in rows of 31 that mixed own and cross units, with the output, drain and dummy tracks of each row 0.46 um apart. The extraction put 224 fF of wiring on OUTP and 271 fF on OUTN against the schematic's 10 fF estimate, and the chain's gain at code 8 fell from 2.76 to -1.00 dB at tt (gain bench, VGA extracted, against the schematic with its estimates removed). The steps below each kept what the one before gained, with the chain's gain at code 8 (gain bench at tt, the VGA from its merged extraction) and the wiring on OUTP.

| Change | OUTP wiring | Gain at code 8 |
|---|---|---|
| first drawing | 224 fF | -1.00 dB |
| cross units in rows of their own, so that each output's tracks run along seven rows, not fourteen, and the dummies tied to the tap strips in place of a VSS track | 140 fF | 0.61 dB |
| the two outputs' spines and m4 tracks kept apart, neighbouring units facing drain to drain | 108 fF | 1.21 dB |
| the units of a row sharing their stripes, as one run of fingers with separate gates, which also halves the drain junctions | 83 fF | 1.78 dB |
| source and drain tracks 1.4 um apart, rows 1.4 um apart, the m4 tracks of both halves of the drains, the inputs and the sources kept apart | 82 fF | 1.98 dB |
| gate spines outside the arrays, output and drain spines between them with each drain spine between its array's two output spines | 80 fF | 2.04 dB |
| input bias resistors beside the pair, which shortens the gate tracks | 80 fF | 2.19 dB |
| the sources' m4 tracks back at the usual spacing, which shortens every stub that crosses the stack | 80 fF | 2.27 dB |
| the gate, output and drain tracks at the bottom of the track stack, nearest the devices | 79 fF | 2.45 dB |

These attempts were not kept: the output spines of both arrays side by side between them (1.96 dB, 8.9 fF from OUTP to OUTN), the gate tracks 0.57 um further from the units (2.04 dB, no change), the input nets' tracks on top of the stack under the capacitors (2.04 dB against 2.19 dB, because the pair's gate stubs then crossed the whole stack), only the outputs' m4 tracks kept apart (2.14 dB), only the outputs' and drains' (2.18 dB), and a clearance of 1.0 um in place of 1.5 um (2.26 dB). With the units sharing their stripes, taking the outputs' extracted capacitors out of a scratch copy of the merged netlist raised code 8 from 1.78 to 2.58 dB, and at 2.04 dB taking the gates' out raised it to 2.93 dB, so the output and input wiring were the cost, and the input wiring led to the last step. At 2.27 dB tx's output power was 1.04 dBm at tt and -0.09 dBm at ss_hot, so pout_stretch missed 0 dBm there. The kept drawing gives 0.31 dB less than the schematic at code 8 (2.45 against 2.76 dB), and tx's output power falls from 1.45 to 1.18 dBm at tt and from 0.33 to 0.06 dBm at ss_hot, where pout_stretch keeps 0.06 dB (gain and tx, the VGA from its merged extraction against its schematic without the wire estimates).

**VGA fault refused by the merged extraction.** The first planted fault drew group 8's cross units onto their own side's output track. With the VGA's own configuration simulating the merged extraction (its `extracted` key), signoff refused the faulted drawing at every corner with 'not an extraction of this cell: nets wired differently', and the fault counted as not caught. The VGA's own configuration now simulates signoff's own extraction of the drawing, under which that fault gave a range of 9.3 dB at every corner, while the models configuration keeps the merged extraction for its cost. Once the units of a row shared their stripes, a row could no longer hold units with two drain nets, so the kept fault joins group 8's cross units to the group's own gate line instead (9.5 to 9.7 dB at every corner).

**Core current window in the VGA bench.** The VGA's bench first held the core load's own current to the core bench's window, and withheld its figures at ff_hot (2.41 mA against at most 2.15 mA) and ff_cold, because the VGA's outputs sit higher than the core bench's VDD less 0.4 V. The bench now holds the load's output device current and the VGA's own current to their windows.

## Core layout (layout/incaster_core.tcl)

**Generated poly resistors were not extracted.** The kit's fixed-width high-resistance poly generators drew a body that this Magic release extracted as a plain node, with no device. The resistors are now drawn from xhrpoly bodies with 2.16 um xpc heads, which extract as res_high_po. The extractor adds 0.16 um to each body, so each body is drawn that much shorter.

**Degeneration resistor below the minimum length.** At W = 2, L = 0.4 the drawn body is 0.24 um, under the 0.35 um minimum of the poly resistor rules. The schematic and layout now use W = 4, L = 0.8, the same number of squares.

**Folded resistor short by 7 um.** The 71 um divider resistor, drawn as eight segments, extracted at 64 um, because Tcl divided 71 by 8 as integers. LVS reported the size, and the division is now in floating point.

**Vias too wide for single-finger devices.** A single finger has its source and drain stripes 0.44 um apart, so 0.32 um square via pads broke the met1 and met2 spacing. The pads are now 0.26 um across the stripe and 0.32 um along it.

**GDS write failed on a second run.** A second run loaded the first run's incaster_core.mag, whose generated subcells had never been saved, and Magic refused to write the GDS of a partial tree. The script now deletes old views before it starts and saves every cell.

**Capacitor and transistor with one name.** The cascode bypass capacitor and the cascode transistor were both called cascode, so the capacitor was placed over the transistor and Magic reported overlapping contacts. Capacitor instances now start with c.

**Coupling capacitor far from the balun.** With the capacitors at the left end, the balun output and gate tracks ran about 200 um. Placing the coupling capacitor over the mirror and the cascode's capacitors over the output stage took about 30 fF off the gate and the balun output, half of it the gate's coupling to the EN_OUT_N track, and raised the output power by 0.8 to 0.9 dB at tt and ss_hot (tx, extracted).

**Gate track lengthened by the larger bias mirrors.** With the grown output bias mirrors placed where the 4/1 ones were, between the balun's mirror and the output device, the gate track ran over their added length, and the output power fell by 0.08 to 0.12 dB at every corner at unchanged currents (tt 1.19 against 1.29 dBm, ss_hot 0.01 against 0.09 dBm, tx, extracted). Drawing the replica source as eleven 16 um fingers in place of 22 of 8 um, and Mbias_out and Mbias_sink as single 16 um fingers, shortened the row but lowered the output current by 2 to 4% through the wider fingers' model bins. The output bias mirrors now sit left of the balun, which gave 0.16 dBm at ss_hot and 0.96 dBm at ff_cold (tx, extracted).

**Simulation cost of the grown core.** With the balun offset, the two-unit replica and the larger bias mirrors the extracted core grew from 304 to 353 transistor fingers and from 175 to 241 capacitors, and tx and system at tt took 164.0 and 312.2 CPU s against 142.5 and 273.6 s for the released tree, run side by side (about 1.15 times). Every bench now simulates the core from its own extraction (`layout/extract_merged.tcl`, `scripts/merged_netlist.py`), in which each transistor's identical fingers are one device with m and mult and with their summed junction areas and perimeters. Magic's own `ext2spice merge conservative` was tried first, and it gave 0.06 dB less output power at tt, because it keeps the first finger's junction areas for all of them, and an edge finger's are larger. With the areas summed the merged core gives the finger-by-finger figures within 0.0004 dB and 0.1 mV (tx at tt and its supply and temperature ends), with 38 transistors and 250 capacitors. Every track is labelled with its net, so that the extraction keeps the names that the benches probe.

**Cascode fault refused by the merged extraction.** The planted cascode fault drew the output cascode with five fingers and left the schematic at fifty. signoff accepts a cell's own extraction only where it matches the schematic, so with the merged extraction every model run of the fault stopped with 'not an extraction of this cell' and the fault counted as not caught (the first CI run of this tree). The fault is now the same dropped zero made in the schematic and in the drawing, which match, and its model's im3 is -22.7 dBc at tt (model bench on a patched copy, extracted).

## Match layout (layout/incaster_match.tcl)

**Substrate left floating.** The first drawing had no substrate tap, so the extraction put C1's bottom plate and the tracks on a substrate node of their own (41 fF from RFOUT and 26 fF from VSS to it). A substrate tap on the VSS track now ties the substrate to the one ground.

**Drawn plates moved the match.** Drawn with the schematic's units (23.2 and 23.1 um), the extraction added about 0.10 pF of plate fringe across each capacitor, 0.04 pF of C1's bottom plate and the RFOUT track to VSS, and 13 fF at RFD. The impedance at RFD with 50 ohm at RFOUT moved from 36.07 - j102.17 ohm (schematic) to 34.20 - j98.58 ohm at tt, and the worst in-band return loss from 23.2 to 18.7 dB at tt, from 14.8 to 12.8 dB at ss_hot and from 14.8 to 17.6 dB at ff_cold (s22, extracted match). C1 and C2 were solved again with that capacitance, to the schematic's impedance: units of 22.55 and 22.05 um give 36.02 - j102.09 ohm, and 23.1, 15.0 and 15.1 dB (s22, extracted).

## Decap layout (layout/incaster_decap.tcl)

**Merged extraction stopped at the decap.** Source, drain and bulk of every finger are VSS, so Magic put the whole node's diffusion on one finger and wrote its perimeter with a scale suffix (ps=3.0618k), which scripts/merged_netlist.py could not read. It now reads SPICE scale suffixes. The junctions of the decap have both ends on VSS and carry no current.

**Damping resistor mostly contact heads.** The first drawing of Rdamp kept the schematic's 12 by 0.5 um body, with a 2 um contact head at each end. Neither the kit's n+ poly model nor a capacitance-only extraction counts the heads, yet each put 0.3 um of plain poly (1.2 ohm at 48.2 ohm a square) and 136 poly contacts (1.07 ohm at the kit's 145.28 ohm a contact, about twice that once the current crowds into the contacts nearest the body) in series with the 2 ohm body, so the decap's series resistance on silicon would have been about 4.5 to 7 ohm. With the body alone raised to 4.3 and 9.1 ohm in scratch copies, tx at tt gave 1.126 and 1.028 dBm against 1.385 dBm (extracted), and the decap row's loop Q fell to 0.68 and 0.32. Rdamp is now 180 by 7.5 um, the same 2.0 ohm, across the top of the array, with 4 um heads stacked up to m5 over their whole width, which leaves about 0.2 to 0.5 ohm unextracted.

**Guard rings contacted at their sides only.** Every simulation of the main configuration extracts each drawn cell again from its GDS, and the decap's 200 fingers in ten rings take 5.4 s of it (`signoff extract`, against 1.5 s for the match). Most of the decap's 24,000 contact cuts are its rings', so the rings were drawn with contacts on their left and right sides only. Magic then reported 187 places where n-diffusion lies more than 15 um from a tap contact (latch-up rule LU.2), because a row is 170 um long. The rings keep their contacts all round.

## Model (incaster_model and the model bench)

**AM-AM from a continuous drive ramp.** The core's output lagged its drive by about 3 ns, so gains read on a rising and a falling ramp differed by 10 to 25%. The drive is now a staircase of five carrier cycles a level, measured over the last two cycles of each.

**Wire to the core counted twice.** The 8 fF wire estimate between the VGA and the core was in the VGA's measured output impedance and again in the core's deck, which put the model 0.07 dB low at tt. It now stays in the VGA's source only.

**Fault runs withheld at ss_cold.** The chain run's current window was read under drive, where a planted fault moves it, so every figure of the fault run was withheld. The windows are now read from the operating point.

**The VGA's compression fitted to the large levels.** The first fit of the VGA's drive staircase took the output amplitude as c1 x + c3 x^3 + c5 x^5 by least squares, which weighs the large levels most. At ss_hot it read -0.27 dB at the stated input where the staircase showed -0.22 dB, and the model's IM3 went from 1.5 dB optimistic to 0.9 dB pessimistic against the transistors (-36.10 against -37.02 dBc). The fit is now made on each level's gain against 1, x^2 and x^4, which follows the staircase within about 0.015 dB above the smallest level.

**Range warning at the top of the model's own sweep.** The first range checks compared the input strictly with vga_input_max. The bench's sweep at tt ends at 0.599993985 V from the core's staircase, while vga_input_max is 0.599993856 V from the VGA's, so the model run at that level warned that 0.599994 V was above 0.599994 V (the compiled model alone in Icarus with the tt run's parameter file). A value within 0.01% of a range end now counts as inside.

**EN and VDD moved at the same instant in the range testbench.** Lowering EN and stepping VDD to 2.5 V in one time step gave three warnings, because BIAS_EN clears in the nonblocking region after the new VDD has been checked. The testbench waits 100 ns after EN falls, and the datasheet states the hazard.

**Sequencer unknown in the model's testbench.** With EN declared low from time zero the counter stayed unknown and READY never rose. The testbench takes EN from unknown to low before raising it, as in the reset note below.

**Core bias outside a fixed window at ff_hot.** The model bench held the core's bias current with the reference to one window of 0.96 to 2.4 mA at every corner. With the scaled reference, the second replica unit and the balun's offset sink, which draws most at low lvt threshold, it read 2.03 mA at tt and 2.83 mA at ff_hot, so the ff_hot run printed no figure. The window now follows an expected value at the run's process, passives, supply and temperature, with the chip current's factors and 2.03 mA at tt, as every other operating-point window does.

## Sequencer (incaster_ctrl)

**Synthesis check failed on every output.** `check -assert` reported every output as undriven, because the cells were black boxes without port directions. The kit's Liberty is now read with `read_liberty -lib` before the design.

**Unknown state in RTL simulation.** The asynchronous reset acts on the falling edge of EN, so a simulation that starts with EN already low leaves every register unknown. A bench must start EN unknown or high and then lower it, as the supply ramp does on the chip.

**A one-stage gain synchroniser passed the logic bench.** The first gain check accepted the new code at any of the first three clock edges, so a synchroniser with one stage missing went unseen. The check now requires the old code for two edges and the new code from the third.

**Codes 9 to 15 failed on a correct design.** They were first checked for exactly the output of code 8 while the model's output was still settling after the previous code. The check now allows a relative difference of 1e-6.

**Model parameters could not be passed down in Icarus.** Icarus 13 cannot bind a string parameter of an instance to a parameter of its parent ("Unable to bind variable"). The testbench takes the parameter file's path as a macro (`-DMODEL_PARAMS`).

**Slack per corner in OpenSTA.** OpenROAD's OpenSTA has no `report_worst_slack -corner`. The flow's slack script takes each corner's worst path from `find_timing_paths -scenes`.

## Benches

**The skew target ran every supply end.** With only the temperature given by `--at`, each row's own `at` still swept the supply, so every skewed corner ran at 1.62 and 1.98 V and the target took three times as long. make skew now sets the supply with `--at` as well, once for the low and once for the high corners.

**Eight more antennas would have tripled the vswr run.** Each antenna had a transient of its own from the operating point, 80 ns, of which 50 ns let the coupling networks settle. The bench now runs one transient and changes the antenna by `alter` at a pause, so only the first antenna waits for the bias networks (62 ns) and each later one gets 22 ns, of which the last 11 cycles are measured. With spans of 80 and 50 ns in place of 62 and 22 ns the figures were at most 1.5 mV lower at ss_cold, 1.98 V, -40 C, so the short spans read slightly high. Run side by side at that point, the twelve antennas took 150 s of CPU against 163 s for the four of the old bench.

**Parallel bond wires made the operating point singular.** Ideal 1 nH wires in parallel form inductor loops, and ngspice reached the operating point only by its transient fallback, which the bias window withheld. Each wire now has 0.1 ohm in series.

**Undamped decoupling resonated with the bond wires.** With 20 pF between the die's VDD and VSS the output power fell to -0.46 dBm at tt, and with 50 pF it rose to 2.8 dBm, both because the supply loop resonated near the carrier. The decoupling cell is about 93 pF of MOS capacitance behind 2 ohm of poly, which puts the resonance near 580 MHz with a Q of about 1.4.

**The pdn post script looped forever.** waves.first_crossing with after= returns the same crossing again when it lies in the sample interval that straddles the start. The script now finds every rising edge in one pass.

**Two runs of one bench wiped each other.** signoff sim empties its run folder at the start, so the sequencer on transistors could not run under the name system beside the co-simulated view. It is a bench of its own, system_transistors, with no row.

**A missing compiled sequencer passed silently.** d_cosim only prints 'Unable to open input file' and leaves every output low. The system post script now fails on that message and withholds every figure while READY stays low.

**Core configuration signed on schematics.** The first bench of signoff/incaster_core.toml drove the core from the schematic reference and loaded it with the schematic match and decoupling, so its row could only be met on the schematic and the configuration failed. The bench now holds the core alone, fed by 20 uA sources where the reference's outputs connect and with its drain held at VDD, and its figure is the core's transconductance.

**Check over its CPU budget with the drawn core.** The extracted core has 340 devices and 175 capacitors where the schematic had 38 instances with multipliers, so every bench that holds the core ran three to four times slower (tx 38 s a run, system 8 minutes), and the whole check took 106 CPU minutes. The termination switch is now drawn as twelve 20 um fingers, the system run ends at 1.0 us (READY rises at 700 ns, and the output power is taken over the last 100 ns), the start-up run at 300 ns with a 200 ps step limit, and the kick run uses a 20 ps step, at which its ringing envelope was the same as at 10 ps.

**Reference settling run too short in the model bench.** The model bench's bias run lasted 200 ns, and with the reference drawn its outputs start up to 83 ns after BIAS_EN at ss (the extracted bias lines, under the reference above), so IB_OUT still moved by 2.6 uA over the run's last 100 ns and the bench withheld im3 and model_agreement at ss_cold and ss_hot in the first CI run with every cell drawn. The planted cascode fault then counted as not caught, because im3 failed without it too. The run now lasts 300 ns.

**Two-tone run on old model parameters.** The first `make im3-transistors` after the cells were drawn set its tones from the committed parameter files, which still came from the tree with only the core drawn, so the tones landed at -9.12 to -9.29 dBm. `make model-params` was run first, and the tones then came to -8.92 to -9.01 dBm.

**Die supply above 1.98 V.** tx held every device on an RF node to 1.98 V but never printed the die's own supply, across which every device between the rails sits, the decoupling's gate oxide among them. With the carrier on, the output's RF current leaves about 17 mV of 915 MHz ripple between VDD and VSS on the bond wires, so at a board supply of 1.98 V the die supply reaches 1.9935 V (tx, every cell extracted, tt, 85 C; 1.9934 V at -40 C). tx now prints it and the project's row supply_stress holds it to 1.98 V. Two changes were tried in scratch tx runs on the schematic at tt, 1.98 V, -40 C, where the drawn values give 1.9963 V: the decoupling doubled to 180 pF (1.9901 V) and its damping resistor halved to 1 ohm (1.9960 V). A supply at its 1.98 V maximum leaves no room for any ripple, so the row stands in `signoff/pending`.

**CPU time with every cell drawn.** With the reference, the VGA, the match and the decoupling drawn and simulated from their merged extractions, tx and system at tt cost 1.33 and 1.31 times the CPU of the tree with only the core drawn, run side by side with `signoff sim ... --corner tt --samples 0 -j 1`. The merged netlists hold as many transistors as the schematics (158), so the devices are not the cost. Scratch copies of the system run's netlist, timed in ngspice alone four at a time, showed where it goes: the parasitic capacitors of the four new cells about 7% (all of them removed), the kit buffers of the co-simulated sequencer from their extracted layouts about 7% (put back to the kit's schematics), and the VGA's extraction about 11% in all (put back to its schematic). signoff also extracts every drawn cell again for each `signoff sim`, about 18 s of CPU against 4 s with the core alone. Two changes were made and kept: couplings below 0.5 fF are moved to ground at both ends, which keeps each net's capacitance, changed tx's output power by 0.009 dB at tt and takes the five cells' parasitic capacitors from 983 to 473; and dummies with all four terminals on one net are left out, which cannot move a figure, because such a device carries no current and loads no node. With both, the side-by-side runs gave 1.37 and 1.27, then 1.24 and 1.15 on a quieter machine, so the runs' spread is as large as the gain. The excess stays listed in `signoff/pending`. The whole check takes 37.5 CPU minutes on eight cores, within its budget of 100.

**Kick run end.** The last time point of the kick run carried a step artifact of 1.2e-8 V against a floor of 1e-13 V. The run goes to 112 ns and the measurement ends at 110 ns.

**Gain code never changed.** In the gain bench `alter vt1 dc = vdd` read `vdd` as the node vector of the last analysis, which after an `.ac` is the AC voltage of the supply node, 0. The code lines are now set from a `.csparam` of their own name.

**Floating pins in the power-down copy.** The s22 bench's second, powered-down copy of the chip had RFD and RFOUT held by nothing at DC, and the operating point reached only the transient fallback, so the bench withheld its figures. Two 1 mH bias tees, open at 915 MHz, now hold those pins at VDD and ground.

**Return loss of a perfect match.** A 50 ohm dummy gives a reflection of exactly 0, and ngspice's `db` refuses it. The reflection has a floor of 1e-9, so the bench reads 180 dB there.

**Whole-circuit run timed out in CI.** With the check run four benches at a time, the system run at ff_hot was still running after its 15-minute limit and the rows wakeup and function_corners had no figure there. On the same machine the tt system run alone took more than 10 CPU minutes, against 277 s when the co-simulation was first timed, while the tx deck alone took 36 s as before. The system bench now has 30 minutes, and the check runs as many benches at once as the machine has cores.

**One bias window at every corner.** The output device's window of 3.3 to 8.25 mA held only while the output current rose by 7% from 27 to 85 C. With the output bias given a positive temperature slope, ff_hot runs at about 8.5 to 8.9 mA, and every transistor row there would print nothing. Each window now follows an expected value at the run's own process, passives' corner, supply and temperature (benches/post/operating.py), and a figure is withheld only more than 25% away from it.

**Process alone does not set the bias.** The reference's current goes as 1/(mu R^2), so the passives' corner moves it further than the process does, and in the other direction. On tx at 1.8 V and 27 C, ss with typical passives runs the output device 4% above tt, tt with high or low passives 11% below and 14% above, and ss with high passives comes to about 8% below. A factor per corner name would misplace any corner that pairs a process with other passives, such as the skewed corners. The expected value carries a factor for the process and one for the passives (SIGNOFF_RES), each taken from runs that move only one of them.

**Third harmonic read low at the 25 ps step.** At ss_cold the tx deck's 25 ps step gave the 3rd harmonic 0.18 dB lower in dBc and 0.20 dB lower in dBm than a 5 ps run (-41.40 against -41.21 dBc, -39.92 against -39.72 dBm), while the 2nd and the fundamental agreed within 0.07 dB. The 5 ps waveform measured on a 25 ps grid agrees with itself within 0.01 dB, so the loss is ngspice's own integration at about 14.6 points a period of 2745 MHz, not the measurement. The deck keeps its 25 ps step for its CPU time, and its 3rd harmonic is taken as about 0.2 dB optimistic.
