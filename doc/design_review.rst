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
     - An n-well collector ring tied to VSS around the clamp inside the p+ ring, and the comparator wells at the far side of the core. Extraction models no injection, which the datasheet must state. The layout is not drawn yet.
     - injection run; layout (open)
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
     - Current into VDD through the pad averages 142 uA over the ramp and peaks at 327 uA. OUT stays below 54 mV. PIN peaks at 1.71 V. An earlier run, before the start-up hold in gw_comp, let OUT reach 0.69 V during the ramp.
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
