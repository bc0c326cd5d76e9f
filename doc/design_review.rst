Design review
=============

The plan was reviewed before design work began, by hand calculation from the specification, the plan, the locked limits and the kit's model files. Each finding below was worked as a concrete failing case. The table keeps the result together with the fix and the test or run that covers it. The results of those runs follow the table.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 16 8 30 24 18

   * - Item
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R1
     - Substrate injection from the negative clamp
     - serious
     - At each negative peak the clamp diode injects up to 331 uA of electrons. A grounded p+ ring collects none. If the lower comparator's tail well collects enough of it, the tail starves, lo reads high with PIN near -0.8 V, and OUT pulses through the negative half cycle.
     - An n-well collector ring tied to VSS around the clamp outside its p+ ring, and the comparator wells at the far end of the core, about 64 um from the clamp. Extraction models no injection, which the datasheet must state.
     - injection run; gw_clamp layout (rings, DRC and LVS in its configuration)
   * - R2
     - Line current flows into VDD while VDD is below about 1 V
     - serious
     - With VDD at 0 V and a live 220 V line, the pad's diode to VDD carries the line current and charges VDD.
     - None in the IP, which cannot remove the pad's diode. The datasheet states the back-feed and asks the system to accept it or to use a pad whose positive ESD path returns to VSS.
     - powerup run
   * - R3
     - Diode sizes in the wrong units
     - minor
     - The kit runs with scale=1u. A diode written in the standard-cell form (area=1e12) gives millifarads and floods the pin.
     - Every diode is written in um2 and um. The pad model is area=50 perim=28.3.
     - test_diode_sizes; pin_capacitance row
   * - R4
     - Disable leaves nodes floating, and pulling a tail to VDD would overstress the input gates
     - minor
     - With PIN at its negative clamp, a tail at VDD puts 2.4 to 2.6 V across the input gates.
     - gw_comp has an en port, pulls its output to VSS and never pulls its tail up. The disabled run then found the same stress on the upper pair's REF input, since REF rose to VDD behind the planned NMOS switch at the bottom of the divider (2.51 V at fast_hot). The switch was moved to the top as a PMOS, so REF falls to VSS when disabled.
     - disabled run; rows disabled_out and disabled_gate_*
   * - R5
     - The hysteresis bench could only bias gw_comp with ideal sources
     - minor
     - A vbp held at its tt value gives about 1 nA of tail at slow_cold and ten times the design current at fast_hot.
     - The hysteresis bench holds gw_bias with its 100 nA sink and gw_and as the load.
     - hysteresis bench, row hysteresis_midpoint
   * - R6
     - IBIAS sits 0.8 to 1.0 V below VDD, not 0.6 V
     - minor
     - A sink sized for VDD - 0.6 V gives 77 to 81 nA, and the upper comparator's tail keeps about 0.45 V at slow_cold.
     - The benches sink IBIAS with a current source. The master is wide and short (W = 20 um, L = 1 um) because the kit's pfet needs 0.9 to 1.05 V at 100 nA at narrower widths or longer lengths. At fast_hot IBIAS sits 0.71 V below VDD, outside the planned 0.8 to 1.0 V, which a current-source sink tolerates.
     - pincap run (operating point), every bench
   * - R7
     - The model row passes or fails on its sign
     - minor
     - A signed error of -4.4% fails as misread, and an as-printed signed figure would let a short model pass.
     - The model bench prints the absolute error in percent. The model is not built yet.
     - model (open)
   * - R8
     - Noise budget argued for 220 V only
     - minor
     - At 110 V the pin pole is 0.59 us, so pin noise reaches 8.6 mV peak, about half the hysteresis at -40 C.
     - Noise is budgeted for both line cases, and one pulse rests on the lag voltage as well as the hysteresis.
     - rows one_pulse_110 and one_pulse_220
   * - R9
     - Clamp leakage budget inconsistent with the clamp voltage budget
     - minor
     - A stack that holds 1.85 V at 331 uA at slow_cold could leak up to 50 nA at 0.2 V at fast_hot, which widens the 110 V pulse.
     - The leakage budget is 50 nA, and the model will take Ileak(V) from a DC sweep of gw_clamp at each corner.
     - clamp run, row pulse_width

