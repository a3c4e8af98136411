# Incaster

Incaster is a 915 MHz transmit driver macro on SKY130 for a microcontroller with a sub-GHz IEEE 802.15.4
radio. It takes the upconverter's differential BPSK carrier (300 mV peak differential) and delivers about
0 dBm single-ended into the 50 ohm antenna pin, with no external balun. The conversion to single-ended is
done in the output stage by an active balun, a degenerated NMOS pair into a PMOS current-mirror load, which
drives a cascoded common-source output device. The drain is fed and matched by an off-chip coil, and
on-chip MIM capacitors complete the L-match and keep DC off the antenna pin, which the receiver shares.
A stepped-gain VGA sets the level in nine 2 dB steps, a beta-multiplier reference biases every block, and
a synthesised sequencer brings up the bias, then the VGA and balun, then the output, and raises READY.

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
the sign-off runs of `signoff/incaster.toml` and `signoff/incaster_core.toml`, whose figures land in
`build/signoff/*/spec/values.csv`), unless a make target is named. incaster_core is drawn, and every bench
simulates it from its own extraction with identical fingers merged (capacitance only, marked extracted
below; section Layout). incaster_iref, incaster_vga, incaster_match, incaster_decap and the sequencer's
buffers are schematics with their wire estimates. Each bench also runs alone with `make sim
BENCH=<bench> CORNER=<corner>`. Corners are tt (1.8 V, 27 C), ss_cold and ss_hot (ss, 1.62 V, -40 and
85 C, resistors and capacitors high), ff_hot and ff_cold (ff, 1.98 V, 85 and -40 C, low). Every bench
carries the board pieces of `benches/board.sp`, among them two VDD and four VSS bond wires of 1 nH.
signoff prints these rows as met on the schematic, because the other cells are still schematics.

| Corner | Output power (tx) | Output power after READY (system) | Return loss, worst in band (s22) | Wake-up (system) | Core transconductance (core) |
|---|---|---|---|---|---|
| tt | 1.38 dBm | 1.38 dBm | 23.2 dB | 579 ns | 34.7 mS |
| ss_cold | 1.73 dBm | 1.72 dBm | 14.7 dB | 643 ns | 38.4 mS |
| ss_hot | 0.23 dBm | 0.23 dBm | 14.8 dB | 591 ns | 28.2 mS |
| ff_hot | 0.43 dBm | 0.43 dBm | 14.4 dB | 541 ns | 32.5 mS |
| ff_cold | 0.88 dBm | 0.88 dBm | 14.8 dB | 625 ns | 45.0 mS |
| limit | at least -3 dBm (0 dBm stretch) | at least -3 dBm | at least 10 dB | at most 1000 ns | at least 16 mS |

All are extracted. READY rises 700.5 to 700.6 ns after the enable edge at every corner. The stretch row
of 0 dBm is met at all five corners, by 0.23 dB at ss_hot. The output bias mirrors are enabled with the
balun, two clock cycles before PA_EN, so only the replica's gate is released at PA_EN (doc/failures.md,
output stage).

### Output power over the supply and temperature range

