# gelid-window

gelid-window is a microwatt mains zero-crossing detector IP for a smart-home radio SoC on the sky130A process. The line reaches the pin PIN only through an external resistor, so the pin carries a current-limited copy of the line. A clamp holds PIN near +1.7 V and -0.7 V for most of the cycle, and the pin follows the line only in the few hundred millivolts around each crossing. Two comparators watch the pin, one tripping at ground and one at REF, about +200 mV taken from a divider on VDD. A three-input AND of their decisions and EN drives OUT, so OUT is a short pulse while PIN lies between ground and REF. Its ground-crossing edge lies within 2.5 us of the true line crossing, and the IP draws 2.55 to 2.79 uA over the corners. A second output, POL, follows the ground comparator alone, so it is high while PIN lies above ground and both of its edges mark crossings. The two pins HYS[1:0] set the hysteresis of both comparators, from the specified 20 mV at code 01 through 30 mV to about 120 mV for noisy lines.

```
 line --Rext--+------------ PIN ------+-------------------+------------------+
              |                       |                   |                  |
          pad and ESD             gw_clamp           gw_comp (lower)    gw_comp (upper)
          (outside the IP)        two nfet diodes    inp = PIN          inp = REF
                                  pw2nd diode with   inn = VSS          inn = PIN
                                  100 ohm poly            |                  |
                                            HYS[1:0] -----+------------------+
                                                          | lo               | hi
                                                          +----- gw_and -----+----- OUT
                                                          |        | EN
                                                          +--- buffer -------------- POL
 IBIAS --- gw_bias --- master node (vbp), vbc ---> tails and second-stage loads of both comparators
 VDD ----- gw_ref (9 x res_xhigh_po, PMOS switch, 1 pF MIM) --- REF = VDD/9
```

Each comparator's load is a pair of diodes and a cross-coupled pair, whose width ratio sets the hysteresis and whose area sets its spread under mismatch. The code switches two more cross-coupled fingers a side into that load: a long narrow one while HYS[0] is low, which raises the hysteresis by half, and a short one while HYS[1] is high, which raises it about sixfold. No code lies below the specified 20 mV, because a smaller hysteresis would not hold half its nominal value at 3 sigma of mismatch with loads small enough for the edge limit. Each switched finger has its gate switched, by a pass device to its node and a pull-down to VSS, so that an idle finger loads the regenerating nodes with its drain alone.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | core supply |
| VSS | ground | 0 V | ground and substrate |
| PIN | analog input | -1.0 V to VDD + 0.3 V | line through Rext, with the pad |
| IBIAS | analog | 0.73 to 1.02 V below VDD over the corners (bias bench) | 100 nA reference current sunk from this pin |
| EN | digital input | VSS or VDD | high enables; low holds OUT and POL low and stops every branch but IBIAS |
| HYS[1:0] | digital inputs | VSS or VDD | hysteresis code of both comparators, set before EN rises; 01 is the specified default |
| OUT | digital output | VSS to VDD | high while PIN is inside the window, valid for a 220 V or 110 V crossing that comes at least 20 us after EN rises |
| POL | digital output | VSS to VDD | high while PIN lies above ground, with the lower comparator's hysteresis, and low while EN is low |

HYS[1:0] are the pins hys1 and hys0 of the core. While EN is low the mirror gates stay on the bias master, since IBIAS flows anyway, and EN cuts the cascode bias branch, so that every cascoded branch of the comparators is off and only vbc and REF have to settle after EN rises. With EN rising 20 us before a 220 V or a 110 V crossing, the enable bench gives a pulse whose ground edge lies within 0.045 us of the edge after 50 us of lead at every corner, and whose width at 110 V is 3.01 to 3.61 us (rows enable_started and enable_pol_started, flat core). With only 5 us of lead it gives a pulse that starts 2.8 to 5.1 us after EN.

## Hysteresis codes

| HYS[1:0] | Nominal, held within 30% | Hysteresis, tt, slow_cold, fast_hot | 3 sigma low, tt, slow_cold, fast_hot, held at half the nominal | Ground edge at 220 V, tt, model | Rated line noise in 1 MHz | Ground-edge spread at the rated noise, 220 V and 110 V, tt |
|---|---|---|---|---|---|---|
| 00 | 30 mV | 31.7, 28.2, 31.7 mV | 24.6, 21.4, 25.1 mV | 1.78 us | 20 mV rms | not measured at tt, 0.62 us |
| 01 | 20 mV | 20.1, 18.4, 18.9 mV | 13.0, 11.7, 12.2 mV | 1.65 us | 20 mV rms | 0.25, 0.73 us |
| 10 | 125 mV | 126.0, 92.1, 144.7 mV | 112.9, 80.6, 131.0 mV | 2.24 us | 100 mV rms, missed at 110 V | 0.89 us, two pulses at 110 V |
| 11 | 120 mV | 120.4, 86.2, 139.0 mV | 106.1, 74.4, 124.5 mV | 2.13 us | 100 mV rms, missed at 110 V | 0.90 us, two pulses at 110 V |

