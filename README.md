# gelid-window

gelid-window is a microwatt mains zero-crossing detector IP for a smart-home radio SoC on the sky130A process. The line reaches the pin PIN only through an external resistor, so the pin carries a current-limited copy of the line. A clamp holds PIN near +1.7 V and -0.7 V for most of the cycle, and the pin follows the line only in the few hundred millivolts around each crossing. Two comparators watch the pin, one tripping at ground and one at REF, about +200 mV taken from a divider on VDD. A three-input AND of their decisions and EN drives OUT, so OUT is a short pulse while PIN lies between ground and REF. Its ground-crossing edge lies within 2.5 us of the true line crossing, and the IP draws about 1 uA.

```
 line --Rext--+------------ PIN ------+-------------------+------------------+
              |                       |                   |                  |
          pad and ESD             gw_clamp           gw_comp (lower)    gw_comp (upper)
          (outside the IP)        two nfet diodes    inp = PIN          inp = REF
                                  pw2nd diode with   inn = VSS          inn = PIN
                                  100 ohm poly
                                                          | lo               | hi
                                                          +----- gw_and -----+----- OUT
                                                                   | EN
 IBIAS --- gw_bias --- vbp, vbc ---> tails and second-stage loads of both comparators
 VDD ----- gw_ref (9 x res_xhigh_po, PMOS switch, 1 pF MIM) --- REF = VDD/9
```

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | core supply |
| VSS | ground | 0 V | ground and substrate |
| PIN | analog input | -1.0 V to VDD + 0.3 V | line through Rext, with the pad |
| IBIAS | analog | 0.69 to 0.99 V below VDD over the corners (bias bench) | 100 nA reference current sunk from this pin |
| EN | digital input | VSS or VDD | high enables; low holds OUT low and stops every branch but IBIAS |
| OUT | digital output | VSS to VDD | high while PIN is inside the window, valid for a crossing that comes at least 20 us after EN rises |

The enable bench gives the normal pulse with EN rising 20 us before the crossing at every corner, which the row enable_started holds. At slow_cold with the extracted blocks, 15 us of lead gives a pulse that starts 0.25 us late and 12 us gives none, and no lead gives a false pulse.

## Results

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The rows of the whole circuit come from `signoff run signoff/gelid_window.toml`, which simulates the extracted layouts of the five blocks (and of the output load inverter) wired by the top cell's schematic. The row on the assembled core comes from `signoff run signoff/core.toml`, which simulates the whole core extracted flat.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Pulses at each crossing, 220 V, 940 kOhm | exactly 1 | 1 | 1 at every corner | extracted blocks |
| Pulses in each half cycle, 220 V, with 2 mV rms line noise | exactly 1 | 1 | 1 at every corner | extracted blocks |
| Pulses in each half cycle, 110 V, with 2 mV rms line noise | exactly 1 | 1 | 1 at every corner | extracted blocks |
| Ground-crossing edge after the true crossing, 220 V | at most 2.5 us | 1.80 and 1.89 us | 1.90 us at slow_cold | extracted blocks |
| The same on the assembled core | at most 2.5 us | 1.84 and 1.95 us | 1.95 us at slow_cold | extracted core |
| Pulse width, 110 V, 470 kOhm | 2 to 8 us | 3.29 and 3.35 us | 2.91 us at slow_cold, 3.71 us at fast_hot | extracted blocks |
| Midpoint of the lower hysteresis, mean and 3 sigma of 30 mismatch samples | within 15 mV | -10.3 to 9.1 mV | -10.5 mV at slow_cold | extracted blocks |
| Pin above VDD at the positive peak, 220 V | at most 0.3 V | -0.09 V | 0.18 V at slow_cold | extracted blocks |
| Pin at the negative peak, 220 V | at least -1.0 V | -0.72 V | -0.81 V at slow_cold | extracted blocks |
| Pin above VDD at the positive peak, 110 V | at most 0.3 V | -0.09 V | 0.18 V at slow_cold | extracted blocks |
| Pin at the negative peak, 110 V | at least -1.0 V | -0.72 V | -0.81 V at slow_cold | extracted blocks |
| Supply current over two cycles, IBIAS included | at most 4 uA (stretch 1.5 uA) | 1.04 uA | judged at tt only | extracted blocks |
| Current from PIN into VDD through the pad's diode, average over two cycles, 220 V and 110 V | at most 1 nA | -0.001 nA | -0.03 nA at fast_hot (reverse leakage) | extracted blocks |
| False pulses with EN toggled near a 220 V crossing | none | 0 | 0 at every corner | extracted blocks |
| Correct pulse at a crossing 20 us or more after EN rises | exactly 1 | 1 | 1 at every corner | extracted blocks |
| Capacitance at PIN at 0 V with the pad | 1.15 to 1.35 pF | 1.183 pF | 1.165 pF at fast_hot | extracted blocks |
| OUT with EN low and the line live | at most 0.18 V | | 0.1 mV at fast_hot | extracted blocks |
| Gate to well of the input pairs with EN low | at most 1.98 V | | 1.34 V at fast_hot | extracted blocks |
| Model pulse width against the transistors, 110 V, 470 kOhm | within 10% | 1.57 % | 1.57 % at tt (0.88 % at slow_cold and fast_hot) | model against extracted blocks, model bench |

