# Incaster

Incaster is a 915 MHz transmit driver macro on SKY130 for a microcontroller with a sub-GHz IEEE 802.15.4
radio. It takes the upconverter's differential BPSK carrier (300 mV peak differential) and delivers about
0 dBm single-ended into the 50 ohm antenna pin, with no external balun. The conversion to single-ended is
done in the output stage by an active balun, a degenerated NMOS pair into a PMOS current-mirror load, which
drives a cascoded common-source output device. The drain is fed and matched by an off-chip coil, and
on-chip MIM capacitors complete the L-match and keep DC off the antenna pin, which the receiver shares.
A stepped-gain VGA sets the level in nine 2 dB steps, a beta-multiplier reference biases every block, and
a synthesised sequencer brings up the bias, the balun with it, then the VGA, then the output device, and raises READY.

```
                 GAIN[3:0]   EN    CLK (24 MHz)
                     |        |     |
                +----v--------v-----v----+
                |      incaster_ctrl     |-----------------------------> READY
                +--+---------+--------+--+
           BIAS_EN |  VGA_EN |  PA_EN |  T[8:1]                  VDD (board)
                   v         |        |     |                        |
            +-------------+  |        |     |                   coil, Q 10
            |incaster_iref|  |        |     |                        |
            +--+------+---+  |        |     |          RFD pad ------+
               |      |      |        |     |             |
               v      v      v        v     v             |
  INP -->+-----------------+    +-------------------+   +-+----------------+
  INN -->|  incaster_vga   |===>|  incaster_core    |-->| incaster_match   |--> RFOUT --> 50 ohm
         +-----------------+    +-------------------+RFD+------------------+
```

## Results