The hysteresis is the lower comparator's, from the code bench (benches/codes.sp) on the flat core, which reads the lower comparator on POL and the upper one on OUT at a 1 mV/us ramp through 940 kOhm. The upper comparator's figures lie within 1.7 mV of these. The 3 sigma low figure is the mean less three standard deviations of 30 mismatch samples of the same bench at every corner (rows hysteresis_low_0 to hysteresis_low_3), whose codes 10 and 11 ramp at 2 mV/us to save run time, and the same samples hold each code's midpoint within 15 mV of ground at 3 sigma, at 11.1 mV at worst (code 10 at fast_hot). The ground edge is the model bench's, and the transistors give 1.68 us at code 01 (crossing220). A code is rated for a line noise when one pulse comes at each of ten falling and ten rising crossings, each inside 40 us of line under its own stretch of noise, at both line cases and every corner (benches/noisy.sp). Codes 00 and 01 hold 20 mV rms, except that at 220 V at tt the run of code 00 stops on a step of the kit's diode charge at PIN = -0.1 V. Codes 10 and 11 hold 100 mV rms at 220 V at every corner, but at 110 V both give two pulses at one crossing at tt, and some of their 110 V runs stop on the same diode step, so the largest code is not yet rated for 100 mV rms at 110 V. Those three rows are listed as open. The supply current at tt is 2.63 uA at every code (line220 at tt with each code through `signoff sim`, flat core).