Review runs
-----------

Each run below was made with the make target named, on the schematic, through ``signoff sim``, and the powerup, injection and clamp runs again after the last change to gw_comp and to the benches' step limits. The disabled and pincap benches also carry rows of the configuration, and the figures below for them are those of ``signoff run signoff/gelid_window.toml`` after those changes.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Run
     - Conditions
     - Result
   * - ``make powerup``
     - VDD, EN and the load supply ramped from 0 to 1.62 V in 1 ms at tt, with the 220 V line peaking 0.5 ms into the ramp
     - Current into VDD through the pad averages 142 uA over the ramp and peaks at 327 uA. OUT stays below 54 mV. PIN peaks at 1.71 V. An earlier run, before the start-up hold in gw_comp, let OUT reach 0.69 V during the ramp. Run again on the extracted blocks, it gives 142.2 uA average and 327.0 uA peak, with OUT below 64.7 mV.
   * - ``make injection``
     - one 220 V cycle at tt, with a share of the line current drawn from the lower comparator's tail while PIN is negative, for shares of 3e-4, 1e-3, 4e-3, 1e-2, 3e-2 and 1e-1
     - One pulse in each half cycle at every share, up to 1e-1. The start-up hold in gw_comp keeps lo low whenever node ``b`` carries no current, which also covers a starved tail. An earlier run, before that hold existed, gave two pulses in one crossing's window from a share of 1e-3 on, where the drawn current exceeds the 0.3 uA tail near the negative peak, and passed at 6e-4. The bench draws the current with an ideal source, which lets the tail fall further than a real well would, so the figures above about 1e-3 show the circuit's logic rather than a physical limit.
   * - ``make disabled``
     - EN low, one 220 V cycle, at slow_cold and fast_hot
     - IDD is 0.100 uA at slow_cold and 0.152 uA at fast_hot, almost all of it the IBIAS reference. OUT stays below 0.1 mV. The largest gate-to-well voltage of the input pairs is 1.22 V at slow_cold and 1.52 V at fast_hot. An earlier run of the same bench, with the divider switch at the bottom, gave 2.51 V on the upper pair's REF input at fast_hot and failed.
   * - ``make pincap``
     - AC at PIN at 0 V with the pad, EN high, at all three corners
     - 1.175 pF at tt, 1.189 pF at slow_cold and 1.159 pF at fast_hot, inside 1.15 to 1.35 pF. The operating point puts IBIAS 0.84, 1.00 and 0.71 V below VDD, and leaves the upper comparator's tail 0.91, 0.57 and 1.21 V below VDD.
   * - ``make clamp``
     - gw_clamp alone with 331 uA in, 331 uA out, and held at 0.2 V, at all three corners
     - PIN at +331 uA is 1.71, 1.80 and 1.64 V, at -331 uA it is -0.79, -0.87 and -0.70 V, and the leakage at 0.2 V is 0.013, 0.0005 and 0.44 nA (tt, slow_cold, fast_hot).

Changes to the plan
-------------------

Two changes to the blocks were made after the review, each because a run showed a fault in the plan. Neither has been through a separate review. The rows and runs named below cover them.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Covered by
   * - The divider's enable switch is a PMOS at the top of gw_ref, not an NMOS at the bottom, and gw_ref has an enable inverter.
     - With the bottom switch, REF rose to VDD while disabled and put 2.51 V across the upper pair's REF input at fast_hot.
     - rows disabled_gate_*; disabled run
   * - gw_comp holds its output low until node ``b`` carries current, with a 25 nA sense branch.
     - At enable the output load came up before the tail had charged the pair's well, and OUT gave one false pulse.
     - rows function and one_pulse_*, judged from the start of each run

Review of the first circuit
---------------------------

The first circuit was reviewed as built, with the same aim of breaking it by worked cases. R10 to R16 below are its findings. The runs named in the last column are recorded in the next section.