Every figure below is from one run of `.ci/run` on a clean clone of the submitted tree (`make check`:
the sign-off runs of `signoff/incaster.toml` and of each drawn cell's own configuration, whose figures
land in `build/signoff/*/spec/values.csv`), unless a make target is named. Every analog cell is drawn, and every
bench simulates each from its own extraction with identical fingers merged (capacitance only, marked
extracted below; section Layout). The kit's standard cells of the sequencer and of its pin buffers are
simulated from the kit's own layout, extracted. Each bench also runs alone with `make sim
BENCH=<bench> CORNER=<corner>`. Corners are tt (1.8 V, 27 C), ss_cold and ss_hot (ss, 1.62 V, -40 and
85 C, resistors and capacitors high), ff_hot and ff_cold (ff, 1.98 V, 85 and -40 C, low). Every bench
carries the board pieces of `benches/board.sp`, among them two VDD and four VSS bond wires of 1 nH.
signoff prints no row as met on the schematic.

| Corner | Output power (tx) | Output power after READY (system) | Return loss, worst in band (s22) | Wake-up (system) | Core transconductance (core) |
|---|---|---|---|---|---|
| tt | 1.19 dBm | 1.19 dBm | 23.0 dB | 564 ns | 34.7 mS |
| ss_cold | 1.45 dBm | 1.44 dBm | 14.8 dB | 603 ns | 38.4 mS |
| ss_hot | 0.01 dBm | 0.01 dBm | 15.0 dB | 579 ns | 28.2 mS |
| ff_hot | 0.25 dBm | 0.26 dBm | 14.6 dB | 534 ns | 32.5 mS |
| ff_cold | 0.86 dBm | 0.86 dBm | 15.0 dB | 550 ns | 45.0 mS |
| limit | at least -3 dBm (0 dBm stretch) | at least -3 dBm | at least 10 dB | at most 1000 ns | at least 16 mS |

All are extracted. READY rises 700.5 to 700.6 ns after the enable edge at every corner, 97 to 166 ns after
the output has come within 1 dB of its final level (row ready_after_settling), and 87 ns after it at ss with
high passives, 1.98 V and -40 C, where IB_OUT is least (row ready_after_settling_high_supply). The stretch row
of 0 dBm is met at all five corners, by 0.01 dB at ss_hot. The drawn cells cost 0.19 dB at tt and
0.22 dB at ss_hot against the tree with only the core drawn (the first CI run with every cell drawn against the one before it, tx), most of it the VGA's output wiring, which
lowers the chain's gain at code 8 by 0.31 dB (doc/failures.md, VGA). The balun and the output bias mirrors are enabled
with the reference at BIAS_EN, so that PBIAS has slewed from VDD and the balun's turn-on step has decayed
by PA_EN, and only the replica's gate is released at PA_EN. At every crossing of 1.62 and 1.98 V and -40 and
85 C with tt, ss and ff, READY follows the settled output by 87 to 172 ns (system by `signoff sim` at each
crossing, extracted, outside CI; doc/failures.md, output stage).

### Output power over the supply and temperature range

The output device's bias rises with temperature, because IB_OUT comes from a short-channel Widlar branch
on the reference's nbias with a high-resistance poly resistor, and falls with the supply, because a
supply branch is taken out of its diode (`cells/incaster_iref.sch`). The reference's core runs at eight
times its current, as eight copies of each of its devices, and the compensation and supply branches at
four times, so that IB_OUT matches better with the same voltages on every node. At tt the output device
runs at 4.70 mA at 1.62 V and -40 C, 5.49 mA at 1.8 V and 27 C and 7.15 mA at 1.62 V and 85 C (tx,
extracted). The table gives tx's output power at each process corner at the ends of the supply and
temperature range (the runs of device_stress, pout_range and pout_range_stretch, whose passives are those
of the corner: typical at tt, high at ss and low at ff). The first release's figures come from `signoff
sim` runs of its tree on the same benches, extracted.

| Process | Supply | -40 C | 85 C | Spread | First release: -40 C, 85 C |
|---|---|---|---|---|---|
| tt | 1.62 V | 1.40 dBm | 0.13 dBm | 1.27 dB | 1.31, -0.38 dBm |
| tt | 1.98 V | 1.23 dBm | 0.97 dBm | 0.25 dB | 2.71, 1.09 dBm |
| ss | 1.62 V | 1.45 dBm | 0.01 dBm | 1.44 dB | 1.48, -0.51 dBm |
| ss | 1.98 V | 1.12 dBm | 0.88 dBm | 0.24 dB | 2.89, 1.16 dBm |
| ff | 1.62 V | 0.78 dBm | -0.68 dBm | 1.46 dB | 0.57, -1.23 dBm |
| ff | 1.98 V | 0.86 dBm | 0.25 dBm | 0.61 dB | 2.09, 0.21 dBm |

All are extracted (tx). pout_range (at least -3 dBm) holds everywhere, with -0.68 dBm at ff, 1.62 V, 85 C
the least. The stretch row pout_range_stretch misses 0 dBm there, and the spread over temperature exceeds
the 1 dB aim at 1.62 V at every process corner. At 1.62 V and 85 C the drain's trough reaches the
cascode's knee, so the output follows the bias current only weakly there (doc/failures.md, reference).
Both stand in `signoff/pending` as rows of the project's own.

### Supply current

The supply current is the chip's and the coil's together, with the carrier on at code 8.

| Condition | Supply current | Output device, quiescent | Bench |
|---|---|---|---|
| tt | 9.34 mA | 5.49 mA | tx, extracted |
| tt, PA_EN low | 3.44 mA | | tx, extracted |
| tt, 1.62 V, -40 C and 85 C | 8.21 and 10.86 mA | 4.70 and 7.15 mA | tx, extracted |
| tt, 1.98 V, -40 C and 85 C | 7.47 and 10.48 mA | 3.39 and 6.17 mA | tx, extracted |
| ss, 1.62 V, -40 C and 85 C | 7.60 and 9.81 mA | 4.17 and 6.33 mA | tx, extracted |
| ss, 1.98 V, -40 C and 85 C | 6.87 and 9.22 mA | 2.84 and 5.29 mA | tx, extracted |
| ff, 1.62 V, -40 C and 85 C | 9.07 and 12.46 mA | 5.48 and 8.33 mA | tx, extracted |
| ff, 1.98 V, -40 C and 85 C | 8.53 and 12.19 mA | 4.18 and 7.46 mA | tx, extracted |
| sf, 1.98 V, 85 C, low passives (largest) | 12.99 mA | 8.51 mA | make skew, extracted |

The specification's 10 mA holds at 1.8 V and 27 C (row supply_current). The current rises with
temperature, because the output device's bias does, and reaches 12.46 mA at ff, 1.62 V, 85 C and
12.99 mA at the skewed corner sf, 1.98 V, 85 C. With PA_EN low the output bias mirrors and the
replica's 220 uA stay on, so the supply current falls by about the output device's current alone.

Under mismatch at tt the supply current spreads as follows (tx, extracted, `signoff sim` at tt with
`--samples`, and the CI run's ten samples for the row).

| Samples | Mean | Sigma | Mean plus three sigma | Largest | Output device sigma |
|---|---|---|---|---|---|
| CI run's ten (row supply_current_mismatch) | 9.36 mA | 0.248 mA | 10.10 mA | 9.75 mA | 0.250 mA |
| 50 of seed 2 | 9.33 mA | 0.273 mA | 10.15 mA | 9.91 mA | 0.277 mA (5.1%) |
| 50 of three seeds, first release | 9.03 mA | 0.44 mA | 10.36 mA | | 0.42 mA (7.5%) |

The design aims at a sigma of 0.22 mA over 50 samples of other seeds, because a sigma from ten samples
reads up to 1.37 times the true one. The row supply_current_mismatch misses 10 mA with 10.10 mA and stands
in `signoff/pending`. In scratch operating points on the schematic IB_OUT now spreads by about 2.6% and
the core's bias mirrors by about 1%, and the two replica units carry most of what remains. A third and fourth unit cost 110 uA each at tt, which
raises the mean by more than it takes off three sigma (doc/failures.md, output stage).

| Figure | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Output power over ten mismatch samples | at least -3 dBm | 0.82 dBm least | tt | tx, extracted |
| Supply current, chip and coil, with the carrier | at most 10 mA | 9.34 mA | tt | tx, extracted |
| Quiescent output current (row output_current) | 5.5 mA within 5% | 5.49 mA | tt | tx, extracted |
| Gain range, code 8 less code 0 | at least 16 dB | 17.08 dB least | ff_cold | gain, extracted |
| Largest step error from 2 dB | at most 0.5 dB | 0.209 dB; 0.232 dB over mismatch | ss_hot; tt sample 5 | gain, extracted |
| Power-down current, clock and carrier running | at most 5 uA | 0.791 uA | ff_hot | pdn, extracted |
| Largest device voltage on an RF node, 1.62 and 1.98 V, -40 and 85 C (row device_stress) | at most 1.98 V | 1.767 V | ff, 1.98 V, -40 C | tx, extracted |
| The die supply, VDD to VSS at the crest, across every device between the rails (row supply_stress) | at most 1.98 V | 1.9935 V, missed | tt, 1.98 V, 85 C | tx, extracted |
| The balun output against VSS and VDD (the offset sink's and the mirror's drain-source voltages), in the same row | at most 1.98 V | 1.445 V and 0.981 V | ss, 1.98 V, 85 C and -40 C | tx, extracted |
| The same into 25, 100, 40 + j30 and 40 - j30 ohm (row vswr_stress) | at most 1.98 V | 1.769 V | ff, 1.98 V, -40 C | vswr, extracted |
| The same into eight loads of reflection 0.5 at 0 to 315 degrees (row vswr3_stress) | at most 1.98 V | 1.770 V | tt, 1.98 V, -40 C | vswr, extracted |
| Least balun saturation margin at the crest, 1.62 and 1.98 V, -40 and 85 C (row balun_margin) | at least 0 V | 52.1 mV (mirror); pair 0.156 V at ss, 1.62 V, -40 C | ff, 1.62 V, 85 C | tx, extracted |
| Reference start-up, enable edge to every output within 5% | at most 250 ns | 83.8 ns; 64.6 ns over mismatch | ss_cold; tt | startup, extracted |
| Return ratio of the reference loop, 1 kHz to 10 GHz, both supply ends | at most -3 dB | -6.85 dB, largest at 1 kHz | tt, 1.62 V | loop, extracted |
| Antenna ringing 50 to 100 ns after a 2 pC kick | at most -40 dB | -184.4 dB | ss_hot | kick, extracted |
| Chip's own conductance at RFOUT with every enable low (row shared_pin_load) | at most 0.5 mS | 0.331 mS | ss_hot | s22, extracted |

The kick figure lies at the solver's floor: the ringing falls about 14 dB a nanosecond and is gone in about
3 ns, so the figure is a bound. The gains of the nine codes at tt step by 2.0 to 2.2 dB (gain). The rows
device_stress, supply_stress, vswr_stress, vswr3_stress, balun_margin, pout_range, pout_range_stretch, output_current,
shared_pin_load, bias_loop_supply, ready_after_settling, ready_after_settling_high_supply and
supply_current_mismatch are the project's own, in
`signoff/incaster.toml`; core_transconductance is the drawn core's own row, in
`signoff/incaster_core.toml`, and each other drawn cell's row is in its own configuration (section Layout). The vswr bench runs its twelve antennas in one transient, each swapped in
by `alter` at a pause.

### Harmonics

tx prints the 2nd and 3rd harmonics at the antenna over the same whole cycles as the fundamental. There
is no row. At the deck's 25 ps step the 3rd reads about 0.2 dB low against a 5 ps run (a scratch copy of
the tx deck at ss_cold on the first release's circuit, extracted), and the 2nd within 0.05 dB.

| Corner | 2nd | 3rd |
|---|---|---|
| tt | -32.5 dBc, -31.3 dBm | -44.0 dBc, -42.8 dBm |
| ss_cold | -28.1 dBc, -26.6 dBm | -42.1 dBc, -40.6 dBm |
| ss_hot | -40.5 dBc, -40.4 dBm | -46.2 dBc, -46.2 dBm |
| ff_hot | -38.5 dBc, -38.2 dBm | -45.7 dBc, -45.4 dBm |
| ff_cold | -26.5 dBc, -25.7 dBm | -40.7 dBc, -39.9 dBm |

All are extracted (tx). Over the supply and temperature ends the 2nd reaches -21.99 dBm (-23.1 dBc) at ss,
1.98 V, -40 C and the 3rd -39.9 dBm at ff, 1.98 V, -40 C. The 3rd lies above the -41.2 dBm that
restricted bands commonly allow without a board filter at the cold corners, so the board needs a low-pass
filter there.

### Skewed process corners

`make skew` runs tx at sf and fs, at 1.62 V with high passives and at 1.98 V with low passives, each at
-40 and 85 C, and startup and loop at ff with high passives and at ss with low passives at both supply
and temperature ends, from `benches/incaster_skew.toml`, outside CI.

| Corner | Output power | Pair margin | Mirror margin | Largest device voltage | Supply current |
|---|---|---|---|---|---|
| sf, 1.62 V, -40 C | 1.21 dBm | 68 mV | 0.470 V | 1.449 V | 7.65 mA |
| sf, 1.62 V, 85 C | 0.23 dBm | 0.214 V | 0.235 V | 1.447 V | 9.97 mA |
| fs, 1.62 V, -40 C | 0.43 dBm | 0.215 V | 0.270 V | 1.446 V | 7.16 mA |
| fs, 1.62 V, 85 C | -0.46 dBm | 0.317 V | 67 mV | 1.445 V | 9.39 mA |
| sf, 1.98 V, -40 C | withheld | | | | |
| sf, 1.98 V, 85 C | 1.29 dBm | 0.201 V | 0.244 V | 1.768 V | 12.99 mA |
| fs, 1.98 V, -40 C | 0.71 dBm | 0.194 V | 0.299 V | 1.767 V | 8.50 mA |
| fs, 1.98 V, 85 C | 0.68 dBm | 0.274 V | 95 mV | 1.766 V | 12.01 mA |

All are extracted (make skew on the submitted tree). Both balun devices keep at least 30 mV at the crest
at the seven points that print. At sf, 1.98 V, -40 C tx withholds its figures, because the output
device's quiescent current, 5.30 mA, lies above its window of 3.12 to 5.20 mA there. With the reference
drawn, the extracted mirrors simulate each finger at its own width, and IB_OUT moves by up to 4.5% at the
cold fast corners against the schematic (doc/failures.md, reference), which the window's separate
process and passives factors do not follow at this crossing. With only the core drawn the same point gave
1.96 dBm, a pair margin of 55 mV and 9.16 mA. The balun output carries an offset below the mirror's diode node that follows the
lvt diode's gate-source voltage: an lvt sense finger, with its gate at VDD less an lvt NMOS's
gate-source voltage, feeds a knee of four tail units, and only the current above the knee reaches a sink
on the balun output through the load resistor. The offset is near zero at tt, ss_hot and sf, -40 C and
about 0.13 V at fs, 1.62 V, 85 C (a block run on the schematic), and it costs 0.14 mA at tt (tx's supply
current at tt before and after it was added, `signoff sim`, extracted). The skewed
corners also give the largest supply current, 12.99 mA at sf, 1.98 V, 85 C.

| Crossing | Start-up (startup) | Return ratio (loop) | READY after the settled output (system) |
|---|---|---|---|
| ff, high passives, 1.62 V, -40 C | 66.4 ns | -7.20 dB | 90.7 ns |
| ff, high passives, 1.98 V, -40 C | withheld | withheld | 76.5 ns |
| ff, high passives, 1.62 V, 85 C | 65.4 ns | -7.26 dB | 108.2 ns |
| ff, high passives, 1.98 V, 85 C | 51.5 ns | -7.32 dB | 99.4 ns |
| ss, low passives, 1.62 V, -40 C | 78.0 ns | -6.65 dB | 157.5 ns |
| ss, low passives, 1.98 V, -40 C | 58.9 ns | -6.73 dB | 155.2 ns |
| ss, low passives, 1.62 V, 85 C | 77.5 ns | -6.58 dB | 180.4 ns |
| ss, low passives, 1.98 V, 85 C | 56.0 ns | -6.61 dB | 173.8 ns |

Start-up and return ratio are from `make skew` on the submitted tree. The system runs are `signoff sim`
runs of `benches/incaster_skew.toml` at the same crossings, outside `make skew`, and so are eight more at
sf and fs, 1.62 V with high passives and 1.98 V with low passives, -40 and 85 C, where READY follows the
settled output by 88.6 ns (fs, 1.62 V, -40 C) to 173.8 ns. Over five mismatch samples at ss with high
passives, 1.98 V and -40 C it follows by 79.8 to 91.8 ns (a scratch configuration that includes
`signoff/incaster.toml` and gives the row ready_after_settling_high_supply five samples). All are extracted.

At ff with high passives, 1.98 V and -40 C both benches withhold their figures, because IB_OUT settles at
6.77 uA, below its window of 7.01 to 11.68 uA, so `make skew` ends with an error. The window's separate
process and passives factors do not reach that crossing, where the supply branch takes most of the
compensation branch's current. The reference has started there (the kick node sits at 16 mV and IB_VGA at
its expected value, in a scratch operating point), and the released reference gives 6.57 uA at the same
crossing (doc/failures.md, reference).

### Real-number model

incaster_model (`model/incaster_model.sv`) models the transmit path on the complex envelope behind the
sequencer itself, for a chip team's own simulations, with one parameter file a corner in `model/params/`
(`make model-params`). The datasheet describes its ports and parameters. The model bench characterises
the blocks on transistors at each corner of the sign-off run: the VGA's gain of every code at 1.62 and
1.98 V, its output impedance and DC level, the VGA's own compression at code 8 over a staircase of 0.1
to 2 times the stated input, the core and match over a drive sweep of 0.1 to 2 times the stated drive
from a source with the VGA's output impedance (AM-AM and AM-PM), and the settling of the reference and of
the output. It writes the parameter file, runs the model in Icarus with two tones of -9 dBm each at the
output 1 MHz apart (row im3) and at the stated input, and simulates the whole transmit chain on
transistors at the stated input (row model_agreement). The model is never fitted to that chain run. The
VGA's equivalent source in the core's deck is an ideal voltage source behind an R and C fitted to the
VGA's measured output impedance, the one ideal element of the model's decks.

| Corner | IM3, model | IM3, transistors | Output power, model | Output power, transistors | Difference | Compression at the stated input, core and match | The same, VGA |
|---|---|---|---|---|---|---|---|
| tt | -42.11 dBc | -42.66 dBc | 1.144 dBm | 1.199 dBm | 0.055 dB | -0.76 dB | -0.05 dB |
| ss_cold | -39.93 dBc | -39.59 dBc | 1.451 dBm | 1.467 dBm | 0.016 dB | -1.12 dB | -0.09 dB |
| ss_hot | -37.50 dBc | -38.30 dBc | -0.039 dBm | 0.013 dBm | 0.052 dB | -0.82 dB | -0.26 dB |
| ff_hot | -42.66 dBc | -44.23 dBc | 0.176 dBm | 0.270 dBm | 0.093 dB | -0.53 dB | -0.03 dB |
| ff_cold | -41.20 dBc | -40.24 dBc | 0.833 dBm | 0.872 dBm | 0.039 dB | -0.80 dB | -0.04 dB |
| limit | at most -30 dBc | | | at least -3 dBm | at most 0.5 dB | | |

IM3 and the model's output power come from the model, the chain's output power and the compressions from
the extracted cells, all in the model bench of the CI run. IM3 on transistors is a two-tone transient of
the whole chain at each corner (`make im3-transistors CORNER=<corner>`, extracted, about 1.5 CPU minutes
each, run once outside CI on the submitted tree after `make model-params`), with its tones set from the
model to -9 dBm (-8.92 to -9.01 dBm reached). The model and the transistors agree within 1.6 dB, the
model being pessimistic at tt, ss_hot and ff_hot and optimistic at ss_cold by 0.34 dB and at ff_cold by
0.97 dB. In the first release the
model took the VGA as linear and was 1.5 dB optimistic at ss_hot (-38.49 against -37.02 dBc).

### Sequencer

The logic bench runs a self-checking testbench (`benches/logic_tb.sv`) around incaster_model, which holds
incaster_ctrl, in Icarus, once on the RTL and once on the synthesised netlist with the kit's cell models.
It checks the enables at every edge of the wake-up with EN rising in either half of the clock, the output
within 1 dB of its final level when READY rises, all sixteen gain codes with their latency of three edges,
EN falling after every edge of the sequence, EN pulses shorter than a cycle, a stopped clock, and a reset
test in which every register starts unknown and EN is lowered with no clock edge. The flow bench runs
the kit's stock OpenROAD-flow-scripts flow on incaster_ctrl for sky130hd (`flow/`), repaired and timed
at the slow and fast libraries with a 5% derate, and routed.

| Figure | Limit | Result | Bench, in the CI run |
|---|---|---|---|
| Failed checks, RTL and gate level | 0 | 0 of 7,826 | logic, RTL and synthesised netlist in Icarus |
| Unknown outputs after reset | 0 | 0 | logic, RTL and synthesised netlist in Icarus |
| Worst setup slack, slow and fast | at least 0 ns | 18.83 ns | flow, routed netlist with the flow's parasitics |
| Worst hold slack, slow and fast | at least 0 ns | 0.101 ns (fast) | flow, routed netlist with the flow's parasitics |
| Detailed-route violations | 0 | 0 | flow, routed netlist with the flow's parasitics |

### Sequencer co-simulated and on transistors

The system bench runs the synthesised sequencer in Icarus through d_cosim, behind kit buffers on
transistors. `make system-transistors` repeats the tt run with the sequencer as a subcircuit of kit cells.

| View | Output power after READY | Wake-up | READY | CPU | Run |
|---|---|---|---|---|---|
| sequencer co-simulated | 1.233 dBm | 596.7 ns | 700.5 ns | 277 s | `make time-system TIME_CORNER=tt`, extracted |
| sequencer on transistors | 1.237 dBm | 594.5 ns | 698.9 ns | 1,290 s | `make system-transistors`, extracted |

The two ran side by side on the same machine, both at tt for 1.0 us, on the first release's circuit,
before the output bias was compensated; they were not run again. The READY time differs by the
co-simulation's unit gate delay and bridges.

## Layout

Every analog cell is drawn by a short Magic Tcl script of its own in `layout/`, from Magic's own sky130
device generators, each device in its guard ring. The scripts share the drawing procedures in
`layout/devices.tcl` (a device with its gate, source and drain buses, resistors and MIM units, one metal 4
track a net with the net's name on it, substrate taps and the ports). Every port is labelled on its
track, and every cell has one ground. `make layout` draws the five cells into `build/layout/`, and
`make layout-png` makes the pictures below (`scripts/layout_png.py`).

| Cell | Matching and placement | Area |
|---|---|---|
| incaster_core | the balun's tails with the offset's bias, knee and sink beside them, the balun pair as A B B A with dummies at both ends, the mirror's 20 diode and 20 output fingers interleaved in pairs with the offset's sense finger beside them, one replica unit on each side of the output device, each between dummies, the output device's sources strapped to its substrate ring, the MIM capacitors above the tracks over the stages they serve | 64,061 um2 |
| incaster_iref | MP1, MP2, MVGA and MBAL as one 20-finger row with dummies at its ends, MOUT between the two halves of MPW in the same row; MN2 in two halves of 32 fingers about MN1's eight, with MW's halves outside them; R1 as eight strings of two n+ diffusion segments side by side between substrate taps; RS as four poly bodies along the row; start-up, enable and supply devices beside the array | 36,871 um2 |
| incaster_vga | the input pair as A B R B A about its degeneration resistor, with dummies; each side's cascode units in an array of seven rows, own and cross units in rows of their own, every group placed in point-symmetric pairs about the array's centre and the N array mirroring the P array, a dummy at each row end and a substrate tap strip above every row; the two loads side by side; bias, replica and the thermometer lines' inverters beside | 110,249 um2 |
| incaster_match | C1 and C2 as two MIM units each, C1's bottom plate on RFOUT, where C2 absorbs its substrate capacitance, and C2's on VSS; RFD and RFOUT on 4 um metal 4 tracks | 4,832 um2 |
| incaster_decap | 200 MOS capacitor fingers of 7/8 um in ten rows of 20, every gate strapped at both ends; the damping resistor as one 180 by 7.5 um n+ poly body across the top | 43,031 um2 |

| ![incaster_core](doc/incaster_core_layout.png) | ![incaster_vga](doc/incaster_vga_layout.png) |
|---|---|
| ![incaster_iref](doc/incaster_iref_layout.png) | ![incaster_decap](doc/incaster_decap_layout.png) |
| ![incaster_match](doc/incaster_match_layout.png) | |

Every cell passes the kit's KLayout DRC, Magic's full rules and LVS in its own configuration
(`signoff/CELL.toml`, kind analog), which also holds the cell's own row at the five corners on signoff's
own extraction:

| Cell | Row | Limit | Over the five corners (CI run) |
|---|---|---|---|
| incaster_core | core_transconductance | at least 16 mS | 28.2 (ss_hot) to 45.0 mS |
| incaster_iref | iref_vga_current, iref_balun_current | 15.5 to 24.5 uA | 16.7 (ss_cold) to 22.9 uA (ff_hot) |
| incaster_iref | iref_output_current, IB_OUT over its compensated value | 0.875 to 1.10 | 0.906 (ss_cold) to 0.981 |
| incaster_vga | vga_gain_range, code 8 less code 0 into the core's input | 16 to 20 dB | 17.06 (ff_hot) to 17.13 dB |
| incaster_match | match_resistance, match_reactance at RFD with 50 ohm at RFOUT, 915 MHz | 32.4 to 39.6 and -114.3 to -89.9 ohm | 33.8 to 38.1 and -110.9 to -94.7 ohm |
| incaster_decap | decap_capacitance, decap_series_resistance at the supply loop's resonance, with the gate poly from the drawn fingers | 84 to 96 pF and 1.5 to 2.8 ohm | 89.3 to 91.1 pF and 1.69 to 2.48 ohm |

Every bench of `signoff/incaster.toml` simulates each cell from its own extraction, given to signoff by
the cell's `extracted` key, which must match the schematic and hold at least half of Magic's capacitance.
`layout/extract_merged.tcl` extracts a flattened copy (capacitance only), and `scripts/merged_netlist.py`
merges each transistor's identical fingers into one device with m and mult and their summed junction
areas and perimeters, and names it as its schematic device where exactly one matches, so that benches
probe it by that name. The kit scales a device's mismatch by 1/sqrt(l w mult), so the merged devices draw
their mismatch as the schematic's multiplied ones do. A dummy with all four terminals on one net is left
out, because it carries no current and loads no node, and every coupling below 0.5 fF is moved to ground
at both of its ends, which keeps each net's capacitance and removes about half of the capacitors.

| Cell | Transistor fingers drawn | Simulated as |
|---|---|---|
| incaster_core | 330 | 36 transistors, 19 resistors, 4 MIM capacitors, 121 parasitic capacitors |
| incaster_iref | 188 | 22 transistors, 26 resistor segments, 62 parasitic capacitors |
| incaster_vga | 635 | 99 transistors, 13 resistor segments, 2 MIM capacitors, 284 parasitic capacitors |
| incaster_match | none | 4 MIM capacitors, 3 parasitic capacitors |
| incaster_decap | 200 | 1 transistor, 1 resistor, 3 parasitic capacitors |

The analog path is drawn as 1,353 transistor fingers and simulated as 158 transistors, as many as the
schematics' transistor instances. The kit's standard cells of the sequencer and of the pin buffers
are simulated from the kit's own layout, extracted by signoff (`parasitics = "c"`).

## Set-up and use

The kit must be in `$PDK_ROOT` (default `/opt/pdk`) with xschem, Yosys with read_slang, ngspice 45 with its
d_cosim code model and Icarus library (ivlng), Icarus Verilog, Magic, OpenROAD with OpenROAD-flow-scripts
in `$FLOW_HOME` (default `/opt/orfs/flow`) and Python 3 on the path. The datasheet's curves also need
matplotlib, which CI does not use. Sign-off is
done by `signoff`, a tool that this project needs and does not contain. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make check` | builds everything, runs `signoff run` on the models configuration and on each drawn cell's own, prints `signoff/pending` and runs the project's tests |
| `make sim BENCH=<bench> CORNER=<corner>` | one bench at one corner (tx, gain, s22, vswr, kick, startup, loop, system, pdn, model), with its rows' supply and temperature ends |
| `make logic`, `make flow` | the sequencer's logic bench and its flow, which have no corners |
| `make model-params` | the model bench at the five corners, copying each corner's parameter file into `model/params/` |
| `make im3-transistors CORNER=<corner>` | the two-tone transient of the whole chain on transistors at one corner (tt by default), in its own run folder |
| `make skew` | tx at the skewed process corners sf and fs, and startup and loop at ff with high passives and ss with low passives, at both supply and temperature ends, outside CI |
| `make datasheet-plots` | the datasheet's curves in `doc/plots/`, from the folders of the last sign-off run |
| `make layout` | draws every analog cell into `build/layout/` and writes each one's merged netlist for simulation |
| `make system-transistors` | the tt system run with the sequencer on transistors, timed |
| `make time-system` | CPU time of the system run at ss_cold (`TIME_CORNER=tt` for the typical corner) |
| `make test` | the project's own tests |

