# Incaster datasheet

Incaster is a 915 MHz transmit driver macro on SKY130 for a microcontroller with a sub-GHz IEEE 802.15.4
radio. It amplifies the upconverter's differential BPSK carrier to about 0 dBm single-ended at the antenna
pin with no external balun. An active balun in the output stage, a differential pair into a PMOS
current-mirror load, drives a cascoded common-source output device, whose drain is fed and matched by an
off-chip coil and an on-chip MIM L-match. A current-steering VGA sets the level in nine 2 dB steps, a
self-biased beta-multiplier reference biases every block, and a synthesised sequencer brings the blocks up
in turn from one enable and flags READY.

## Operation

The carrier drives INP and INN from a 100 ohm differential source at 300 mV peak. With CLK running at
24 MHz, EN high starts the wake-up. The sequencer synchronises EN in two clock cycles and then enables the
reference together with the balun and the output stage's bias, then the VGA, then the output device, and
raises READY 15 cycles after synchronisation, when the output is within 1 dB of its final level. GAIN[3:0]
selects the gain and may change at any time while enabled. It takes effect three clock cycles later.
Codes 9 to 15 give the gain of code 8. EN low turns every block off at once, with or without the clock.
The chip's own conductance at RFOUT is then at most 0.33 mS, but with the feed coil fitted the match
still presents the coil's loss at the antenna pin, so the powered-down driver is no light load for a
receiver that shares the pin. EN must be low while VDD comes up, because the sequencer has no power-on
reset. With EN high through the supply ramp, READY can rise before the clock has run.

