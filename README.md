# gelid-window

gelid-window is a microwatt mains zero-crossing detector IP for a smart-home radio SoC on the sky130A process. The line reaches the pin PIN only through an external resistor, so the pin carries a current-limited copy of the line. A clamp holds PIN near +1.7 V and -0.7 V for most of the cycle, and the pin follows the line only in the few hundred millivolts around each crossing. Two comparators watch the pin, one tripping at ground and one at REF, about +200 mV taken from a divider on VDD. A three-input AND of their decisions and EN drives OUT, so OUT is a short pulse while PIN lies between ground and REF. Its ground-crossing edge lies within 2.5 us of the true line crossing, and the IP draws about 1 uA.

```
 line --Rext--+------------ PIN ------+-------------------+------------------+
              |                       |                   |                  |
          pad and ESD             gw_clamp           gw_comp (lower)    gw_comp (upper)
          (outside the IP)        two nfet diodes    inp = PIN          inp = REF
                                  pw2nd diode        inn = VSS          inn = PIN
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
| IBIAS | analog | 0.7 to 1.0 V below VDD over the corners | 100 nA reference current sunk from this pin |
| EN | digital input | VSS or VDD | high enables; low holds OUT low and stops every branch but IBIAS |
| OUT | digital output | VSS to VDD | high while PIN is inside the window, valid from 20 us after EN rises |

## Results

Every figure below is from the schematic, simulated by `signoff run signoff/gelid_window.toml` in ngspice with the kit's models. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The core is not drawn yet, so no figure comes from an extracted layout.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Pulses at each crossing, 220 V, 940 kOhm | exactly 1 | 1 | 1 at every corner |
| Pulses in each half cycle, 220 V, with 2 mV rms line noise | exactly 1 | 1 | 1 at every corner |
| Pulses in each half cycle, 110 V, with 2 mV rms line noise | exactly 1 | 1 | 1 at every corner |
| Ground-crossing edge after the true crossing, 220 V | at most 2.5 us | 1.75 and 1.85 us | 1.85 us at tt |
| Pulse width, 110 V, 470 kOhm | 2 to 8 us | 3.30 and 3.38 us | 2.95 us at slow_cold, 3.71 us at fast_hot |
| Midpoint of the lower hysteresis, mean and 3 sigma of 30 mismatch samples | within 15 mV | -8.3 to 8.4 mV | -8.6 mV at slow_cold |
| Pin above VDD at the positive peak, 220 V | at most 0.3 V | -0.09 V | 0.18 V at slow_cold |
| Pin at the negative peak, 220 V | at least -1.0 V | -0.73 V | -0.81 V at slow_cold |
| Pin above VDD at the positive peak, 110 V | at most 0.3 V | -0.09 V | 0.18 V at slow_cold |
| Pin at the negative peak, 110 V | at least -1.0 V | -0.73 V | -0.81 V at slow_cold |
| Supply current over two cycles, IBIAS included | at most 4 uA (stretch 1.5 uA) | 1.05 uA | judged at tt only |
| Capacitance at PIN at 0 V with the pad | 1.15 to 1.35 pF | 1.175 pF | 1.159 pF at fast_hot |
| OUT with EN low and the line live | at most 0.18 V | | 0.1 mV at fast_hot |
| Gate to well of the input pairs with EN low | at most 1.98 V | | 1.52 V at fast_hot |
| Model pulse width against the transistors | within 10% | not built yet | |

The rows on pin capacitance and on the disabled state are the project's own, and the others are the specification's. The longest bench, line220, takes 193 to 194 s at each corner, and the whole run takes about 4 minutes on 8 cores.

The runs that answer the design review are recorded in the design review (doc/design_review.rst), and the failures met on the way in the design notes (doc/design_notes.rst). What is not met or not built yet is listed in signoff/pending, which `signoff run` prints.

## Use

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy and pytest, GNU make and patch, and `signoff`, the project's sign-off command, which runs the benches at every corner and holds each figure to its limit. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. At present the run ends SIGNOFF OPEN, because the model and the layout are still open items.

| Command | What it does |
|---|---|
| `make` | runs crossing220 at tt and prints its figures |
| `make test` | runs the pytest tests, then `signoff run` on each configuration in signoff/ |
| `make gmid` | writes the gm/ID tables in gelid/tables/ from the kit's devices |
| `make powerup`, `make injection`, `make disabled`, `make pincap` | the runs that answer the design review |

`.ci/run` installs what the tests use and calls `make test`.

## Repository

| Path | Contents |
|---|---|
| cells/ | one ngspice subcircuit a block, and the top cell gelid_window |
| benches/ | ngspice decks and the pad model |
| gelid/ | waveform measurement and the gm/ID tables with their generator |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | pytest tests, their inputs in cases/ and planted faults in faults/ |
| doc/ | design review and design notes |
