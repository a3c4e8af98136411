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
`build/signoff/*/spec/values.csv`), unless a make target is named. incaster_core is drawn and every bench
simulates its extracted netlist (capacitance only, marked extracted below). incaster_iref, incaster_vga,
incaster_match, incaster_decap and the sequencer's buffers are schematics with their wire estimates. Each
bench also runs alone with `make sim BENCH=<bench> CORNER=<corner>`. Corners are tt (1.8 V, 27 C), ss_cold
and ss_hot (ss, 1.62 V, -40 and 85 C, resistors and capacitors high), ff_hot and ff_cold (ff, 1.98 V, 85
and -40 C, low). Every bench carries the board pieces of `benches/board.sp`, among them two VDD and four
VSS bond wires of 1 nH. signoff prints these rows as met on the schematic, because the other cells are
still schematics.

| Corner | Output power (tx) | Output power after READY (system) | Return loss, worst in band (s22) | Wake-up (system) | Core transconductance (core) |
|---|---|---|---|---|---|
| tt | 1.29 dBm | 1.29 dBm | 22.8 dB | 597 ns | 34.0 mS |
| ss_cold | 1.52 dBm | 1.51 dBm | 14.8 dB | 647 ns | 37.0 mS |
| ss_hot | 0.09 dBm | 0.09 dBm | 15.0 dB | 613 ns | 27.5 mS |
| ff_hot | 0.36 dBm | 0.36 dBm | 14.4 dB | 557 ns | 32.1 mS |
| ff_cold | 0.96 dBm | 0.96 dBm | 14.9 dB | 597 ns | 45.2 mS |
| limit | at least -3 dBm (0 dBm stretch) | at least -3 dBm | at least 10 dB | at most 1000 ns | at least 16 mS |

All are extracted. READY rises 700.5 to 700.6 ns after the enable edge at every corner. The stretch row of 0 dBm
is met at all five corners, by 0.09 dB at ss_hot.

### Output power over the supply and temperature range

The output device's bias rises with temperature, because IB_OUT comes from a short-channel Widlar branch
on the reference's nbias with a high-resistance poly resistor, and falls with the supply, because a
supply branch of about 4 uA is taken out of its diode (`cells/incaster_iref.sch`). At tt the
output device runs at 4.68 mA at 1.62 V and -40 C, 5.59 mA at 1.8 V and 27 C and 7.17 mA at 1.62 V and
85 C (tx, extracted). The table gives tx's output power at each process corner at the ends of the supply and temperature
range (the runs of device_stress, pout_range and pout_range_stretch, whose passives are those of the
corner: typical at tt, high at ss and low at ff). The first release's figures come from `signoff sim` runs of
its tree on the same benches, extracted.

| Process | Supply | -40 C | 85 C | Spread | First release: -40 C, 85 C |
|---|---|---|---|---|---|
| tt | 1.62 V | 1.40 dBm | 0.28 dBm | 1.12 dB | 1.31, -0.38 dBm |
| tt | 1.98 V | 1.32 dBm | 1.11 dBm | 0.21 dB | 2.71, 1.09 dBm |
| ss | 1.62 V | 1.52 dBm | 0.09 dBm | 1.43 dB | 1.48, -0.51 dBm |
| ss | 1.98 V | 1.32 dBm | 1.07 dBm | 0.24 dB | 2.89, 1.16 dBm |
| ff | 1.62 V | 0.75 dBm | -0.51 dBm | 1.26 dB | 0.57, -1.23 dBm |
| ff | 1.98 V | 0.96 dBm | 0.36 dBm | 0.61 dB | 2.09, 0.21 dBm |

All are extracted (tx). pout_range (at least -3 dBm) holds everywhere, with -0.51 dBm at ff, 1.62 V, 85 C
the least. The stretch row pout_range_stretch misses 0 dBm there, and the spread over temperature exceeds
the 1 dB aim at 1.62 V at every process corner. At 1.62 V and 85 C the drain's trough reaches the
cascode's knee, so the output follows the bias current only weakly there (doc/failures.md, reference).
Both stand in `signoff/pending` as rows of the project's own.

