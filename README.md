# gelid-window

gelid-window is a microwatt mains zero-crossing detector IP for a smart-home radio SoC on the sky130A process. The line reaches the pin PIN only through an external resistor, so the pin carries a current-limited copy of the line. A clamp holds PIN near +1.7 V and -0.7 V for most of the cycle, and the pin follows the line only in the few hundred millivolts around each crossing. Two comparators watch the pin, one tripping at ground and one at REF, about +200 mV taken from a divider on VDD. A three-input AND of their decisions and EN drives OUT, so OUT is a short pulse while PIN lies between ground and REF. Its ground-crossing edge lies within 2.5 us of the true line crossing, and the IP draws about 2.6 uA. A second output, POL, follows the ground comparator alone, so it is high while PIN lies above ground and both of its edges mark crossings. The two pins HYS[1:0] set the hysteresis of both comparators, from the specified 20 mV at code 01 through 30 mV to about 120 mV for noisy lines.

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

HYS[1:0] are the pins hys1 and hys0 of the core. While EN is low the mirror gates stay on the bias master, since IBIAS flows anyway, and EN cuts the cascode bias branch, so that every cascoded branch of the comparators is off and only vbc and REF have to settle after EN rises. With EN rising 20 us before a 220 V or a 110 V crossing, the enable bench gives a pulse whose ground edge lies within 0.032 us of the edge after 50 us of lead at every corner, and whose width at 110 V is 3.01 to 3.61 us (rows enable_started and enable_pol_started, flat core). With only 5 us of lead it gives a pulse that starts 4.0 to 6.5 us after EN.

## Hysteresis codes

| HYS[1:0] | Hysteresis, tt, slow_cold, fast_hot | Nominal, held within 30% | Sigma of the hysteresis under mismatch, tt, at 4 mV/us | Ground edge at 220 V, tt, model | Rated line noise in 1 MHz | Ground-edge spread at the rated noise, 220 V and 110 V, tt |
|---|---|---|---|---|---|---|
| 00 | 9.6, 9.9, 7.7 mV | 10 mV | 3.5 mV | 1.70 us | 20 mV rms | 0.36, 0.59 us |
| 01 | 19.4, 19.5, 16.8 mV | 20 mV | 4.0 mV | 1.66 us | 20 mV rms | 0.36, 0.62 us |
| 10 | 107.9, 81.6, 114.5 mV | 100 mV | 5.8 mV | 2.18 us | 20 mV rms | 0.31, 0.79 us |
| 11 | 119.7, 93.8, 126.2 mV | 110 mV | 6.1 mV | 2.18 us | 100 mV rms | 1.43, 2.29 us |

The hysteresis is the lower comparator's, from the code bench (benches/codes.sp) on the flat core, which reads the lower comparator on POL and the upper one on OUT at a 1 mV/us ramp through 940 kOhm. The upper comparator's figures lie within 1.2 mV of these. The sigma comes from the 30 mismatch samples of the same bench at 4 mV/us, whose delay adds 6 to 9 mV to the mean hysteresis at tt. The midpoint stays within 15 mV of ground at 3 sigma for every code at every corner, at 11.8 mV at worst (code 11 at tt). No row holds the hysteresis of a mismatched part, and the nominal figures of codes 00 and 01 are not a bound for one part: at 4 mV/us the mean less three sigma is 7.7 and 13.9 mV at tt. At code 01 a part 3 sigma low keeps 8.5 mV at tt and 6.9 mV at fast_hot in the model bench's 30 mismatch samples of the lower comparator at 0.5 mV/us, and if the sigma of code 00 is the same at that ramp, such a part keeps almost no hysteresis at code 00. The ground edge is the model bench's figure, and the transistors give 1.72 us at code 01 (crossing220). A code is rated for a line noise when one pulse comes at each of ten falling and ten rising crossings at both line cases and every corner (benches/noisy.sp). Wherever the simulation finished, codes 00 and 01 gave one pulse a crossing up to 50 mV and code 10 up to 100 mV (`signoff sim` at 5 to 100 mV), but some of those runs stopped on a step of the kit's diode charge at PIN = -0.1 V, as the design notes record, so they are rated at the highest level whose runs all finished. The supply current at tt is 1.46 uA at every code (line220 at tt with each code through `signoff sim`, flat core).