.. list-table::
   :header-rows: 1
   :widths: 4 16 8 30 24 18

   * - Item
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R10
     - The pulse count passes an OUT stuck high
     - serious
     - The count took the rising edges in a crossing's window, so with the upper comparator's inputs swapped OUT rose once, stayed high through the positive half cycle, and the rows function, one_pulse_110 and one_pulse_220 still read 1.
     - A pulse counts only once OUT has risen and fallen inside its window, and a window with OUT high at either end reads -1. The swapped-input fault now fails function as well as edge_error.
     - pytest cases (stuck high, high at the start, two pulses, none); faults upper_inputs_swapped_edge and upper_inputs_swapped_function
   * - R11
     - No figure for current from PIN into VDD in operation
     - serious
     - At slow_cold the positive peak sits 0.18 V above VDD across the pad's diode, and a weaker clamp would push line current into VDD with no row failing until +0.3 V.
     - The pad model measures the current in its diode to VDD, and the line benches print its average and peak. Rows pin_to_vdd_220 and pin_to_vdd_110 hold the average to at most 1 nA.
     - rows pin_to_vdd_220 and pin_to_vdd_110
   * - R12
     - EN never toggled near a crossing, and a false-pulse window that cannot fail
     - minor
     - The start-up time in the README came from no run, and a bench with one crossing could not count OUT high far from it.
     - The enable bench raises EN 50, 20 and 5 us before a falling 220 V crossing and 0.5 us after it, and drops EN 0.5 us after it. OUT may be high only from 8 us before to 2.5 us after a falling crossing (0 to 10.5 us after a rising one), a pulse that EN cuts short is correct, and any other high span is a false pulse.
     - rows enable_false_pulses and enable_started (a correct pulse wherever EN rose at least 20 us before the crossing); pytest cases (glitch 90 us before the crossing, pulse ending 1.8 us after it); ``make startup``
   * - R13
     - The extracted clamp diode loses its series resistance
     - serious
     - The schematic passed rs_int=981, which Magic's extraction drops, so every extracted row ran with the clamp diode at about 1e-10 ohm. The extracted clamp held -0.852 V against -0.874 V on the schematic at slow_cold.
     - A drawn poly resistor of about 98 ohm between the diode and PIN, in schematic and layout alike, and no rs_int on the diode. Schematic and extraction then agree within 0.1 mV.
     - gw_clamp configuration (clamp bench, rows clamp_positive and clamp_negative); line220 on the extraction
   * - R14
     - Under injection the start-up hold is the weakest node, and the injection bench could not see it
     - serious
     - The bench drew its share from the lower tail alone. The hold node's n+ drain collects electrons as the pair's well does, and once it takes more than the 25 nA pull-up the hold releases.
     - The injection bench splits the share among both comparators' n-type junctions at a positive potential (pair wells, VDD wells and the drains of a, b, hold and out) by their drawn areas. One pulse per half cycle holds up to a share of 0.1, above 1e-2, so the hold was not changed.
     - ``make injection``
   * - R15
     - Most of the negative current flows outside the IP's rings
     - minor
     - At the 331 uA negative peak the pad's 50 um2 diode takes about 260 uA and the IP about 70 uA, so the rings round gw_clamp cover only the IP's share of the injection.
     - The datasheet states the split and asks the integrator to ring the pad's ESD diode or keep it away from the core.
     - datasheet, application circuit
   * - R16
     - A straight divider unit is longer than the core
     - minor
     - A 317 um res_xhigh_po unit with its heads is about 321.5 um long, against a core of about 150 x 200 um.
     - Each unit and each dummy is drawn as three bars of 105.71 um joined in metal, interdigitated by bar in one guarded row of 33 bars, so that every unit's three bars average to the middle bar of the row.
     - gw_ref configuration (LVS, rows reference_ratio and reference_settling)

Runs for the first circuit's review
-----------------------------------