| Figure | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Output power over ten mismatch samples | at least -3 dBm | 0.71 dBm least | tt | tx, extracted |
| Supply current, chip and coil, with the carrier | at most 10 mA | 9.02 mA | tt | tx, extracted |
| Supply current with PA_EN low | | 2.90 mA, a drop of 6.12 mA for 5.97 mA of output current | tt | tx, extracted |
| Quiescent output current (row output_current) | 5.5 mA within 5% | 5.59 mA | tt | tx, extracted |
| Gain range, code 8 less code 0 | at least 16 dB | 16.94 dB least | ss_hot | gain, extracted |
| Largest step error from 2 dB | at most 0.5 dB | 0.187 dB; 0.228 dB over mismatch | every corner; tt sample 9 | gain, extracted |
| Power-down current, clock and carrier running | at most 5 uA | 0.566 uA | ff_hot | pdn, extracted |
| Largest device voltage on an RF node, 1.62 and 1.98 V, -40 and 85 C (row device_stress) | at most 1.98 V | 1.768 V, termination switch gate-source | ff, 1.98 V, -40 C | tx, extracted |
| The same into 25, 100, 40 + j30 and 40 - j30 ohm (row vswr_stress) | at most 1.98 V | 1.770 V, termination switch gate-source | ff, 1.98 V, -40 C | vswr, extracted |
| The same into eight loads of reflection 0.5 at 0 to 315 degrees (row vswr3_stress) | at most 1.98 V | 1.772 V, termination switch gate-source; cascode drain-source 1.750 V at ss, -40 C, 315 degrees | tt and ss, 1.98 V, -40 C | vswr, extracted |
| Least balun saturation margin at the crest, 1.62 and 1.98 V, -40 and 85 C (row balun_margin) | at least 0 V | 39.6 mV (mirror); pair 0.112 V at ss, 1.62 V, -40 C | ff, 1.98 V, 85 C | tx, extracted |
| Reference start-up, enable edge to every output within 5% | at most 250 ns | 51.5 ns; 34.1 ns over mismatch | ss_cold; tt | startup, extracted |
| Return ratio of the reference loop, 1 kHz to 10 GHz, both supply ends | at most -3 dB | -6.82 dB, largest at 1 kHz | ff_hot, 1.62 V | loop, schematic reference |
| Antenna ringing 50 to 100 ns after a 2 pC kick | at most -40 dB | -216.5 dB | tt | kick, extracted |
| Chip's own conductance at RFOUT with every enable low (row shared_pin_load) | at most 0.5 mS | 0.335 mS | ss_hot | s22, extracted |

The kick figure lies at the solver's floor: the ringing falls about 14 dB a nanosecond and is gone in about
3 ns, so the figure is a bound. The gains of the nine codes at tt step by 2.0 to 2.2 dB (gain). The rows
device_stress, vswr_stress, vswr3_stress, balun_margin, pout_range, pout_range_stretch, output_current,
shared_pin_load and bias_loop_supply are the project's own, in `signoff/incaster.toml`;
core_transconductance is the drawn core's own row, in `signoff/incaster_core.toml`. The vswr bench runs
its twelve antennas in one transient, each swapped in by `alter` at a pause.

### Harmonics

tx prints the 2nd and 3rd harmonics at the antenna over the same whole cycles as the fundamental. There
is no row. At the deck's 25 ps step the 3rd reads about 0.2 dB low against a 5 ps run (a scratch copy of
the tx deck at ss_cold on the first release's circuit, extracted), and the 2nd within 0.05 dB.

| Corner | 2nd | 3rd |
|---|---|---|
| tt | -32.4 dBc, -31.1 dBm | -44.2 dBc, -42.9 dBm |
| ss_cold | -28.2 dBc, -26.7 dBm | -42.4 dBc, -40.9 dBm |
| ss_hot | -40.1 dBc, -40.1 dBm | -46.5 dBc, -46.4 dBm |
| ff_hot | -38.5 dBc, -38.2 dBm | -45.5 dBc, -45.2 dBm |
| ff_cold | -25.9 dBc, -24.9 dBm | -40.8 dBc, -39.8 dBm |

All are extracted (tx). Over the supply and temperature ends the 2nd reaches -22.4 dBm (-23.7 dBc) at ss,
1.98 V, -40 C and the 3rd -39.8 dBm at ff, 1.98 V, -40 C. The 3rd lies above the -41.2 dBm that
restricted bands commonly allow without a board filter at the cold corners, so the board needs a low-pass
filter there.

### Skewed process corners

`make skew` runs tx at sf and fs, at 1.62 V with high passives and at 1.98 V with low passives, each at
-40 and 85 C, from `benches/incaster_skew.toml`, outside CI.