## Results

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The rows of the whole circuit come from `signoff run signoff/gelid_window.toml`, which simulates the flat extraction of the assembled core, with the pad model and the kit's inverter as load. The hysteresis bench simulates the extracted comparator, and the model bench the extracted blocks. `signoff run signoff/core.toml` checks the assembled core's design rules and matches it against its schematic.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Pulses at each crossing, 220 V, 940 kOhm | exactly 1 | 1 | 1 at every corner | extracted core |
| Pulses in each half cycle, 220 V, with 2 mV rms line noise | exactly 1 | 1 | 1 at every corner | extracted core |
| Pulses in each half cycle, 110 V, with 2 mV rms line noise | exactly 1 | 1 | 1 at every corner | extracted core |
| Ground-crossing edge after the true crossing, 220 V | at most 2.5 us | 1.66 and 1.72 us | 1.72 us at slow_cold | extracted core |
| The same with 0.7 pF at PIN beyond the pad | at most 2.37 us | 2.311 and 2.331 us | 2.367 us at slow_cold | extracted core |
| The same with 0.7 pF, mean and 3 sigma of 30 mismatch samples, the later of the two crossings, slow_cold | at most 2.5 us | | 2.473 us at slow_cold | extracted core |
| The same with 1.0 pF at PIN beyond the pad (stretch) | at most 2.37 us | 2.59 and 2.58 us | 2.63 us at slow_cold, not met | extracted core |
| Longest step across which an edge of OUT or POL is read, 220 V with 0, 0.7 and 1.0 pF, and 110 V | at most 5 ns | 2.1 ns | 2.1 ns at tt | extracted core |
| Pulse width, 110 V, 470 kOhm | 2 to 8 us | 3.29 and 3.41 us | 2.98 us at slow_cold, 3.73 us at fast_hot | extracted core |
| Midpoint of the lower hysteresis, mean and 3 sigma of 30 mismatch samples | within 15 mV | -9.5 to 9.2 mV | -9.5 mV at tt | extracted comparator |
| Pin above VDD at the positive peak, 220 V | at most 0.3 V | -0.09 V | 0.18 V at slow_cold | extracted core |
| Pin at the negative peak, 220 V | at least -1.0 V | -0.72 V | -0.81 V at slow_cold | extracted core |
| Pin above VDD at the positive peak, 110 V | at most 0.3 V | -0.09 V | 0.18 V at slow_cold | extracted core |
| Pin at the negative peak, 110 V | at least -1.0 V | -0.72 V | -0.81 V at slow_cold | extracted core |
| Pin above VDD at the positive peak at the largest pin current, 253 V, 940 kOhm, no line noise | at most 0.3 V | -0.06 V | 0.20 V at slow_cold | extracted core |
| Pin at the negative peak at the largest pin current | at least -1.0 V | -0.73 V | -0.82 V at slow_cold | extracted core |
| Supply current over two cycles, IBIAS included | at most 4 uA (stretch 1.5 uA) | 1.46 uA | judged at tt only | extracted core |
| Current from PIN into VDD through the pad's diode, average, at 220 V, 110 V and the largest pin current | at most 1 nA | -0.001 nA | -0.03 nA at fast_hot (reverse leakage) | extracted core |
| False pulses with EN toggled near a 220 V and a 110 V crossing | none | 0 | 0 at every corner | extracted core |
| Pulse at a 220 V and a 110 V crossing 20 us or more after EN rises, with its ground edge within 0.1 us of the edge after 50 us of lead and, at 110 V, 2 to 8 us wide | exactly 1 | 1 | 1 at every corner | extracted core |
| Capacitance at PIN at 0 V with the pad | 1.15 to 1.35 pF | 1.223 pF | 1.197 pF at fast_hot | extracted core |
| OUT and POL with EN low and the line live | at most 0.18 V | | 0.1 mV at fast_hot | extracted core |
| Gate to well of the input pairs with EN low | at most 1.98 V | | 1.32 V at fast_hot | extracted core |
| Model pulse width against the transistors, 110 V, 470 kOhm | within 10% | 0.12 % | 0.34 % at slow_cold | model against extracted blocks, model bench |
| Model ground edge, 220 V | at most 2.5 us | 1.66 us | 1.66 us at tt | model |
| Model noise margin, 110 V and 220 V | at least 5 | 7.4, 9.9 | 6.4 at 110 V at fast_hot | model, estimate from .noise |
| POL's ground edges after the true crossing, 220 V | at most 2.5 us | 1.65 and 1.72 us | 1.73 us at slow_cold | extracted core |
| The same with 0.7 pF at PIN beyond the pad | at most 2.37 us | 2.309 and 2.332 us | 2.372 us at slow_cold, not met | extracted core |
| POL edges in each half cycle, 220 V and 110 V, with 2 mV rms line noise | exactly 1 | 1 | 1 at every corner | extracted core |
| Hysteresis of each code, both comparators | within 30% of 10, 20, 100 and 110 mV | see Hysteresis codes | 7.7 mV at code 00 at fast_hot | extracted core |
| Midpoint of each code's lower hysteresis, mean and 3 sigma of 30 mismatch samples | within 15 mV | -11.2 to 11.8 mV | 11.8 mV at code 11 at tt | extracted core |
| Pulses at each of twenty crossings at the rated line noise of each code, 220 V and 110 V | exactly 1 | 1 | 1 at every corner | extracted core |