Each run below went through ``signoff sim`` on the extracted leaf blocks (the top cell as schematic), unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Run
     - Conditions
     - Result
   * - ``make injection``
     - one 220 V cycle at tt, with a share of the negative line current drawn from both comparators' junctions by drawn area (pair wells 121.9 um2, VDD wells 444.0 um2, drains of a 1.064, b 1.108, hold 0.720 and out 0.876 um2, each comparator), for shares of 1e-3, 3e-3, 1e-2, 3e-2 and 0.1; then 0.2 and 0.3 at tt, and 0.1 at slow_cold and fast_hot
     - One pulse in each half cycle up to a share of 0.1 at all three corners. At 0.2 and 0.3 OUT is high at a window's edge. By the bench's split, the hold junction is drawn about 21 nA at the negative peak at 0.1 and about 42 nA at 0.2, against its 25 nA pull-up, so the failure at 0.2 is most likely the hold releasing while the tail is starved. The hold node itself was not probed in these runs. The supply current averages 1.88 uA at a share of 1e-2 and 9.27 uA at 0.1, almost all of it the share of the VDD wells.
   * - ``make startup``
     - EN rising 15, 12, 10 and 8 us before a falling 220 V crossing, at slow_cold
     - On the extracted leaf blocks, a pulse that starts 0.25 us later than with 50 or 20 us of lead at 15 us, and none at 12, 10 or 8 us. On the schematic, before the layout, the pulse kept its timing at 15 us, started 0.29 and 1.27 us late at 12 and 10 us, and was missing at 8 us. No run gave a false pulse. The enable bench in CI shows the normal pulse with 20 us of lead at every corner.
   * - line220 with only gw_clamp extracted
     - slow_cold, the clamp diode still with rs_int=981 in the schematic and none in the extraction
     - The transient ran through, with one pulse a half cycle and PIN between -0.812 and VDD + 0.184 V, the same as on the schematic. This run came before the series resistor of R13.

Range runs
----------

Before the corners were counted as closed, each block's shortest bench and the whole circuit's crossing and enable benches were run once, outside CI, at the crossings of process, supply, temperature and passives that the specification's ranges allow. ``make ranges`` runs them through the configuration benches/ranges.toml, which adds six corners and the blocks' own benches to the whole circuit's configuration. The figures below are from the extracted leaf blocks, with the top cell as schematic, after the last change to the blocks. A first pass on the schematic, before the layout, gave the same verdicts.

.. list-table::
   :header-rows: 1
   :widths: 22 12 8 10 8

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
   * - slow_cold_high_supply
     - ss
     - 1.98
     - -40
     - high
   * - fast_hot_low_supply
     - ff
     - 1.62
     - 85
     - low
   * - slow_passives_low
     - ss
     - 1.62
     - -40
     - low
   * - fast_passives_high
     - ff
     - 1.98
     - 85
     - high
   * - typical_cold
     - tt
     - 1.8
     - -40
     - typical
   * - typical_hot
     - tt
     - 1.8
     - 85
     - typical

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Bench
     - Figure
     - Result over the six corners
   * - clamp
     - PIN at +331 uA, at -331 uA, and leakage at 0.2 V
     - 1.640 to 1.805 V, -0.869 to -0.689 V, and at most 0.446 nA. PIN stays below VDD + 0.3 V at every corner, 0.18 V above VDD at worst (ss, 1.62 V, -40 C).
   * - ref
     - REF against VDD/9, and settling after EN
     - 0.023 to 0.040 %, and 4.3 to 7.8 us
   * - bias
     - tail current from vbp and vbc, IBIAS below VDD
     - 280.5 to 286.3 nA with the tail 0.55 V below VDD, and IBIAS 0.69 to 0.99 V below VDD
   * - and
     - output errors over the eight input states
     - 0
   * - hysteresis
     - midpoint, mean and 3 sigma of 30 mismatch samples
     - within -10.5 and +9.3 mV (limit 15 mV), hysteresis of single samples 13.3 to 28.6 mV
   * - crossing220
     - pulses, ground-edge error
     - one pulse at each crossing, edge error 1.76 to 1.94 us (limit 2.5 us)
   * - crossing110
     - pulses, pulse width
     - one pulse at each crossing, width 2.91 to 3.72 us (limit 2 to 8 us)
   * - enable
     - false pulses
     - none at any corner