| Corner | Output power | Pair margin | Mirror margin | Largest device voltage |
|---|---|---|---|---|
| sf, 1.62 V, -40 C | 0.77 dBm | 16 mV | 0.511 V | 1.449 V |
| sf, 1.62 V, 85 C | 0.08 dBm | 0.143 V | 0.282 V | 1.447 V |
| fs, 1.62 V, -40 C | 0.75 dBm | 0.327 V | 0.178 V | 1.447 V |
| fs, 1.62 V, 85 C | -0.51 dBm | 0.454 V | -36 mV, fails | 1.446 V |
| sf, 1.98 V, -40 C | 1.77 dBm | 16 mV | 0.517 V | 1.771 V |
| sf, 1.98 V, 85 C | 1.31 dBm | 0.122 V | 0.291 V | 1.769 V |
| fs, 1.98 V, -40 C | 1.43 dBm | 0.317 V | 0.188 V | 1.769 V |
| fs, 1.98 V, 85 C | 0.93 dBm | 0.422 V | -26 mV, fails | 1.768 V |

All are extracted (make skew). At fs and 85 C the balun mirror's output device leaves saturation at the
crest, as in the first release, and at sf and -40 C the pair keeps 16 mV. The balun output sits at VDD
less the lvt diode's gate-source voltage, which spans 0.47 V at fs, 85 C to 0.83 V at sf, -40 C, so a
fixed offset moves the failure from one corner to the other (doc/failures.md, output stage). It stands
in `signoff/pending` as skew_balun_margin.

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
| tt | -42.39 dBc | -42.35 dBc | 1.253 dBm | 1.297 dBm | 0.044 dB | -0.78 dB | -0.03 dB |
| ss_cold | -40.28 dBc | -40.09 dBc | 1.521 dBm | 1.537 dBm | 0.016 dB | -1.14 dB | -0.03 dB |
| ss_hot | -37.63 dBc | -38.62 dBc | 0.033 dBm | 0.095 dBm | 0.062 dB | -0.83 dB | -0.25 dB |
| ff_hot | -42.35 dBc | -43.26 dBc | 0.286 dBm | 0.358 dBm | 0.071 dB | -0.58 dB | -0.03 dB |
| ff_cold | -41.15 dBc | -39.87 dBc | 0.965 dBm | 0.983 dBm | 0.019 dB | -0.85 dB | -0.03 dB |
| limit | at most -30 dBc | | | at least -3 dBm | at most 0.5 dB | | |

IM3 and the model's output power come from the model, the chain's output power and the compressions from
the extracted core, all in the model bench of the CI run. IM3 on transistors is a two-tone transient of
the whole chain at each corner (`make im3-transistors CORNER=<corner>`, extracted, about 7.5 CPU minutes
each, run once outside CI), with its tones set from the model to -9 dBm (-8.95 to -9.03 dBm reached). The
model and the transistors agree within 1.3 dB, the model being pessimistic at ss_hot and ff_hot and
optimistic at ff_cold by 1.28 dB. In the first release the model took the VGA as linear and was 1.5 dB
optimistic at ss_hot (-38.49 against -37.02 dBc).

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
device in its guard ring: the balun pair as A B B A with dummies at both ends, the mirror's 20 diode and 16
output fingers interleaved in pairs, the replica beside the output device between dummies, the output
device's sources strapped to its substrate ring, and one ground. Poly resistors are drawn from their layers
with their contact heads. Each net has one metal 4 track above the row, the MIM capacitors sit above the
tracks over the stages they serve, and every port is labelled on its track. The core is 47,000 um2, and it
passes the kit's KLayout DRC, Magic's full rules and LVS (both in the CI run of `signoff/incaster_core.toml`). `make layout`
writes it into `build/layout/`, and `make layout-png` makes the picture above (`scripts/layout_png.py`).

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
| `make skew` | tx at the skewed process corners sf and fs, at both supply and temperature ends, outside CI |
| `make datasheet-plots` | the datasheet's curves in `doc/plots/`, from the folders of the last sign-off run |
| `make layout` | draws the core into `build/layout/` |
| `make system-transistors` | the tt system run with the sequencer on transistors, timed |
| `make time-system` | CPU time of the system run at ss_cold (`TIME_CORNER=tt` for the typical corner) |
| `make test` | the project's own tests |

CI runs `.ci/run`, which installs what it needs, checks for the tools and co-simulation libraries of the
machine image, and calls `make check`.

## Sign-off state

`signoff run signoff/incaster.toml` and `signoff run signoff/incaster_core.toml` both end SIGNOFF PASS.
All 30 rows of `signoff/incaster.toml` that gate pass at every corner, and of its two stretch rows
pout_stretch is met at all five corners. The stretch row pout_range_stretch is printed as missed at ff,
1.62 V, 85 C (-0.51 dBm), and stretch rows gate nothing. `signoff/pending` holds three rows of the project's own, which signoff does not judge:

| Row | State |
|---|---|
| pout_range_stretch | -0.51 dBm at ff, 1.62 V, 85 C against 0 dBm; the compensated bias raised it from -1.23 dBm, and the rest of the loss is the drain's headroom at 1.62 V |
| pout_temperature_spread | 1.12, 1.43 and 1.26 dB from -40 to 85 C at 1.62 V at tt, ss and ff, against the aim of about 1 dB; 0.21 to 0.61 dB at 1.98 V |
| skew_balun_margin | the balun mirror's output device leaves saturation at fs and 85 C (-36 and -26 mV), make skew, outside CI |

The four planted faults are caught:

| Fault | Patch | Caught by |
|---|---|---|
| start-up device with its drain on the wrong net | `tests/faults/startup_drain_on_nbias.patch` | bias_startup |
| output device drawn as one 150 um finger (DRC and LVS pass) | `tests/faults/output_device_one_finger.patch` | output_current |
| output cascode drawn with 5 fingers instead of 50 | `tests/faults/cascode_five_fingers.patch` | im3 |
| registered enables compared with the cycle itself, one cycle late | `tests/faults/ctrl_enables_one_cycle_late.patch` | logic_bench |

With the cascode fault the model's IM3 rises to -22.3 dBc at tt, -23.6 dBc at ff_hot and -31.4 dBc at
ff_cold, and at ss_cold and ss_hot the starved output device's current falls below its window (3.37 and
4.31 mA), so the bench prints no im3 there and the row fails as unmeasured (fault runs of the CI run). The
start-up fault leaves every reference output near zero, the one-finger output device runs at 6.41 mA, and
the late enables fail 146 checks of the logic bench.

## CI time

| Run | CPU time | Elapsed on 8 cores |
|---|---|---|
| whole `.ci/run` | 114.7 min (6,764 s user, 115 s system) | 19.6 min |
| `signoff run signoff/incaster.toml` | 113.1 min | 18.2 min |
| `signoff run signoff/incaster_core.toml` | 0.6 min | 0.3 min |

The check is budgeted at 100 CPU minutes on the 8-core machine of the CI run, and this run is over that
budget by 15 minutes. Every simulation now uses the KLU solver (`[spice] options`). The elapsed time of each
run in that check, summed by bench from the run folders' file times, eight runs at once, is:

| Bench | Runs | Minutes each | Minutes |
|---|---|---|---|
| system | 5 | 12.1 | 60.7 |
| tx | 27 | 1.0 | 26.3 |
| vswr | 6 | 2.2 | 13.3 |
| model | 5 | 1.4 | 6.8 |
| startup, gain, kick, s22, loop | 55 | | 12.1 |
| pdn | 1 | 3.1 | 3.1 |
| flow, logic | 2 | | 2.4 |
| four faults, whole | | | 3.8 elapsed |

The vswr bench now runs twelve antennas in one transient where it ran four in four, at less CPU than
before. The budget's other part is a ratio on one machine: tx and system at tt, each run by `signoff sim
... --corner tt --samples 0 -j 1` (tx with its four supply and temperature ends), were run side by side on
the machine of this CI run, four at once, in this tree and in the first release's.

| Bench at tt | First release | This tree | Ratio |
|---|---|---|---|
| tx, five runs | 267.6 s | 222.6 s | 0.83 |
| system | 617.5 s | 467.6 s | 0.76 |

Both cost less CPU than the first release on the same machine. The system runs alone take about half of the
check, and a 2-core machine of this speed would need about 60 minutes by estimate, inside CI's 120-minute
limit.

## Files

| Path | Contents |
|---|---|
| `cells/` | leaf schematics (xschem): incaster_iref, incaster_vga, incaster_core, incaster_match, incaster_decap |
| `layout/` | the Magic Tcl script that draws incaster_core |
| `spice/` | hand-written levels: incaster_path (analog path), incaster (top, sequencer on transistors) and incaster_cosim (top, sequencer co-simulated) |
| `rtl/` | incaster_ctrl, the sequencer, and its co-simulation wrapper |
| `model/` | incaster_model, the real-number model, and its parameter files for the five corners (generated) |
| `flow/` | the stock flow's settings and constraints for the sequencer |
| `scripts/` | synthesis of the sequencer, its conversion to a SPICE subcircuit of kit cells, the layout picture and the datasheet's curves |
| `benches/` | ngspice decks, the board pieces, the command benches (loop, model, logic, flow, im3_transistors), the testbenches of the model and the sequencer, the post scripts that make each figure, and the configuration of the skewed corners for `make skew` |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurements and the conversion, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet with its curves, design review table, design failures and the layout picture |