CI runs `.ci/run`, which installs what it needs, checks for the tools and co-simulation libraries of the
machine image, and calls `make check`.

## Sign-off state

`signoff run signoff/incaster.toml` ends SIGNOFF OPEN, and the five drawn cells' own configurations
(`signoff/incaster_core.toml`, `incaster_iref.toml`, `incaster_vga.toml`, `incaster_match.toml` and
`incaster_decap.toml`) each end SIGNOFF PASS. Only a run whose last line is SIGNOFF PASS is signed off. Of
the 34 gating rows of `signoff/incaster.toml`, 32 pass at every corner. supply_current_mismatch misses
with 10.10 mA against 10 mA and supply_stress with 1.9935 V against 1.98 V, both listed in
`signoff/pending`. Of the two stretch rows pout_stretch is met at
all five corners, by 0.01 dB at ss_hot, and pout_range_stretch is printed as missed at ff, 1.62 V, 85 C
(-0.68 dBm). Stretch rows gate nothing. `signoff/pending` holds:

| Row | State |
|---|---|
| incaster:spec:supply_current_mismatch | 10.10 mA over the CI run's ten samples against 10 mA (sigma 0.248 mA at a mean of 9.36 mA); sigma 0.273 mA at a mean of 9.33 mA over 50 samples of seed 2, against the aim of 0.22 mA |
| incaster:spec:supply_stress | the die supply reaches 1.9935 V at 1.98 V (tt, 85 C) against 1.98 V, with about 17 mV of 915 MHz ripple from the output's RF current on the bond wires; doubling the decoupling (1.990 V) and halving its damping (1.996 V) did not hold it |
| pout_range_stretch | -0.68 dBm at ff, 1.62 V, 85 C against 0 dBm; the compensated bias raised it from -1.23 dBm, the rest of the loss is the drain's headroom at 1.62 V, and the drawn cells took 0.25 dB of it |
| pout_temperature_spread | 1.27, 1.44 and 1.46 dB from -40 to 85 C at 1.62 V at tt, ss and ff, against the aim of about 1 dB; 0.24 to 0.61 dB at 1.98 V |
| cpu_time_against_core_only | tx and system at tt cost 1.24 and 1.15 times the CPU of the tree with only the core drawn, against the aim of no more (section CI time) |