```
                                                       VDD (board)
                                                            |
                                                      13 nH coil, Q 10
                                                            |
               +----------------------+                     |
  INP  ------->|                  RFD |--- 1 nH bond wire ---+
  INN  ------->|       Incaster       |
               |                RFOUT |--- 1 nH bond wire --- antenna pin, 50 ohm (shared with the receiver)
  CLK  ------->|                      |
  EN   ------->|                      |
 GAIN[3:0] --->|                READY |---> microcontroller
               +---+--------------+---+
                 VDD x2        VSS x4
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, two pads |
| VSS | ground | four pads, which also return the output device's RF current |
| INP, INN | analog in | carrier, 300 mV peak differential from a 100 ohm source, AC-coupled on chip |
| CLK | logic in | 24 MHz clock; it only clocks the sequencer |
| EN | logic in | enable; high to transmit, low for power-down |
| GAIN0 to GAIN3 | logic in | gain code, GAIN3 the most significant bit |
| READY | logic out | high once the output has settled after EN rose |
| RFD | analog out | output device's cascode drain; the feed coil returns it to VDD |
| RFOUT | analog out | matched output to the antenna pin, DC-blocked on chip |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Carrier frequency | 902 | 915 | 928 | MHz |
| Carrier input, peak differential, behind 100 ohm | | 300 | | mV |
| Clock | | 24 | | MHz |
| Feed coil (board, with the 1 nH RFD bond wire) | | 14 | | nH |
| Feed coil quality factor at 915 MHz | | 10 | | |
| Antenna load | | 50 | | ohm |

## Electrical characteristics

Figures are from the sign-off run of `signoff/incaster.toml` in CI on a clean clone (`.ci/run`), at the
five corners of the specification: tt (1.8 V, 27 C), ss_cold and ss_hot (ss, 1.62 V, -40 and 85 C,
resistors and capacitors high), ff_hot and ff_cold (ff, 1.98 V, 85 and -40 C, low). Min and max are over
those corners unless the conditions name one. Source says which bench made the figure and from what: every
analog cell from its extracted layout (extracted), or the real-number model (model). Unless
stated, the input is 300 mV peak differential behind 100 ohm at 915 MHz, the gain code is 8 and the load
is the 50 ohm antenna with the board's coil, pads and bond wires.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output power | | 0.01 (ss_hot) | 1.19 | 1.45 (ss_cold) | dBm | tx, extracted |
| Output power over supply and temperature | 1.62 and 1.98 V, -40 and 85 C at tt, ss and ff | -0.68 (ff, 1.62 V, 85 C) | | 1.45 (ss, 1.62 V, -40 C) | dBm | tx, extracted |
| Output power change from -40 to 85 C | at each process corner, 1.62 V | -1.46 (ff) | -1.27 | -1.27 (tt) | dB | tx, extracted |
| Output power change from -40 to 85 C | at each process corner, 1.98 V | -0.61 (ff) | -0.25 | -0.24 (ss) | dB | tx, extracted |
| Output power at the skewed corners | sf and fs, 1.62 and 1.98 V, -40 and 85 C | -0.46 (fs, 1.62 V, 85 C) | | 1.29 (sf, 1.98 V, 85 C) | dBm | make skew, extracted, seven of eight points |
| Output power after READY | whole circuit from the EN edge | 0.01 (ss_hot) | 1.19 | 1.44 (ss_cold) | dBm | system, extracted |
| Output power over mismatch | ten fixed-seed samples, tt | 0.82 | | | dBm | tx, extracted |
| Compression at the stated input | core and match, against their small-signal gain | -1.12 (ss_cold) | -0.76 | | dB | model bench, extracted |
| Compression at the stated input | VGA alone at code 8 | -0.26 (ss_hot) | -0.05 | | dB | model bench, extracted |
| Third-order intermodulation | two tones of -9 dBm each at the output, 1 MHz apart | | -42.1 | -37.5 (ss_hot) | dBc | model bench, model |
| 2nd harmonic at the antenna | | | -32.5 | -26.5 (ff_cold) | dBc | tx, extracted |
| 3rd harmonic at the antenna | | | -42.8 | -39.9 (ff_cold) | dBm | tx, extracted |
| Gain range | code 8 less code 0, small signal | 17.08 (ff_cold) | 17.11 | | dB | gain, extracted |
| Gain step | each of the eight steps, small signal, tt | 2.04 | | 2.20 | dB | gain, extracted |
| Gain step error | largest distance of a step from 2 dB | | | 0.209 (ss_hot) | dB | gain, extracted |
| Gain step error over mismatch | ten fixed-seed samples, tt | | | 0.232 | dB | gain, extracted |
| Output return loss | 902 to 928 MHz, transmitting | 14.6 (ff_hot) | 23.0 | | dB | s22, extracted |
| Wake-up | EN edge to output within 1 dB of final | 534 (ff_hot) | 564 | 603 (ss_cold) | ns | system, extracted |
| READY | after the EN edge | | 700.5 | 700.6 | ns | system, extracted |
| READY after the output is within 1 dB of final | five corners, and ss at 1.98 V, -40 C | 87 (ss, 1.98 V, -40 C) | 137 | | ns | system, extracted |
| Supply current, chip and coil | tt, carrier on | | 9.34 | | mA | tx, extracted |
| Supply current, chip and coil | 1.62 and 1.98 V, -40 and 85 C at tt, ss and ff | 6.87 (ss, 1.98 V, -40 C) | | 12.46 (ff, 1.62 V, 85 C) | mA | tx, extracted |
| Supply current, chip and coil | sf and fs, 1.62 and 1.98 V, -40 and 85 C | 7.16 (fs, 1.62 V, -40 C) | | 12.99 (sf, 1.98 V, 85 C) | mA | make skew, extracted, seven of eight points |
| Supply current over mismatch | 50 samples of seed 2, tt: mean, sigma | | 9.33 | 0.273 | mA | tx by `signoff sim --samples 50 --seed 2`, outside CI, extracted |
| Supply current over mismatch | ten fixed-seed samples, tt: mean plus three sigma | | | 10.10 | mA | tx, extracted |
| Supply current with PA_EN low | tt, carrier on | | 3.44 | | mA | tx, extracted |
| Output device current, quiescent | tt | | 5.49 | | mA | tx, extracted |
| Output device current, quiescent | 1.62 and 1.98 V, -40 and 85 C at tt, ss and ff | 2.84 (ss, 1.98 V, -40 C) | | 8.33 (ff, 1.62 V, 85 C) | mA | tx, extracted |
| Output device current over mismatch | 50 samples of seed 2, tt: sigma | | 0.277 | | mA | tx by `signoff sim --samples 50 --seed 2`, outside CI, extracted |
| Balun saturation margin at the crest | 1.62 and 1.98 V, -40 and 85 C at tt, ss and ff | 52.1 (ff, 1.62 V, 85 C) | | | mV | tx, extracted |
| Balun saturation margin at the crest | sf and fs, 1.62 and 1.98 V, -40 and 85 C | 67 (fs, 1.62 V, 85 C) | | | mV | make skew, extracted, seven of eight points |
| Power-down current | ff_hot, EN low, clock and carrier running | | | 0.791 | uA | pdn, extracted |
| Conductance at RFOUT in power-down | chip alone, 915 MHz | | 0.32 | 0.331 (ss_hot) | mS | s22, extracted |
| Reference start-up | BIAS_EN edge to every output within 5% | | | 83.8 (ss_cold) | ns | startup, extracted |
| Largest device voltage on an RF node | 1.62 and 1.98 V, -40 and 85 C at each corner | | | 1.767 | V | tx, extracted |
| Die supply, VDD to VSS, at the crest | board supply 1.98 V, -40 and 85 C at tt, ss and ff | | | 1.9935 | V | tx, extracted |
| Balun output to VSS and to VDD | 1.62 and 1.98 V, -40 and 85 C at each corner | | | 1.445 and 0.981 | V | tx, extracted |
| The same into VSWR 2 | 25, 100, 40 + j30 and 40 - j30 ohm, 1.98 V, -40 and 85 C | | | 1.769 | V | vswr, extracted |
| The same into VSWR 3 | reflection 0.5 at 0 to 315 degrees in steps of 45, 1.98 V, -40 and 85 C | | | 1.770 | V | vswr, extracted |

The model's output power agrees with the transistors' within 0.09 dB at every corner (see the section on
the real-number model). The output device's bias rises with temperature and falls with the supply, so
that the output power changes little over temperature at 1.98 V. At 1.62 V and 85 C the drain's trough
reaches the cascode's knee and the output follows the bias only weakly. The supply current follows the
output device's bias, so it is largest hot. It stays within the specification's 10 mA at 1.8 V and
27 C, but its mean plus three sigma over the ten fixed-seed samples does not (10.10 mA). With the carrier on, the die supply carries
about 17 mV of ripple, so at a board supply of 1.98 V its crest reaches 1.9935 V. The 3rd harmonic
at the cold corners lies above the -41.2 dBm that restricted bands commonly allow, so the board needs a
low-pass filter there.

### Supply budget

The budget is the driven mean current at code 8, 1.8 V and 27 C, chip and coil together. The block lines
are design values. The measured lines come from tx at tt (extracted).

| Block | Current |
|---|---|
| incaster_iref, core at eight times and branches at four times their current | 0.3 mA (design) |
| incaster_vga | 1.5 mA (design) |
| balun, cascode divider and core bias mirrors | 1.1 mA (design) |
| replica of the output device, two units of 110 uA | 0.22 mA (design) |
| balun offset: reference, knee and sink at tt | 0.14 mA (measured as the rise of tx's supply current when it was added) |
| chip without the output device, measured | 3.47 mA |
| output device, quiescent, measured | 5.49 mA |
| output device, rise of the mean under the stated drive, measured | 0.40 mA |
| incaster_ctrl, clocked | 0.02 mA (design, not in tx) |
| total, measured | 9.34 mA, against 10 mA |

## Gain codes

Codes 9 to 15 act as code 8. The gain is the small-signal voltage gain from the source's open-circuit
differential voltage to the antenna pin at 915 MHz (gain bench in the CI run, extracted, tt).

| Code | Thermometer lines high | Gain at tt (dB) |
|---|---|---|
| 0 | none | -14.65 |
| 1 | T1 | -12.54 |
| 2 | T1, T2 | -10.34 |
| 3 | T1 to T3 | -8.18 |
| 4 | T1 to T4 | -6.14 |
| 5 | T1 to T5 | -3.99 |
| 6 | T1 to T6 | -1.87 |
| 7 | T1 to T7 | 0.31 |
| 8 to 15 | T1 to T8 | 2.46 |

## Sequencer timing

The sequencer is incaster_ctrl, synthesised to sky130_fd_sc_hd. The counts below are parameters of the
RTL. Times are for a 24 MHz clock (41.7 ns a cycle) and include up to two cycles of synchronisation.

| Event | Clock cycles after EN is synchronised | Latest time after the EN edge |
|---|---|---|
| BIAS_EN high, reference, balun and output bias on | 0 | 83 ns |
| VGA_EN high, VGA on | 7 | 375 ns |
| PA_EN high, output device released | 9 | 458 ns |
| READY high | 15 | 708 ns |

EN low clears every flip-flop asynchronously, so power-down needs no clock. A clock gate enabled by EN
stops every flip-flop while EN is low, so only the gate's own input sees the running clock. If CLK stops
during the wake-up, the sequence holds where it is with READY low, and goes on when the clock returns.

In the whole-circuit runs READY rises 700.5 to 700.6 ns after the EN edge at every corner, and the output is within
1 dB of its final level 534 to 603 ns after it (system bench in the CI run, extracted). At every crossing of 1.62
and 1.98 V and -40 and 85 C with tt, ss and ff, READY follows the settled output by 87 ns or more, least at ss,
1.98 V, -40 C, where IB_OUT is least (system by `signoff sim` at each crossing, extracted). The routed sequencer has 18.83 ns of
setup slack and 0.101 ns of hold slack over the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
libraries with a 5% derate, and no routing violation (flow bench in the CI run, the kit's stock OpenROAD flow).

## Real-number model

incaster_model (`model/incaster_model.sv`) models the transmit path on the complex envelope for a chip
simulation. It contains incaster_ctrl itself, so its logic pins behave as the macro's once EN has
fallen. The model's flip-flops are cleared on EN's falling edge, so a testbench must take EN from unknown or
high to low before raising it. With EN low from time zero and no edge, READY stays unknown and the output
stays at zero. The analog pins are real numbers.

| Port | Type | Description |
|---|---|---|
| VDD | real in | supply in volts |
| CLK, EN, GAIN0 to GAIN3 | logic in | as the macro's pins |
| READY | logic out | as the macro's pin |
| IN_I, IN_Q | real in | carrier envelope, volts peak differential, as the open-circuit voltage of the 100 ohm source |
| OUT_I, OUT_Q | real out | envelope at the antenna pin, volts peak across 50 ohm |

Each corner has its own parameter file in `model/params/`, named `incaster_<corner>.params`, which the
model reads at time zero through its PARAMS parameter. A missing, unreadable or incomplete file stops the
simulation. The files are generated by `make model-params`, which runs the model bench at each corner on the
extracted core. Each line is a name and a number.

| Parameters | Meaning |
|---|---|
| vdd_low, vdd_high | the two supplies at which the VGA was simulated (1.62 and 1.98 V) |
| gain_low_db_0 to _8, gain_high_db_0 to _8 | VGA open-circuit gain of each code at those supplies, in dB, straight in dB between them and held beyond |
| vga_k2, vga_k4, vga_input_max | the VGA's compression: its gain at an input amplitude x is the code's gain times 1 + k2 x^2 + k4 x^4, with x held at vga_input_max above the fitted sweep |
| amam_c1, amam_c3, amam_c5 | output amplitude c1 u + c3 u^3 + c5 u^5 of the VGA's open-circuit output amplitude u |
| amam_drive_max | top of the fitted sweep, above which the output holds |
| ampm_c0, ampm_c2, ampm_c4 | output phase c0 + c2 u^2 + c4 u^4 in radians |
| bias_tau, core_tau | single-pole time constants of the reference after BIAS_EN and of the output after PA_EN, in seconds |

The output is the input envelope scaled by the VGA gain of the present thermometer code and supply and by
the VGA's compression, passed through the AM-AM and AM-PM curves, and multiplied by the two settling factors. It is zero while any enable
is low. The model is memoryless apart from the wake-up, so it holds for envelopes that are slow against
the output network (the 1 MHz tone spacing is). The core's curves come from the corner's own supply, so
the supply enters only through the VGA's gain. The VGA's compression is taken at code 8 and applied to
every code, because it comes from the input pair, and the VGA's AM-PM is left out. The model has no
noise, harmonics or frequency response across the band.

Outside the range it was characterised over, the model keeps to the equations above and warns with the value
and the range. Each quantity below warns once as it leaves its range, and again only after it has come back
into range or BIAS_EN has been low. The checks start once the parameter file has been read and run only
while BIAS_EN is high, so a supply that ramps from 0 V with EN low gives no warning. BIAS_EN falls after EN
within the same time step, so a testbench that lowers EN and moves VDD at the same instant can still get a
warning. A value within 0.01% of a range end counts as inside, because the ends are measured amplitudes. The
warnings use `$warning` and do not stop the simulation. In the files in `model/params/` the input range ends
at 0.600 V and the drive range at 0.369 V (ff_hot) to 0.472 V (ss_cold), twice the stated input and drive at
the corner's own supply.

| Quantity | Range | Warning |
|---|---|---|
| VDD | vdd_low to vdd_high | `VDD = <value> V is outside vdd_low to vdd_high (<vdd_low> to <vdd_high> V), so the gain is held at the nearer end` |
| input, the magnitude of IN_I and IN_Q | up to vga_input_max | `input = <value> V is above vga_input_max (<vga_input_max> V), so the VGA's compression is held there` |
| drive, the VGA's open-circuit output amplitude | up to amam_drive_max | `drive = <value> V is above amam_drive_max (<amam_drive_max> V), so the output and its phase are held there` |