No block stopped working or missed a row at these corners, so no case was added as a row. The line benches (two full cycles) were not run at these corners, since the clamp bench covers the pin's range at the peaks and the crossing benches the pulses.

Review of the drawn core and the model
--------------------------------------

The drawn core and the model were reviewed for the margin that a deployed IP needs. R17 to R23 below are its findings. Each run in the last column went through ``signoff sim`` or ``signoff run`` on the configuration named, and the runs of R17 and R18 are recorded in the next section.

.. list-table::
   :header-rows: 1
   :widths: 4 16 8 30 24 18

   * - Item
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R17
     - The ground edge has room for little capacitance beyond the pad
     - serious
     - With 0.7 pF added at PIN, crossing220 gave 2.46 and 2.55 us at slow_cold on the extracted blocks. The comparator's own delay at the 220 V slope was 0.56 to 0.70 us at tt, most of it the first stage regenerating across about 0.1 pF of long load gates.
     - The comparator has one load finger a side, eighteen tail fingers for 0.45 uA, a second-stage device of half the width and a 0.2 uA second-stage load. The design notes keep the four attempts before it. crossing220 takes the added capacitance as a parameter, and the datasheet states the allowance from the model with the 3 sigma midpoint counted.
     - rows edge_error_board (0.7 pF) and edge_error_board_stretch (1.0 pF) on the flat extracted core; model bench (capacitance_allowance_pf); supply_current_stretch
   * - R18
     - The tolerated injection share broke the supply row, and the split left out the nearest block
     - serious
     - The datasheet said one pulse holds up to a share of 0.1, while the supply current reached 4 uA from a share of about 3.6e-2. The split covered the comparators alone, though gw_bias lies nearest the clamp with nodes of 25 nA.
     - The injection bench splits the share over the n-type junctions at a positive potential of every block by drawn area and prints the supply current. An n-well plate tied to VSS, tapped round its edge and across its middle, lies between the clamp and the row of gw_bias and gw_and. The datasheet gives the tolerated share as the lower of the one-pulse and 4 uA limits and says that no simulation bounds the real share.
     - ``make injection`` at tt, slow_cold and fast_hot
   * - R19
     - Only one row saw the top-level wiring
     - minor
     - The rows of the whole circuit simulated extracted leaves wired by the top's schematic, and the flat extraction adds about 12 fF on PIN and moves the edge 33 to 52 ns later.
     - The configuration of the whole circuit lists the core among its cells, so every whole-circuit bench simulates the flat extraction of the assembled core. The model bench keeps its list of leaves, and the hysteresis bench keeps the drawn comparator's extraction. signoff/core.toml keeps the core's DRC and LVS, which the whole circuit's configuration does not run for its kind, and its edge row.
     - every row of signoff/gelid_window.toml in CI; .ci/run on a clean clone with an empty HOME took 21 min 18 s on 8 cores, with line220 the longest bench at each corner (13.6 min at tt, 13.8 min at slow_cold and 13.3 min at fast_hot, all runs sharing the cores)
   * - R20
     - The clamp's current path narrowed to 0.5 um, and its series resistor was longer than its netlist
     - minor
     - All current into the diode branch crossed a met2 overlap of 0.3 by 0.5 um, and the middle node carried the stack's current in a 0.5 um bar and 0.29 um stubs. The generated resistor kept about 1.9 um of bare poly at each end outside its body marker, so it drew about 157 ohm against 96 ohm simulated.
     - The clamp's fingers alternate so that each middle column lies between an upper and a lower finger, and the stack's current crosses in the diffusion. The pin and vss strips are 0.6 um wide, and the pin plate overlaps the pad by 2.5 by 1.65 um. The resistor is generated shorter with its marker stretched to the contacts, so that drawn, extracted and netlisted lengths are all 6 um (96 ohm at tt).
     - gw_clamp configuration (DRC, LVS, rows clamp_positive and clamp_negative at 400 uA)
   * - R21
     - Datasheet figures that no run printed
     - minor
     - The model bench printed the worse ground edge and the falling lag only, while the datasheet quoted each direction.
     - The model bench prints each direction's lag, edge and lower comparator delay at 220 V, the edge with 0.5, 0.7 and 1.0 pF added, the midpoint it counts and the allowance.
     - model bench
   * - R22
     - No maximum pin current
     - minor
     - The model's plot ran to 797 uA peak, a 230 V line 10% high gives 381 uA through 940 kOhm, and only 331 uA was run.
     - The datasheet states 400 uA as the largest pin current. The clamp bench runs at +400 and -400 uA, linemax runs a 253 V line through 940 kOhm, and the model's plot stops at 400 uA.
     - rows clamp_positive and clamp_negative; rows pin_high_max, pin_low_max and pin_to_vdd_max
   * - R23
     - No fault moved a figure of the model
     - minor
     - The divider fault was caught by reference_ratio, and the model bench met a slipped REF with an error from its own check rather than a moved figure.
     - Own rows model_edge_error, model_noise_margin_110 and model_noise_margin_220 at every corner. The fault cross_width_slipped draws and netlists the cross-coupled devices 1.05 um wide instead of 1.15 um. In a patched copy the model bench completes and prints a noise margin of 2.79 at 110 V at tt, against 7.39 without the fault, with a lower hysteresis of 6.95 mV (``signoff sim`` of the model bench at tt). CI's fault run catches it on that row.
     - fault cross_width_slipped on row model_noise_margin_110