The last three are rows of the project's own, which signoff does not judge. The five planted faults are
caught:

| Fault | Patch | Caught by |
|---|---|---|
| start-up device with its drain on the wrong net, in the schematic and the drawing | `tests/faults/startup_drain_on_nbias.patch` | bias_startup |
| output device drawn as one 150 um finger (DRC and LVS pass) | `tests/faults/output_device_one_finger.patch` | output_current |
| output cascode sized and drawn with 5 fingers instead of 50 | `tests/faults/cascode_five_fingers.patch` | im3 |
| registered enables compared with the cycle itself, one cycle late | `tests/faults/ctrl_enables_one_cycle_late.patch` | logic_bench |
| the VGA's group 8 cross units joined to the group's own gate line (LVS fails) | `tests/faults/vga_cross_units_on_own_gate.patch` | vga_gain_range, in `signoff/incaster_vga.toml` |

With the cascode fault the model's IM3 rises to -22.4 dBc at tt, -23.7 dBc at ff_hot and -31.6 dBc at
ff_cold. At ss_cold and ss_hot the starved output device's current falls below its window (3.29 and
4.28 mA), so the bench prints no im3 there and the row fails as unmeasured (fault runs of the CI run). The
cascode and start-up faults are made in the schematic as well as in the drawing, because each cell is
simulated from its own extraction, which signoff takes only where it matches the schematic. For the same
reason the VGA's fault lives in the VGA's own configuration, which simulates signoff's own extraction of
the drawing: its gain range falls to 9.47 to 9.70 dB at the five corners, because group 8's cross units
now conduct with its own units. The start-up fault leaves every reference output near zero, the
one-finger output device runs at 6.30 mA, and the late enables fail 146 checks of the logic bench.