The model bench characterises the blocks at each corner: the VGA's gain of every code and its output
impedance at both supply ends, the VGA's compression at code 8 over an input sweep from 0.1 to 2 times
the stated input, the core and match over a drive sweep from 0.1 to 2 times the stated drive
from a source with the VGA's output impedance, and the settling of the reference and of the output. It
then runs the model in Icarus and the whole transmit chain on transistors. The table comes from the model bench
in the CI run named above.

| Corner | IM3, model (dBc) | IM3, whole chain on transistors, extracted (dBc) | Output power, model (dBm) | Output power, whole chain on transistors, extracted (dBm) | Difference (dB) |
|---|---|---|---|---|---|
| tt | -42.11 | -42.66 | 1.144 | 1.199 | 0.055 |
| ss_cold | -39.93 | -39.59 | 1.451 | 1.467 | 0.016 |
| ss_hot | -37.50 | -38.30 | -0.039 | 0.013 | 0.052 |
| ff_hot | -42.66 | -44.23 | 0.176 | 0.270 | 0.093 |
| ff_cold | -41.20 | -40.24 | 0.833 | 0.872 | 0.039 |

The transistor IM3 comes from a two-tone transient of the whole chain at each corner (`make
im3-transistors CORNER=<corner>`, run once outside CI, extracted), with tones of -8.92 to -9.01 dBm set
from the model. The model and the transistors agree within 1.6 dB.