Each drawn block also has a configuration of its own, which checks it in KLayout's and Magic's design rules, matches it against its schematic, and holds one row on the block alone, extracted.

| Configuration | Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| signoff/gw_comp.toml | midpoint of the trip points | within 15 mV | 0.10 mV | 0.07 mV | 0.13 mV |
| signoff/gw_clamp.toml | PIN at +400 uA | at most 1.92 V | 1.744 V | 1.831 V | 1.673 V |
| signoff/gw_clamp.toml | PIN at -400 uA | at least -1.0 V | -0.789 V | -0.880 V | -0.698 V |
| signoff/gw_ref.toml | REF against VDD/9 | within 1 % | 0.032 % | 0.027 % | 0.036 % |
| signoff/gw_ref.toml | REF settling after EN | at most 10 us | 5.8 us | 7.3 us | 4.6 us |
| signoff/gw_bias.toml | comparator tail current, at its least headroom | 360 to 540 nA | 426.9 nA | 422.1 nA | 429.1 nA |
| signoff/gw_and.toml | output errors over all input states | none | 0 | 0 | 0 |
| signoff/gw_and.toml | POL errors over all input states | none | 0 | 0 | 0 |
| signoff/core.toml | ground-crossing edge on the assembled core | at most 2.5 us | 1.72 us | 1.72 us | 1.66 us |

The model bench (gelid/characterize.py) characterises the extracted blocks at each corner, fits the model of gelid/model.py, and runs the whole circuit at 110 V to compare the pulse width. It also runs 30 mismatch samples of the lower comparator's trip ramp at code 01, at fixed seeds 1 to 30, and takes each direction's trip point 3 sigma away from ground, the falling trip below it and the rising trip above it. The allowance at PIN is the smaller of the two directions' capacitances at which the ground edge with that trip point reaches 2.5 us. The figures below come from the model bench at each corner (`signoff sim signoff/gelid_window.toml model`, the same bench that `signoff run` holds to its rows).

| Model figure | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| Pulse width, falling and rising crossing, 110 V | 3.32, 3.41 us | 3.00, 3.11 us | 3.65, 3.72 us | model |
| The same on transistors | 3.32, 3.42 us | 3.01, 3.10 us | 3.65, 3.73 us | extracted blocks |
| Ground edge, falling and rising crossing, 220 V, 940 kOhm | 1.63, 1.66 us | 1.64, 1.65 us | 1.59, 1.63 us | model |
| RC lag, falling and rising crossing, 220 V, 940 kOhm | 1.14, 1.14 us | 1.12, 1.13 us | 1.11, 1.11 us | model |
| Lower comparator delay at 97.7 mV/us, falling and rising | 0.39, 0.46 us | 0.39, 0.44 us | 0.38, 0.47 us | model |
| Ground edge with 0.5, 0.7 and 1.0 pF at PIN beyond the pad | 2.10, 2.29, 2.56 us | 2.11, 2.30, 2.58 us | 2.05, 2.23, 2.50 us | model |
| Lower trip point, mean and sigma of 30 mismatch samples, rising and falling | 9.7, 2.7 and -9.8, 3.2 mV | 9.8, 2.6 and -9.9, 3.1 mV | 8.5, 2.5 and -8.5, 3.0 mV | extracted blocks |
| Lower trip point 3 sigma from ground, rising and falling | 17.7, -19.3 mV | 17.7, -19.3 mV | 16.1, -17.4 mV | extracted blocks |
| Ground edge with those trip points, falling and rising crossing, 220 V | 1.74, 1.75 us | 1.74, 1.73 us | 1.69, 1.71 us | model |
| Capacitance allowed at PIN beyond the pad, falling and rising crossing, at those trip points | 0.81, 0.79 pF | 0.81, 0.82 pF | 0.87, 0.84 pF | model |
| Noise margin, half hysteresis over rms noise, 110 V and 220 V | 7.4, 9.9 | 7.5, 10.0 | 6.4, 8.5 | model, estimate from .noise |