## CI time

| Run | CPU time | Elapsed on 8 cores |
|---|---|---|
| whole `.ci/run` | 74.9 min (4,370 s user, 122 s system) | 19.0 min |
| `signoff run signoff/incaster.toml` | 67.4 min | 14.9 min |
| `signoff run signoff/incaster_vga.toml`, with its planted fault | 3.8 min | 1.4 min |
| `signoff run` of the core, the reference, the match and the decap, together | 2.0 min | 1.0 min |

The check is budgeted at 100 CPU minutes on the 8-core machine of the CI run. That machine was slower than
the one of the CI run before: there the tree without the rows on READY, run alone, took 58.5 CPU minutes
(3,423 s user, 85 s system) and 9.6 minutes for `signoff run signoff/incaster.toml`, against 32.5 and
5.5 minutes on the earlier machine. Against that tree on the same machine the check costs 1.15 times the
CPU, the difference being the one more system run, at ss with high passives, 1.98 V and -40 C. tx and
system at tt, each run by `signoff sim signoff/incaster.toml BENCH --corner tt --samples 0 -j 1`, were
also run side by side, four at once, in this tree and in the tree before it on the same machine:

| Bench at tt | Tree before | This tree | Ratio |
|---|---|---|---|
| tx, five runs | 107.9 s | 122.2 s | 1.13 |
| system | 302.8 s, one run | 571.6 s, two runs | 1.89, or 0.94 a run |