The output device's bias rises with temperature, because IB_OUT comes from a short-channel Widlar branch
on the reference's nbias with a high-resistance poly resistor, and falls with the supply, because a
supply branch is taken out of its diode (`cells/incaster_iref.sch`). The reference's core runs at eight
times its current, as eight copies of each of its devices, and the compensation and supply branches at
four times, so that IB_OUT matches better with the same voltages on every node. At tt the output device
runs at 4.71 mA at 1.62 V and -40 C, 5.51 mA at 1.8 V and 27 C and 7.17 mA at 1.62 V and 85 C (tx,
extracted). The table gives tx's output power at each process corner at the ends of the supply and
temperature range (the runs of device_stress, pout_range and pout_range_stretch, whose passives are those
of the corner: typical at tt, high at ss and low at ff). The first release's figures come from `signoff
sim` runs of its tree on the same benches, extracted.

| Process | Supply | -40 C | 85 C | Spread | First release: -40 C, 85 C |
|---|---|---|---|---|---|
| tt | 1.62 V | 1.60 dBm | 0.36 dBm | 1.23 dB | 1.31, -0.38 dBm |
| tt | 1.98 V | 1.40 dBm | 1.16 dBm | 0.23 dB | 2.71, 1.09 dBm |
| ss | 1.62 V | 1.73 dBm | 0.23 dBm | 1.50 dB | 1.48, -0.51 dBm |
| ss | 1.98 V | 1.44 dBm | 1.12 dBm | 0.32 dB | 2.89, 1.16 dBm |
| ff | 1.62 V | 0.90 dBm | -0.43 dBm | 1.33 dB | 0.57, -1.23 dBm |
| ff | 1.98 V | 0.88 dBm | 0.43 dBm | 0.46 dB | 2.09, 0.21 dBm |

All are extracted (tx). pout_range (at least -3 dBm) holds everywhere, with -0.43 dBm at ff, 1.62 V, 85 C
the least. The stretch row pout_range_stretch misses 0 dBm there, and the spread over temperature exceeds
the 1 dB aim at 1.62 V at every process corner. At 1.62 V and 85 C the drain's trough reaches the
cascode's knee, so the output follows the bias current only weakly there (doc/failures.md, reference).
Both stand in `signoff/pending` as rows of the project's own.

### Supply current

The supply current is the chip's and the coil's together, with the carrier on at code 8.

| Condition | Supply current | Output device, quiescent | Bench |
|---|---|---|---|
| tt | 9.38 mA | 5.51 mA | tx, extracted |
| tt, PA_EN low | 3.44 mA | | tx, extracted |
| tt, 1.62 V, -40 C and 85 C | 8.25 and 10.88 mA | 4.71 and 7.17 mA | tx, extracted |
| tt, 1.98 V, -40 C and 85 C | 7.52 and 10.51 mA | 3.42 and 6.20 mA | tx, extracted |
| ss, 1.62 V, -40 C and 85 C | 7.82 and 10.00 mA | 4.31 and 6.47 mA | tx, extracted |
| ss, 1.98 V, -40 C and 85 C | 7.10 and 9.43 mA | 3.00 and 5.44 mA | tx, extracted |
| ff, 1.62 V, -40 C and 85 C | 8.89 and 12.28 mA | 5.33 and 8.20 mA | tx, extracted |
| ff, 1.98 V, -40 C and 85 C | 8.34 and 12.00 mA | 4.03 and 7.32 mA | tx, extracted |
| sf, 1.98 V, 85 C, low passives (largest) | 12.65 mA | 8.26 mA | make skew, extracted |

The specification's 10 mA holds at 1.8 V and 27 C (row supply_current). The current rises with
temperature, because the output device's bias does, and reaches 12.28 mA at ff, 1.62 V, 85 C and
12.65 mA at the skewed corner sf, 1.98 V, 85 C. With PA_EN low the output bias mirrors and the
replica's 220 uA stay on, so the supply current falls by about the output device's current alone.

Under mismatch at tt the supply current spreads as follows (tx, extracted, `signoff sim` at tt with
`--samples`, and the CI run's ten samples for the row).

| Samples | Mean | Sigma | Mean plus three sigma | Largest | Output device sigma |
|---|---|---|---|---|---|
| CI run's ten (row supply_current_mismatch) | 9.53 mA | 0.340 mA | 10.55 mA | 10.13 mA | 0.376 mA |
| 50 of seed 2 | 9.33 mA | 0.274 mA | 10.15 mA | 9.86 mA | 0.304 mA (5.6%) |
| 50 of three seeds, first release | 9.03 mA | 0.44 mA | 10.36 mA | | 0.42 mA (7.5%) |

The design aims at a sigma of 0.22 mA over 50 samples of other seeds, because a sigma from ten samples
reads up to 1.37 times the true one. The row supply_current_mismatch misses 10 mA with 10.55 mA and stands
in `signoff/pending`. In scratch operating points on the schematic IB_OUT now spreads by about 2.6% and
the core's bias mirrors by about 1%, and the two replica units carry most of what remains. A third and fourth unit cost 110 uA each at tt, which
raises the mean by more than it takes off three sigma (doc/failures.md, output stage).

| Figure | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Output power over ten mismatch samples | at least -3 dBm | 1.03 dBm least | tt | tx, extracted |
| Supply current, chip and coil, with the carrier | at most 10 mA | 9.38 mA | tt | tx, extracted |
| Quiescent output current (row output_current) | 5.5 mA within 5% | 5.51 mA | tt | tx, extracted |
| Gain range, code 8 less code 0 | at least 16 dB | 16.94 dB least | ss_hot | gain, extracted |
| Largest step error from 2 dB | at most 0.5 dB | 0.187 dB; 0.227 dB over mismatch | every corner; tt sample 9 | gain, extracted |
| Power-down current, clock and carrier running | at most 5 uA | 0.577 uA | ff_hot | pdn, extracted |
| Largest device voltage on an RF node, 1.62 and 1.98 V, -40 and 85 C (row device_stress) | at most 1.98 V | 1.768 V | ff, 1.98 V, -40 C | tx, extracted |
| The balun output against VSS and VDD (the offset sink's and the mirror's drain-source voltages), in the same row | at most 1.98 V | 1.449 V and 0.986 V | ss, 1.98 V, 85 C and -40 C | tx, extracted |
| The same into 25, 100, 40 + j30 and 40 - j30 ohm (row vswr_stress) | at most 1.98 V | 1.770 V | tt, 1.98 V, -40 C | vswr, extracted |
| The same into eight loads of reflection 0.5 at 0 to 315 degrees (row vswr3_stress) | at most 1.98 V | 1.772 V | ss, 1.98 V, -40 C | vswr, extracted |
| Least balun saturation margin at the crest, 1.62 and 1.98 V, -40 and 85 C (row balun_margin) | at least 0 V | 47.5 mV (mirror); pair 0.158 V at ss, 1.62 V, -40 C | ff, 1.62 V, 85 C | tx, extracted |
| Reference start-up, enable edge to every output within 5% | at most 250 ns | 68.8 ns; 51.5 ns over mismatch | ss_cold; tt | startup, extracted |
| Return ratio of the reference loop, 1 kHz to 10 GHz, both supply ends | at most -3 dB | -6.82 dB, largest at 1 kHz | ff_hot, 1.62 V | loop, schematic reference |
| Antenna ringing 50 to 100 ns after a 2 pC kick | at most -40 dB | -202.6 dB | ss_cold | kick, extracted |
| Chip's own conductance at RFOUT with every enable low (row shared_pin_load) | at most 0.5 mS | 0.335 mS | ss_hot | s22, extracted |

The kick figure lies at the solver's floor: the ringing falls about 14 dB a nanosecond and is gone in about
3 ns, so the figure is a bound. The gains of the nine codes at tt step by 2.0 to 2.2 dB (gain). The rows
device_stress, vswr_stress, vswr3_stress, balun_margin, pout_range, pout_range_stretch, output_current,
shared_pin_load, bias_loop_supply and supply_current_mismatch are the project's own, in
`signoff/incaster.toml`; core_transconductance is the drawn core's own row, in
`signoff/incaster_core.toml`. The vswr bench runs its twelve antennas in one transient, each swapped in
by `alter` at a pause.

### Harmonics

tx prints the 2nd and 3rd harmonics at the antenna over the same whole cycles as the fundamental. There
is no row. At the deck's 25 ps step the 3rd reads about 0.2 dB low against a 5 ps run (a scratch copy of
the tx deck at ss_cold on the first release's circuit, extracted), and the 2nd within 0.05 dB.

| Corner | 2nd | 3rd |
|---|---|---|
| tt | -32.2 dBc, -30.8 dBm | -43.8 dBc, -42.5 dBm |
| ss_cold | -28.2 dBc, -26.5 dBm | -42.0 dBc, -40.2 dBm |
| ss_hot | -40.5 dBc, -40.3 dBm | -46.1 dBc, -45.9 dBm |
| ff_hot | -37.5 dBc, -37.0 dBm | -45.1 dBc, -44.7 dBm |
| ff_cold | -25.8 dBc, -24.9 dBm | -40.6 dBc, -39.7 dBm |

All are extracted (tx). Over the supply and temperature ends the 2nd reaches -21.96 dBm (-23.4 dBc) at ss,
1.98 V, -40 C and the 3rd -39.7 dBm at ff, 1.98 V, -40 C. The 3rd lies above the -41.2 dBm that
restricted bands commonly allow without a board filter at the cold corners, so the board needs a low-pass
filter there.

### Skewed process corners

`make skew` runs tx at sf and fs, at 1.62 V with high passives and at 1.98 V with low passives, each at
-40 and 85 C, and startup and loop at ff with high passives and at ss with low passives at both supply
and temperature ends, from `benches/incaster_skew.toml`, outside CI.

| Corner | Output power | Pair margin | Mirror margin | Largest device voltage | Supply current |
|---|---|---|---|---|---|
| sf, 1.62 V, -40 C | 1.06 dBm | 53 mV | 0.469 V | 1.449 V | 7.39 mA |
| sf, 1.62 V, 85 C | 0.26 dBm | 0.197 V | 0.232 V | 1.447 V | 9.73 mA |
| fs, 1.62 V, -40 C | 0.86 dBm | 0.223 V | 0.262 V | 1.447 V | 7.46 mA |
| fs, 1.62 V, 85 C | -0.16 dBm | 0.325 V | 61 mV | 1.446 V | 9.66 mA |
| sf, 1.98 V, -40 C | 1.96 dBm | 55 mV | 0.472 V | 1.771 V | 9.16 mA |
| sf, 1.98 V, 85 C | 1.45 dBm | 0.179 V | 0.238 V | 1.770 V | 12.65 mA |
| fs, 1.98 V, -40 C | 1.36 dBm | 0.200 V | 0.287 V | 1.769 V | 8.97 mA |
| fs, 1.98 V, 85 C | 1.13 dBm | 0.277 V | 85 mV | 1.768 V | 12.41 mA |

All are extracted (make skew on the submitted tree). Both balun devices keep at least 30 mV at the crest
at all eight points. The balun output carries an offset below the mirror's diode node that follows the
lvt diode's gate-source voltage: an lvt sense finger, with its gate at VDD less an lvt NMOS's
gate-source voltage, feeds a knee of four tail units, and only the current above the knee reaches a sink
on the balun output through the load resistor. The offset is near zero at tt, ss_hot and sf, -40 C and
about 0.13 V at fs, 1.62 V, 85 C (a block run on the schematic), and it costs 0.14 mA at tt (tx's supply
current at tt before and after it was added, `signoff sim`, extracted). The skewed
corners also give the largest supply current, 12.65 mA at sf, 1.98 V, 85 C.

| Crossing | Start-up (startup) | Return ratio (loop) |
|---|---|---|
| ff, high passives, 1.62 V, -40 C | 58.9 ns | -7.14 dB |
| ff, high passives, 1.98 V, -40 C | withheld | withheld |
| ff, high passives, 1.62 V, 85 C | 52.9 ns | -7.21 dB |
| ff, high passives, 1.98 V, 85 C | 43.2 ns | -7.28 dB |
| ss, low passives, 1.62 V, -40 C | 62.4 ns | -6.67 dB |
| ss, low passives, 1.98 V, -40 C | 49.4 ns | -6.75 dB |
| ss, low passives, 1.62 V, 85 C | 61.4 ns | -6.59 dB |
| ss, low passives, 1.98 V, 85 C | 45.7 ns | -6.62 dB |

At ff with high passives, 1.98 V and -40 C both benches withhold their figures, because IB_OUT settles at
6.38 uA, below its window of 7.01 to 11.68 uA, so `make skew` ends with an error. The window's separate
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
| tt | -42.35 dBc | -42.28 dBc | 1.330 dBm | 1.380 dBm | 0.050 dB | -0.80 dB | -0.03 dB |
| ss_cold | -40.51 dBc | -40.36 dBc | 1.718 dBm | 1.744 dBm | 0.026 dB | -1.17 dB | -0.03 dB |
| ss_hot | -37.67 dBc | -38.72 dBc | 0.158 dBm | 0.228 dBm | 0.071 dB | -0.86 dB | -0.25 dB |
| ff_hot | -42.57 dBc | -43.45 dBc | 0.344 dBm | 0.426 dBm | 0.081 dB | -0.57 dB | -0.03 dB |
| ff_cold | -41.04 dBc | -39.79 dBc | 0.855 dBm | 0.893 dBm | 0.037 dB | -0.83 dB | -0.03 dB |
| limit | at most -30 dBc | | | at least -3 dBm | at most 0.5 dB | | |

IM3 and the model's output power come from the model, the chain's output power and the compressions from
the extracted core, all in the model bench of the CI run. IM3 on transistors is a two-tone transient of
the whole chain at each corner (`make im3-transistors CORNER=<corner>`, extracted, about one CPU minute
each with the merged core, run once outside CI on the submitted tree), with its tones set from the model
to -9 dBm (-8.93 to -9.03 dBm reached). The model and the transistors agree within 1.3 dB, the model
being pessimistic at ss_hot and ff_hot and optimistic at ff_cold by 1.25 dB. In the first release the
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

![incaster_core](doc/incaster_core_layout.png)

`layout/incaster_core.tcl` draws incaster_core with Magic's own sky130 device generators in one row, each
device in its guard ring: the output bias mirrors, the balun's tails with the offset's bias, knee and
sink beside them, the balun pair as A B B A with dummies at both ends, the mirror's 20 diode and 20 output
fingers interleaved in pairs with the offset's sense finger beside them, one replica unit on each side of
the output device, each between dummies, the output device's sources strapped to its substrate ring, and
one ground. Poly resistors are drawn from their layers with their contact heads. Each net has one metal 4
track above the row, labelled with its name, the MIM capacitors sit above the tracks over the stages they
serve, and every port is labelled on its track. The core is 64,061 um2, and it passes the kit's KLayout
DRC, Magic's full rules and LVS (in the CI run of `signoff/incaster_core.toml`). `make layout` writes it
into `build/layout/`, and `make layout-png` makes the picture above (`scripts/layout_png.py`).

Every bench of `signoff/incaster.toml` simulates the core from its own extraction, given to signoff by the
cell's `extracted` key, which must match the schematic and hold at least half of Magic's capacitance.
`layout/extract_merged.tcl` extracts a flattened copy of the drawn core (capacitance only), and
`scripts/merged_netlist.py` merges each transistor's identical fingers into one device with m and mult
and their summed junction areas and perimeters. The kit scales a device's mismatch by 1/sqrt(l w mult),
so the merged devices draw their mismatch as the schematic's multiplied ones do. The core is simulated as
38 transistors, 23 resistors and capacitors and 250 parasitic capacitors, in place of 330 transistor
fingers. On tx at tt and its supply and temperature ends the two netlists agree within 0.0004 dB and
0.1 mV (`signoff sim` runs, extracted). The core's own configuration still checks DRC and LVS on the
drawing and simulates signoff's own extraction.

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
| `make check` | builds everything, runs `signoff run` on both configurations, prints `signoff/pending` and runs the project's tests |
| `make sim BENCH=<bench> CORNER=<corner>` | one bench at one corner (tx, gain, s22, vswr, kick, startup, loop, system, pdn, model), with its rows' supply and temperature ends |
| `make logic`, `make flow` | the sequencer's logic bench and its flow, which have no corners |
| `make model-params` | the model bench at the five corners, copying each corner's parameter file into `model/params/` |
| `make im3-transistors CORNER=<corner>` | the two-tone transient of the whole chain on transistors at one corner (tt by default), in its own run folder |
| `make skew` | tx at the skewed process corners sf and fs, and startup and loop at ff with high passives and ss with low passives, at both supply and temperature ends, outside CI |
| `make datasheet-plots` | the datasheet's curves in `doc/plots/`, from the folders of the last sign-off run |
| `make layout` | draws the core into `build/layout/` and writes its merged netlist for simulation |
| `make system-transistors` | the tt system run with the sequencer on transistors, timed |
| `make time-system` | CPU time of the system run at ss_cold (`TIME_CORNER=tt` for the typical corner) |
| `make test` | the project's own tests |

CI runs `.ci/run`, which installs what it needs, checks for the tools and co-simulation libraries of the
machine image, and calls `make check`.

## Sign-off state

`signoff run signoff/incaster.toml` ends SIGNOFF OPEN and `signoff run signoff/incaster_core.toml` SIGNOFF
PASS. Only a run whose last line is SIGNOFF PASS is signed off. Of the 31 gating rows of
`signoff/incaster.toml`, 30 pass at every corner, and supply_current_mismatch misses with 10.55 mA
against 10 mA, listed in `signoff/pending`. Of the two stretch rows pout_stretch is met at all five
corners, and pout_range_stretch is printed as missed at ff, 1.62 V, 85 C (-0.43 dBm). Stretch rows gate
nothing. `signoff/pending` holds:

| Row | State |
|---|---|
| incaster:spec:supply_current_mismatch | 10.55 mA over the CI run's ten samples against 10 mA; sigma 0.274 mA at a mean of 9.33 mA over 50 samples of seed 2, against the aim of 0.22 mA |
| pout_range_stretch | -0.43 dBm at ff, 1.62 V, 85 C against 0 dBm; the compensated bias raised it from -1.23 dBm, and the rest of the loss is the drain's headroom at 1.62 V |
| pout_temperature_spread | 1.23, 1.50 and 1.33 dB from -40 to 85 C at 1.62 V at tt, ss and ff, against the aim of about 1 dB; 0.23 to 0.46 dB at 1.98 V |

The last two are rows of the project's own, which signoff does not judge. The four planted faults are
caught:

| Fault | Patch | Caught by |
|---|---|---|
| start-up device with its drain on the wrong net | `tests/faults/startup_drain_on_nbias.patch` | bias_startup |
| output device drawn as one 150 um finger (DRC and LVS pass) | `tests/faults/output_device_one_finger.patch` | output_current |
| output cascode sized and drawn with 5 fingers instead of 50 | `tests/faults/cascode_five_fingers.patch` | im3 |
| registered enables compared with the cycle itself, one cycle late | `tests/faults/ctrl_enables_one_cycle_late.patch` | logic_bench |

With the cascode fault the model's IM3 rises to -22.7 dBc at tt, -24.1 dBc at ff_hot and -31.5 dBc at
ff_cold. At ss_cold the model can no longer reach two tones of -9 dBm (-9.03 dBm at most), and at ss_hot
the starved output device's current falls below its window (4.31 mA), so the bench prints no im3 there
and the row fails as unmeasured (fault runs of the CI run). The cascode fault is made in the schematic as
well as in the drawing, because the core is simulated from its own extraction, which signoff takes only
where it matches the schematic. The start-up fault leaves every reference output near zero, the
one-finger output device runs at 6.33 mA, and the late enables fail 146 checks of the logic bench.

## CI time

| Run | CPU time | Elapsed on 8 cores |
|---|---|---|
| whole `.ci/run` | 25.6 min (1,467 s user, 66 s system) | 4.8 min |
| `signoff run signoff/incaster.toml` | 24.5 min | 4.0 min |
| `signoff run signoff/incaster_core.toml` | 0.4 min | 0.1 min |

The check is budgeted at 100 CPU minutes on the 8-core machine of the CI run. Every simulation uses the
KLU solver (`[spice] options`), and the core is simulated as 38 merged transistors in place of 330
fingers (section Layout). The elapsed time of the runs in that check, summed by bench from the run
folders' file times, eight runs at once, is:

| Bench | Runs | Minutes each | Minutes |
|---|---|---|---|
| system | 5 | 2.6 | 12.8 |
| tx | 27 | 0.16 | 4.3 |
| vswr | 6 | 0.30 | 1.8 |
| model | 5 | 0.33 | 1.6 |
| startup, gain, kick, s22, loop | 55 | | 2.4 |
| pdn | 1 | 1.4 | 1.4 |
| flow, logic | 2 | | 1.5 |
| four faults, whole | | | 1.0 elapsed |

The budget's other part is a ratio on one machine: tx and system at tt, each run by `signoff sim ...
--corner tt --samples 0 -j 1` (tx with its four supply and temperature ends), were run side by side on
the machine of this CI run, four at once beside a `make skew` of two runs at a time, in this tree and in
the tree before the balun offset and the matched output bias, which is the compensated release.

| Bench at tt | Compensated release | This tree | Ratio |
|---|---|---|---|
| tx, five runs | 114.0 s | 48.9 s | 0.43 |
| system | 236.3 s | 113.7 s | 0.48 |

Drawn finger by finger, this tree took 164.0 s and 312.2 s (1.15 and 1.14 times the compensated
release, in a side-by-side run of the same four), so the merged extraction is what brings both below
it. On the machine of the previous CI run the compensated release took 222.6 s and 467.6 s and the first
release 267.6 s and 617.5 s.

## Files

| Path | Contents |
|---|---|
| `cells/` | leaf schematics (xschem): incaster_iref, incaster_vga, incaster_core, incaster_match, incaster_decap |
| `layout/` | the Magic Tcl script that draws incaster_core, and the one that extracts its flattened copy for simulation |
| `spice/` | hand-written levels: incaster_path (analog path), incaster (top, sequencer on transistors) and incaster_cosim (top, sequencer co-simulated) |
| `rtl/` | incaster_ctrl, the sequencer, and its co-simulation wrapper |
| `model/` | incaster_model, the real-number model, and its parameter files for the five corners (generated) |
| `flow/` | the stock flow's settings and constraints for the sequencer |
| `scripts/` | synthesis of the sequencer, its conversion to a SPICE subcircuit of kit cells, the merged netlist of the drawn core, the layout picture and the datasheet's curves |
| `benches/` | ngspice decks, the board pieces, the command benches (loop, model, logic, flow, im3_transistors), the testbenches of the model and the sequencer, the post scripts that make each figure, and the configuration of the skewed corners for `make skew` |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurements and the conversion, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet with its curves, design review table, design failures and the layout picture |