## Results

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The rows of the whole circuit come from `signoff run signoff/gelid_window.toml`, which simulates the flat extraction of the assembled core, with the pad model and the kit's inverter as load. The hysteresis bench simulates the extracted comparator, and the model bench the extracted blocks. `signoff run signoff/core.toml` checks the assembled core's design rules and matches it against its schematic.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Pulses at each crossing, 220 V, 940 kOhm | exactly 1 | 1 | 1 at every corner | extracted core |
| Pulses in each half cycle, 220 V, with 2 mV rms line noise | exactly 1 | 1 | 1 at every corner | extracted core |
| Pulses in each half cycle, 110 V, with 2 mV rms line noise | exactly 1 | 1 | 1 at every corner | extracted core |
| Ground-crossing edge after the true crossing, 220 V | at most 2.5 us | 1.64 and 1.68 us | 1.68 us at tt | extracted core |
| The same with 0.7 pF at PIN beyond the pad | at most 2.37 us | 2.291 and 2.293 us | 2.302 us at slow_cold | extracted core |
| The same with 0.7 pF, mean and 3 sigma of 30 mismatch samples, the later of the two crossings, slow_cold | at most 2.5 us | | 2.377 us at slow_cold | extracted core |
| The same with 1.0 pF at PIN beyond the pad (stretch) | at most 2.37 us | 2.57 and 2.54 us | 2.57 us at slow_cold, not met | extracted core |
| Longest step across which an edge of OUT or POL is read, 220 V with 0, 0.7 and 1.0 pF, and 110 V | at most 5 ns | 1.5 ns | 1.6 ns at slow_cold | extracted core |
| Pulse width, 110 V, 470 kOhm | 2 to 8 us | 3.31 and 3.43 us | 3.00 us at slow_cold, 3.74 us at fast_hot | extracted core |
| Midpoint of the lower hysteresis, mean and 3 sigma of 30 mismatch samples | within 15 mV | -6.1 to 5.3 mV | -6.1 mV at tt | extracted comparator |
| Pin above VDD at the positive peak, 220 V | at most 0.3 V | -0.09 V | 0.18 V at slow_cold | extracted core |
| Pin at the negative peak, 220 V | at least -1.0 V | -0.72 V | -0.81 V at slow_cold | extracted core |
| Pin above VDD at the positive peak, 110 V | at most 0.3 V | -0.09 V | 0.18 V at slow_cold | extracted core |
| Pin at the negative peak, 110 V | at least -1.0 V | -0.72 V | -0.81 V at slow_cold | extracted core |
| Pin above VDD at the positive peak at the largest pin current, 253 V, 940 kOhm, no line noise | at most 0.3 V | -0.06 V | 0.20 V at slow_cold | extracted core |
| Pin at the negative peak at the largest pin current | at least -1.0 V | -0.73 V | -0.82 V at slow_cold | extracted core |
| Supply current over two cycles, IBIAS included | at most 4 uA (stretch 1.5 uA) | 2.63 uA, stretch not met | judged at tt only | extracted core |
| Current from PIN into VDD through the pad's diode, average, at 220 V, 110 V and the largest pin current | at most 1 nA | -0.001 nA | -0.03 nA at fast_hot (reverse leakage) | extracted core |
| False pulses with EN toggled near a 220 V and a 110 V crossing | none | 0 | 0 at every corner | extracted core |
| Pulse at a 220 V and a 110 V crossing 20 us or more after EN rises, with its ground edge within 0.1 us of the edge after 50 us of lead and, at 110 V, 2 to 8 us wide | exactly 1 | 1 | 1 at every corner | extracted core |
| Capacitance at PIN at 0 V with the pad | 1.15 to 1.35 pF | 1.225 pF | 1.179 pF at fast_hot | extracted core |
| OUT and POL with EN low and the line live | at most 0.18 V | | 0.13 mV at fast_hot | extracted core |
| Gate to well of the input pairs with EN low | at most 1.98 V | | 1.33 V at fast_hot | extracted core |
| Model pulse width against the transistors, 110 V, 470 kOhm | within 10% | 0.15 % | 0.38 % at slow_cold | model against extracted blocks, model bench |
| Model ground edge, 220 V | at most 2.5 us | 1.65 us | 1.65 us at tt | model |
| Model noise margin, 110 V and 220 V | at least 5 | 7.9, 10.6 | 7.2 at 110 V at slow_cold | model, estimate from .noise |
| POL's ground edges after the true crossing, 220 V | at most 2.5 us | 1.63 and 1.68 us | 1.68 us at tt | extracted core |
| The same with 0.7 pF at PIN beyond the pad | at most 2.37 us | 2.290 and 2.294 us | 2.305 us at slow_cold | extracted core |
| POL edges in each half cycle, 220 V and 110 V, with 2 mV rms line noise | exactly 1 | 1 | 1 at every corner | extracted core |
| Hysteresis of each code, both comparators | within 30% of 30, 20, 125 and 120 mV | see Hysteresis codes | 86.1 mV at code 11 at slow_cold against 84 mV | extracted core |
| Hysteresis of each code's lower comparator, mean less 3 sigma of 30 mismatch samples | at least half the nominal | see Hysteresis codes | 11.7 mV at code 01 at slow_cold against 10 mV | extracted core |
| Midpoint of each code's lower hysteresis, mean and 3 sigma of 30 mismatch samples | within 15 mV | -8.3 to 10.9 mV | 11.1 mV at code 10 at fast_hot | extracted core |
| Pulses at each of twenty crossings at the rated line noise of each code, 220 V and 110 V | exactly 1 | 1, and 2 at 110 V at codes 10 and 11 | 2 at 110 V at codes 10 and 11 at tt, not met | extracted core |

Each drawn block also has a configuration of its own, which checks it in KLayout's and Magic's design rules, matches it against its schematic, and holds one row on the block alone, extracted.

| Configuration | Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| signoff/gw_comp.toml | midpoint of the trip points | within 15 mV | 0.16 mV | 0.14 mV | 0.19 mV |
| signoff/gw_clamp.toml | PIN at +400 uA | at most 1.92 V | 1.744 V | 1.831 V | 1.673 V |
| signoff/gw_clamp.toml | PIN at -400 uA | at least -1.0 V | -0.789 V | -0.880 V | -0.698 V |
| signoff/gw_ref.toml | REF against VDD/9 | within 1 % | 0.032 % | 0.027 % | 0.036 % |
| signoff/gw_ref.toml | REF settling after EN | at most 10 us | 5.8 us | 7.3 us | 4.6 us |
| signoff/gw_bias.toml | comparator tail current, at its least headroom | 720 to 1080 nA | 853.2 nA | 843.6 nA | 858.2 nA |
| signoff/gw_and.toml | output errors over all input states | none | 0 | 0 | 0 |
| signoff/gw_and.toml | POL errors over all input states | none | 0 | 0 | 0 |
| signoff/core.toml | ground-crossing edge on the assembled core | at most 2.5 us | 1.68 us | 1.66 us | 1.65 us |