tx runs the same decks in both trees, so its ratio is the pair's scatter. In this tree `--corner tt` also
moves the row ready_after_settling_high_supply to tt, where it adds a second system run at 1.98 V. Every simulation uses the
KLU solver (`[spice] options`), and every drawn cell is simulated from its merged extraction (section
Layout). The elapsed time of the runs of `signoff/incaster.toml`, summed by bench from the run folders'
file times, eight runs at once, is:

| Bench | Runs | Minutes each | Minutes |
|---|---|---|---|
| system | 6 | 6.0 | 36.0 |
| tx | 27 | 0.51 | 13.8 |
| model | 5 | 0.95 | 4.8 |
| vswr | 6 | 0.64 | 3.8 |
| pdn | 1 | 3.4 | 3.4 |
| flow, logic | 2 | | 2.9 |
| startup, gain, kick, s22, loop | 55 | | 7.4 |
| four faults of this configuration, whole | | | 1.9 elapsed |

The budget's other part is a ratio on one machine: tx and system at tt, each run by `signoff sim ...
--corner tt --samples 0 -j 1` (tx with its four supply and temperature ends), were run side by side, four
at once, in the first tree with every cell drawn and in the tree before the reference, the VGA, the match and the decoupling were
drawn, in which only the core was drawn.

| Bench at tt | Only the core drawn | Every cell drawn | Ratio |
|---|---|---|---|
| tx, five runs | 58.2 s | 71.9 s | 1.24 |
| system | 146.3 s | 168.2 s | 1.15 |

The pair was run before tx saved the die supply's one more vector. Two earlier side-by-side pairs gave 1.33 and 1.31 before the small couplings were moved to ground and
1.37 and 1.27 after, so the pairs scatter by about 0.1. The tree with every cell drawn costs more, not the same, which
stands in `signoff/pending`. About 14 s of each `signoff sim` is signoff extracting the four new cells
again (18 s for all five drawn cells against 4 s for the core alone), the rest is simulation: in
scratch copies of the system run's netlist, timed in ngspice alone, the new cells' parasitic capacitors
took about 7% and the kit buffers from their extracted layouts about 7% (doc/failures.md, benches).
The tree with only the core drawn ran at 0.43 and 0.48 times the compensated release in a side-by-side run
on an earlier CI run's machine, so chained, the tree with every cell drawn costs about 0.53 and 0.55 times the compensated
release and less than the first release, which took 267.6 s and 617.5 s against the compensated
release's 222.6 s and 467.6 s there.

## Files

| Path | Contents |
|---|---|
| `cells/` | leaf schematics (xschem): incaster_iref, incaster_vga, incaster_core, incaster_match, incaster_decap |
| `layout/` | the Magic Tcl script of each analog cell, the drawing procedures they share, and the script that extracts a cell's flattened copy for simulation |
| `spice/` | hand-written levels: incaster_path (analog path), incaster (top, sequencer on transistors) and incaster_cosim (top, sequencer co-simulated) |
| `rtl/` | incaster_ctrl, the sequencer, and its co-simulation wrapper |
| `model/` | incaster_model, the real-number model, and its parameter files for the five corners (generated) |
| `flow/` | the stock flow's settings and constraints for the sequencer |
| `scripts/` | synthesis of the sequencer, its conversion to a SPICE subcircuit of kit cells, the merged netlists of the drawn cells, the layout pictures and the datasheet's curves |
| `benches/` | ngspice decks, the board pieces, the command benches (loop, model, logic, flow, im3_transistors), the testbenches of the model and the sequencer, the post scripts that make each figure, and the configuration of the skewed corners for `make skew` |
| `signoff/` | the models configuration with the locked limits, each drawn cell's own configuration, and the pending list |
| `tests/` | tests of the measurements and the conversion, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet with its curves, design review table, design failures and the layout pictures |