The datasheet (doc/datasheet.rst) gives the electrical characteristics, the edge-error budget, the capacitance allowed at PIN, the largest pin current, the tolerated injection share, the noise estimate and the conditions that an integrator must know. In short, the IP allows 0.7 pF at PIN beyond the pad at code 01 (model allowance 0.79 pF at worst, model bench; on the extracted core the ground edge with 0.7 pF reaches 2.473 us at mean plus 3 sigma of 30 mismatch samples at slow_cold, row edge_error_board_mismatch, and the nominal edge passes edge_error_board by 3.5 ns, while POL's misses pol_edge_error_board by 1.9 ns), takes at most 400 uA peak at PIN (clamp bench of signoff/gw_clamp.toml and linemax, extracted), and tolerated an injection share of 2.68e-2 of the negative line current in the injection runs of the previous core, set by the 4 uA supply limit at fast_hot (`make injection`, extracted core). Those runs were not repeated on the present core, whose junction areas the injection bench now carries. No simulation bounds the real injection share.

The rows on pin capacitance, pin current into VDD, false pulses, start-up, the disabled state, POL, the hysteresis codes, the rated noise, the edge resolution, the board edge under mismatch and the blocks are the project's own, and the others are the specification's. The runs that answer the design review and the range runs at the crossings of process, supply, temperature and passives are recorded in the design review (doc/design_review.rst), and the failures met on the way in the design notes (doc/design_notes.rst). What is not met or not built yet is listed in signoff/pending, which `make test` prints.

## Layout

![gelid_window core](doc/layout.png)

The core is 110.6 x 147.8 um and is drawn by gdstk scripts in layout/, one a block, with the shared rows, contacts, rings and vias in layout/primitives.py and the core in layout/gelid_window.py. The clamp sits at the lower left inside a grounded p+ ring and an n-well collector ring tied to VSS, and PIN reaches it from the core's edge on a short 2.5 um met3 route. An n-well plate tied to VSS, tapped round its edge and across its middle, fills the space between the clamp and the row of gw_bias and gw_and. The two comparators sit at the top, about 44 um from the clamp, and a 0.4 um strap brings PIN to their gates along the core's edge. gw_bias and gw_and form the row between, and gw_ref takes the right side, with its nine divider units and two dummies drawn as 33 bars of 105.71 um in one guarded row. Each input pair is ABBA of two-finger units with a dummy at each end in a well of its own, the loads and the cross-coupled pair sit side by side in one row each with vss dummies at the ends, and every vbp mirror uses the bias master's 5 um finger. The code's fingers lie in rows of their own below the loads, the a and b halves of each row drawn as mirror images about the comparator's middle, with node a and node b dropping straight down on their own risers and a static gate track between them. The code's inverters sit beside the enable inverter, and HYS[1:0] enter on met2 at the comparator's right edge. The resistor bars, the MIM capacitor, the clamp diode and its series resistor come from the kit's own Magic generators, and the script draws the transistors and all wiring. Extraction models no substrate injection, so the clamp's rings and the plate are what limit it. The channel between the comparators and gw_ref carries every signal down to the pins on the core's bottom edge on met3 columns, and POL crosses the channel to its column on met4. `python3 doc/layout.py` redraws the picture above from build/gds/gelid_window.gds.

## Use

`make` and `make test` build the Python environment themselves. They create build/venv, install in it numpy, pytest and gdstk with their dependencies at the versions pinned in requirements.txt, and build it anew whenever that file changes. The Makefile puts build/venv/bin first on the path, so its own Python steps and the scripts of signoff's benches all run in that environment. matplotlib is pinned apart in requirements-plots.txt and installed by `make plots` alone.

The project needs ngspice 45, Magic and KLayout with the sky130A kit under `$PDK_ROOT`, Python 3 with its venv module, GNU make and patch, and `signoff`, the project's sign-off command, which checks the layouts and runs the benches at every corner and holds each figure to its limit. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. Run it through `make test`, whose path gives the planted faults' copies the layout script's environment. signoff/pending lists what is still open, which is one stretch row and POL's edge with 0.7 pF at slow_cold, and `make test` prints it.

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