The model bench (gelid/characterize.py) characterises the extracted blocks at each corner, fits the model of gelid/model.py, and runs the whole circuit at 110 V to compare the pulse width. It also runs 30 mismatch samples of the lower comparator's trip ramps at every code, at fixed seeds 1 to 30, prints each code's hysteresis 3 sigma low with the noise margins there, and takes code 01's trip point in each direction 3 sigma away from ground, the falling trip below it and the rising trip above it. The allowance at PIN is the smaller of the two directions' capacitances at which the ground edge with that trip point reaches 2.5 us. The figures below come from the model bench at each corner (`signoff sim signoff/gelid_window.toml model`, the same bench that `signoff run` holds to its rows).

| Model figure | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| Pulse width, falling and rising crossing, 110 V | 3.33, 3.43 us | 3.00, 3.13 us | 3.63, 3.75 us | model |
| The same on transistors | 3.32, 3.43 us | 3.02, 3.13 us | 3.64, 3.74 us | extracted blocks |
| Ground edge, falling and rising crossing, 220 V, 940 kOhm | 1.61, 1.65 us | 1.60, 1.59 us | 1.57, 1.61 us | model |
| RC lag, falling and rising crossing, 220 V, 940 kOhm | 1.14, 1.14 us | 1.13, 1.13 us | 1.10, 1.10 us | model |
| Lower comparator delay at 97.7 mV/us, falling and rising | 0.37, 0.42 us | 0.36, 0.38 us | 0.36, 0.44 us | model |
| Ground edge with 0.5, 0.7 and 1.0 pF at PIN beyond the pad | 2.09, 2.27, 2.55 us | 2.08, 2.27, 2.55 us | 2.04, 2.22, 2.49 us | model |
| Lower trip point, mean and sigma of 30 mismatch samples, rising and falling | 9.7, 2.9 and -9.7, 2.3 mV | 8.8, 2.8 and -9.0, 2.2 mV | 9.2, 2.8 and -9.1, 2.2 mV | extracted blocks |
| Lower trip point 3 sigma from ground, rising and falling | 18.2, -16.5 mV | 17.2, -15.7 mV | 17.6, -15.8 mV | extracted blocks |
| Ground edge with those trip points, falling and rising crossing, 220 V | 1.68, 1.73 us | 1.67, 1.68 us | 1.64, 1.70 us | model |
| Capacitance allowed at PIN beyond the pad, falling and rising crossing, at those trip points | 0.87, 0.81 pF | 0.88, 0.87 pF | 0.91, 0.85 pF | model |
| Noise margin, half hysteresis over rms noise, 110 V and 220 V | 7.9, 10.6 | 7.2, 9.6 | 7.3, 9.7 | model, estimate from .noise |

The datasheet (doc/datasheet.rst) gives the electrical characteristics, the edge-error budget, the capacitance allowed at PIN, the largest pin current, the tolerated injection share, the noise estimate and the conditions that an integrator must know. In short, the IP allows 0.7 pF at PIN beyond the pad at code 01 (model allowance 0.81 pF at worst, model bench; on the extracted core the ground edge with 0.7 pF reaches 2.377 us at mean plus 3 sigma of 30 mismatch samples at slow_cold, row edge_error_board_mismatch, and the nominal edge passes edge_error_board with 68 ns to spare), takes at most 400 uA peak at PIN (clamp bench of signoff/gw_clamp.toml and linemax, extracted), and tolerated an injection share of 2.68e-2 of the negative line current in the injection runs of an earlier core, set by the 4 uA supply limit at fast_hot (`make injection`, extracted core). Those runs were not repeated on the present core, whose junction areas the injection bench now carries. No simulation bounds the real injection share.

The rows on pin capacitance, pin current into VDD, false pulses, start-up, the disabled state, POL, the hysteresis codes, the rated noise, the edge resolution, the board edge under mismatch and the blocks are the project's own, and the others are the specification's. The runs that answer the design review and the range runs at the crossings of process, supply, temperature and passives are recorded in the design review (doc/design_review.rst), and the failures met on the way in the design notes (doc/design_notes.rst). What is not met or not built yet is listed in signoff/pending, which `make test` prints.

## Layout

![gelid_window core](doc/layout.png)