Each drawn block also has a configuration of its own, which checks it in KLayout's and Magic's design rules, matches it against its schematic, and holds one row on the block alone, extracted.

| Configuration | Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| signoff/gw_comp.toml | midpoint of the trip points | within 15 mV | 0.16 mV | 0.10 mV | 0.23 mV |
| signoff/gw_clamp.toml | PIN at +331 uA | at most 1.92 V | 1.714 V | 1.805 V | 1.640 V |
| signoff/gw_clamp.toml | PIN at -331 uA | at least -1.0 V | -0.780 V | -0.872 V | -0.689 V |
| signoff/gw_ref.toml | REF against VDD/9 | within 1 % | 0.032 % | 0.027 % | 0.036 % |
| signoff/gw_ref.toml | REF settling after EN | at most 10 us | 5.8 us | 7.3 us | 4.6 us |
| signoff/gw_bias.toml | comparator tail current, at its least headroom | 240 to 360 nA | 284.7 nA | 281.4 nA | 283.0 nA |
| signoff/gw_and.toml | output errors over all input states | none | 0 | 0 | 0 |
| signoff/core.toml | ground-crossing edge on the assembled core | at most 2.5 us | 1.95 us | 1.95 us | 1.91 us |

The model bench (gelid/characterize.py) characterises the extracted blocks at each corner, fits the model of gelid/model.py, and runs the whole circuit at 110 V to compare the pulse width. The figures below come from the model bench of `signoff run signoff/gelid_window.toml` at each corner.

| Model figure | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| Pulse width, falling and rising crossing, 110 V | 3.24, 3.35 us | 2.93, 3.04 us | 3.58, 3.68 us | model |
| The same on transistors | 3.29, 3.35 us | 2.91, 3.01 us | 3.55, 3.71 us | extracted blocks |
| Ground edge, 220 V, 940 kOhm | 1.88 us | 1.88 us | 1.84 us | model |
| RC lag, 220 V, 940 kOhm | 1.11 us | 1.13 us | 1.10 us | model |
| Noise margin, half hysteresis over rms noise, 110 V and 220 V | 7.8, 10.4 | 7.9, 10.6 | 6.9, 9.1 | model, estimate from .noise |

The datasheet (doc/datasheet.rst) gives the electrical characteristics, the edge-error budget, the noise estimate and the conditions that an integrator must know.

The rows on pin capacitance, pin current into VDD, false pulses, start-up, the disabled state and the blocks are the project's own, and the others are the specification's. The runs that answer the design review and the range runs at the crossings of process, supply, temperature and passives are recorded in the design review (doc/design_review.rst), and the failures met on the way in the design notes (doc/design_notes.rst). What is not met or not built yet is listed in signoff/pending, which `signoff run` prints.

## Layout

![gelid_window core](doc/layout.png)

The core is 92.9 x 147.8 um and is drawn by gdstk scripts in layout/, one a block, with the shared rows, contacts, rings and vias in layout/primitives.py and the core in layout/gelid_window.py. The clamp sits at the lower left inside a grounded p+ ring and an n-well collector ring tied to VSS, and PIN reaches it from the core's edge on a short 2.5 um met3 route. The two comparators sit at the top, about 64 um from the clamp, and a 0.4 um strap brings PIN to their gates along the core's edge. gw_bias and gw_and form the row between, and gw_ref takes the right side, with its nine divider units and two dummies drawn as 33 bars of 105.71 um in one guarded row. Each input pair is ABBA of two-finger units with a dummy at each end in a well of its own, the loads and the cross-coupled pair are interdigitated, and every vbp mirror uses the bias master's 5 um finger. The resistor bars, the MIM capacitor, the clamp diode and its series resistor come from the kit's own Magic generators, and the script draws the transistors and all wiring. Extraction models no substrate injection, so the clamp's rings are what limits it. `python3 doc/layout.py` redraws the picture above from build/gds/gelid_window.gds.

## Use

`make` and `make test` build the Python environment themselves. They create build/venv, install in it numpy, pytest and gdstk with their dependencies at the versions pinned in requirements.txt, and build it anew whenever that file changes. The Makefile puts build/venv/bin first on the path, so its own Python steps and the scripts of signoff's benches all run in that environment. matplotlib is pinned apart in requirements-plots.txt and installed by `make plots` alone.

The project needs ngspice 45, Magic and KLayout with the sky130A kit under `$PDK_ROOT`, Python 3 with its venv module, GNU make and patch, and `signoff`, the project's sign-off command, which checks the layouts and runs the benches at every corner and holds each figure to its limit. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. The runs of every configuration in signoff/ end SIGNOFF PASS, and signoff/pending holds no row.

| Command | What it does |
|---|---|
| `make` | builds the Python environment, draws the layout, runs crossing220 at tt and prints its figures |
| `make test` | builds the Python environment, draws the layout, runs the pytest tests, then `signoff run` on each configuration in signoff/ |
| `make layout` | writes the GDS of every block and of the core into build/gds/ |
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