Runs for the drawn core's review
--------------------------------

Each run below went through ``signoff sim`` on the flat extraction of the assembled core, one corner a call.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Run
     - Conditions
     - Result
   * - crossing220 with added capacitance
     - 0.7 and 1.0 pF at PIN beyond the pad, slow_cold, ``--at cboard=0.7p,1.0p``
     - With 0.7 pF the ground edge comes 2.30 and 2.35 us after the true crossing, within the 2.37 us of the row edge_error_board. With 1.0 pF it comes 2.59 and 2.61 us after it, so the stretch row is not met. The first comparator gave 2.46 and 2.55 us with 0.7 pF on the extracted blocks.
   * - injection, supply limit
     - one 220 V cycle with shares of 2e-2 and 3e-2, at tt, slow_cold and fast_hot
     - The supply current grows by about 94 uA for each unit of share. It reaches 4 uA at a share of 2.81e-2 at tt, 2.87e-2 at slow_cold and 2.68e-2 at fast_hot, by straight interpolation between the two runs. VDD wells make 86% of the drawn junction area and draw their share from VDD.
   * - injection, one-pulse limit
     - shares of 0.178, 0.198, 0.22, 0.25, 0.27, 0.3, 0.45, 0.7 and 1.0, at tt, slow_cold and fast_hot
     - One pulse in each half cycle up to 0.22 at all three corners, and OUT high at a window's edge from 0.25. The tolerated share is therefore the supply limit, 2.68e-2 at fast_hot.
   * - injection with the collector
     - the bracket points before and after the VSS-tied n-well between the clamp and the bias row, with the first comparator
     - The same figures to the printed digits. The bench feeds a share of the line current to junctions at a positive potential, split by area with no term for distance, so it shows that the collector disturbs nothing but not how much it collects.
   * - ``make startup``
     - EN rising 15, 12, 10 and 8 us before a falling crossing at 220 V and at 110 V, at slow_cold, on the reworked comparator
     - Every run gives one pulse and no false pulse. The ground edge lies 0.001, 0.003, 0.008 and 0.012 us after the edge with 50 us of lead at 220 V, and within 0.018 us of it at 110 V. With 8 us of lead the 110 V pulse starts 6.15 us after EN and is 3.04 us wide against 3.01 us settled.
   * - ``make powerup``
     - VDD, EN and the load supply ramped from 0 to 1.62 V in 1 ms at tt, with the 220 V line peaking 0.5 ms into the ramp, on the reworked comparator
     - Current into VDD through the pad averages 141.5 uA over the ramp and peaks at 327.0 uA. OUT stays below 87.4 mV, and PIN peaks at 1.71 V.