The core is 110.6 x 147.8 um and is drawn by gdstk scripts in layout/, one a block, with the shared rows, contacts, rings and vias in layout/primitives.py and the core in layout/gelid_window.py. The clamp sits at the lower left inside a grounded p+ ring and an n-well collector ring tied to VSS, and PIN reaches it from the core's edge on a short 2.5 um met3 route. An n-well plate tied to VSS, tapped round its edge and across its middle, fills the space between the clamp and the row of gw_bias and gw_and. The two comparators sit at the top, about 44 um from the clamp, and a 0.4 um strap brings PIN to their gates along the core's edge. gw_bias and gw_and form the row between, and gw_ref takes the right side, with its nine divider units and two dummies drawn as 33 bars of 105.71 um in one guarded row. Each input pair is ABBA of two-finger units with a dummy at each end in a well of its own, the loads and the cross-coupled pair sit side by side in one row each with vss dummies at the ends, and every vbp mirror uses the bias master's 5 um finger. The code's fingers lie in rows of their own below the loads, the a and b halves of each row drawn as mirror images about the comparator's middle, with node a and node b dropping straight down on their own risers and a static gate track between them. The code's inverters sit beside the enable inverter, and HYS[1:0] enter on met2 at the comparator's right edge. The resistor bars, the MIM capacitor, the clamp diode and its series resistor come from the kit's own Magic generators, and the script draws the transistors and all wiring. Extraction models no substrate injection, so the clamp's rings and the plate are what limit it. The channel between the comparators and gw_ref carries every signal down to the pins on the core's bottom edge on met3 columns, and POL crosses the channel to its column on met4. `python3 doc/layout.py` redraws the picture above from build/gds/gelid_window.gds.

## Use

`make` and `make test` build the Python environment themselves. They create build/venv, install in it numpy, pytest and gdstk with their dependencies at the versions pinned in requirements.txt, and build it anew whenever that file changes. The Makefile puts build/venv/bin first on the path, so its own Python steps and the scripts of signoff's benches all run in that environment. matplotlib is pinned apart in requirements-plots.txt and installed by `make plots` alone.

The project needs ngspice 45, Magic and KLayout with the sky130A kit under `$PDK_ROOT`, Python 3 with its venv module, GNU make and patch, and `signoff`, the project's sign-off command, which checks the layouts and runs the benches at every corner and holds each figure to its limit. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. Run it through `make test`, whose path gives the planted faults' copies the layout script's environment. signoff/pending lists what is still open, which is the two stretch rows on the edge with 1.0 pF and on the supply current and three rows of the rated line noise, and `make test` prints it.

An SoC flow takes the core as a hard macro from two files that `make layout` writes. build/gds/gelid_window.gds is the layout, and build/lef/gelid_window.lef its abstract, of CLASS BLOCK with the core's size. The LEF gives every port as a pin on the met3 shape under its label: PIN on the left edge, and IBIAS, EN, HYS[1:0], OUT, POL, VDD and VSS at the bottom edge, where VDD and VSS are the core's met3 trunks. li1, met1 and met2 are obstructed over the whole core, and met3 and met4 where the core draws them, so the SoC's router may cross the core on met5, and on met4 away from gw_ref's capacitor and POL's crossing. The flow places the LEF's macro, routes to its pins, and streams the GDS in at the macro's origin. signoff's lef check in signoff/core.toml holds the LEF to the layout.

| Command | What it does |
|---|---|
| `make` | builds the Python environment, draws the layout, runs crossing220 at tt and prints its figures |
| `make test` | builds the Python environment, draws the layout, runs the pytest tests, then `signoff run` on each configuration in signoff/ |
| `make layout` | writes the GDS of every block and of the core into build/gds/, and the core's LEF into build/lef/ |
| `make gmid` | writes the gm/ID tables in gelid/tables/ from the kit's devices |
| `make powerup`, `make injection`, `make disabled`, `make pincap`, `make clamp`, `make startup` | the runs that answer the design review |
| `make ranges` | the blocks' and the crossing benches at the six range corners of benches/ranges.toml |
| `make plots` | adds matplotlib to the environment, runs the crossing220, hysteresis and model benches and redraws the datasheet's plots with doc/plots.py |

`.ci/run` installs make and patch, checks that the other tools and the kit are on the machine, and calls `make test`.

## Repository

| Path | Contents |
|---|---|
| cells/ | one ngspice subcircuit a block, and the top cell gelid_window |
| layout/ | one gdstk script a block, their shared primitives, and the core's script, which draws them all |
| benches/ | ngspice decks, the model's block decks in model/, the pad model and the range-run configuration |
| gelid/ | waveform measurement, the model and its characterisation, and the gm/ID tables with their generator |
| signoff/ | the configurations, the locked limits, the shared corners and the open items |
| tests/ | pytest tests, their inputs in cases/ and planted faults in faults/ |
| doc/ | datasheet, design review, design notes, and the plots with their scripts |