## Curves

The curves are generated by `make datasheet-plots` from the folders of the sign-off run.

![gain against code](plots/gain_code.png)

Small-signal gain against code at the five corners (gain, extracted).

![output power against input](plots/output_power.png)

Output power against input level at the five corners: the core and match on transistors over the model
bench's sweep, the model at the same inputs, and the whole chain on transistors at the stated input
(model bench, extracted and model).

![return loss](plots/return_loss.png)

Output return loss from 902 to 928 MHz at the five corners (s22, extracted).

![wake-up](plots/wakeup.png)

Wake-up at tt: the enables and READY, and the amplitude of the output at the antenna in each carrier cycle
(system, extracted).

## Layout

Every analog cell is drawn in Magic from the kit's device generators, and every figure marked extracted
comes from the cells' own extractions, with each transistor's identical fingers merged into one device.

| Cell | Area | Simulated as |
|---|---|---|
| incaster_core, balun with its offset, output device and their bias | 64,061 um2 | 36 transistors, 23 resistors and MIM capacitors, 121 parasitic capacitors |
| incaster_vga | 110,249 um2 | 99 transistors, 15 resistor segments and MIM capacitors, 284 parasitic capacitors |
| incaster_iref | 36,871 um2 | 22 transistors, 26 resistor segments, 62 parasitic capacitors |
| incaster_decap | 43,031 um2 | 1 transistor of 200 fingers, 1 resistor, 3 parasitic capacitors |
| incaster_match | 4,832 um2 | 4 MIM capacitors, 3 parasitic capacitors |

![incaster_core layout](incaster_core_layout.png)

![incaster_vga layout](incaster_vga_layout.png)

![incaster_iref layout](incaster_iref_layout.png)

![incaster_decap layout](incaster_decap_layout.png)

![incaster_match layout](incaster_match_layout.png)