Review of the margin work
-------------------------

The margin that the IP keeps beyond the specification was reviewed for start-up, edge resolution, bias headroom, the injection statements, the hysteresis of a mismatched part and the records. R24 to R29 below are its findings. Each run in the last column went through ``signoff sim`` on the flat extraction of the assembled core unless it names a block's configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 16 8 30 24 18

   * - Item
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R24
     - OUT was not valid 20 us after EN at slow_cold, as the README and datasheet said
     - serious
     - With EN rising 20 us before a 220 V crossing at slow_cold, OUT gave a 0.2 us pulse with its ground edge 0.53 us late, and at 110 V no pulse. enable_started counted any high span in its window.
     - The bias mirror's gates stay on the master while EN is low, and each branch is cut locally. The enable bench runs a 110 V line as well, and enable_started holds the pulse after 20 us of lead to a ground edge within 0.1 us of the edge after 50 us of lead at the same line case, and at 110 V to a width of 2 to 8 us. The ground edge after 20 us of lead lies within 0.045 us of the settled one at every corner and both line cases, and the 110 V pulse is 3.01 to 3.61 us wide.
     - rows enable_started and enable_pol_started at every corner; ``make startup`` and ``make powerup`` above
   * - R25
     - The board row's margin was smaller than the bench resolved, and its limit counted the midpoint, not the trip point
     - minor
     - OUT switched inside one 50 ns step, so 15 mismatch samples at 0.7 pF read only 2.25, 2.30, 2.35 and 2.40 us, while the nominal row passed by 20 ns. The limit subtracted a typed 12.0 mV midpoint.
     - The crossing benches add breakpoints every 5 ns in a window after the pin passes ground and one after it passes REF, and print the longest step across which an edge is read. The model takes each direction's trip point 3 sigma from ground from 30 mismatch samples of the lower comparator's trip ramp at the same corner, and the allowance at PIN from it.
     - rows edge_resolution_220, edge_resolution_220_board and edge_resolution_110 (longest step 1.6 ns), and edge_error_board_mismatch, which gives 2.377 us at mean plus 3 sigma of 30 samples at slow_cold with 0.7 pF; model bench
   * - R26
     - The bias bench did not hold the tail at its least headroom
     - minor
     - The bench fixed the tail at VDD - 0.55 V, taken with PIN at 0 V, while the upper comparator's tail sits about 0.385 V below VDD at slow_cold with PIN above REF.
     - The bias bench holds the tail at VDD - 0.38 V. On the extracted gw_bias the tail then carries 853.2, 843.6 and 858.2 nA at tt, slow_cold and fast_hot, against 900 nA within 20%.
     - row tail_current of signoff/gw_bias.toml
   * - R27
     - The datasheet's injection statements go beyond the runs
     - minor
     - The one-pulse bracket of 0.22 to 0.25 is stated, while ``make injection`` runs 0.178 and 0.198, and above a share of about 1.9e-2 the bench pulls a well further than a real well could go.
     - Not mended yet. The injection figures in the datasheet come from the previous core and say so.
     - not yet run on the present core
   * - R28
     - No row held the hysteresis of a mismatched part
     - minor
     - 30 samples at 1 mV/us gave code 01 a mean of 18.6 mV with a sigma of 4.1 mV at tt, so a part 3 sigma low kept 6.4 mV, and 5.2 mV at fast_hot. At code 00 it kept none.
     - The loads are 2.5 times larger and the tails carry twice the current, so a part 3 sigma low keeps 11.7 mV at code 01 at slow_cold at worst, with the supply at 2.63 uA at tt. No code lies below the specified 20 mV. The model prints each code's noise margin at its 3 sigma low hysteresis. The design notes give the trade.
     - rows hysteresis_low_0 to hysteresis_low_3 at every corner, 30 samples each; model bench
   * - R29
     - Records that no longer follow the design
     - minor
     - The range runs in the design review are the first comparator's, and the tail current in the design notes' older entries is the former 0.45 uA.
     - Not mended yet. ``make ranges`` has not been rerun on the present core.
     - not yet run on the present core
