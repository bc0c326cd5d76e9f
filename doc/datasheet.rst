gelid-window datasheet
======================

Function
--------

gelid-window detects the zero crossings of the mains line for a sky130A SoC. The line reaches PIN through an external resistor Rext, and a clamp inside the IP holds PIN between about -0.7 V and +1.7 V for most of the cycle. Near each crossing PIN follows the line with a lag of Rext times the pin capacitance. The lower comparator trips at ground and the upper one at REF = VDD/9, and each has about 20 mV of hysteresis at the default code. OUT is the AND of the two decisions and EN, so it is a pulse while PIN lies between ground and REF. The ground edge of the pulse (the falling edge at a falling line, the rising edge at a rising line) marks the crossing. POL is the lower comparator's decision and EN through a buffer of its own, high while PIN lies above ground, so each of its edges marks a crossing and an SoC that samples slowly or timestamps edges sees every crossing. HYS[1:0] set the hysteresis of both comparators, as the section Hysteresis codes gives.

.. image:: crossing.png

The figure shows PIN, the comparator outputs lo and hi, and OUT at a falling and a rising crossing at 220 V rms, 50 Hz through 940 kOhm, at tt (``make plots``, crossing220 bench, flat extraction of the core).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - core supply
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - PIN
     - analog input
     - -1.0 V to VDD + 0.3 V, at most 400 uA
     - line through Rext
   * - IBIAS
     - analog
     - 0.73 to 1.02 V below VDD
     - 100 nA bias current sunk from this pin
   * - EN
     - digital input
     - VSS or VDD
     - high enables the IP, low holds OUT and POL low and stops every branch but IBIAS
   * - HYS[1:0]
     - digital inputs
     - VSS or VDD
     - hysteresis code of both comparators, to be set before EN rises, 01 for the specified 20 mV
   * - OUT
     - digital output
     - VSS to VDD
     - high while PIN lies between ground and REF
   * - POL
     - digital output
     - VSS to VDD
     - high while PIN lies above ground, with the lower comparator's hysteresis, and low while EN is low

Application circuit
-------------------

Rext connects the line to the PIN pad. It sets both the peak current into the clamp and the lag of the crossing edge. The specified cases are 470 kOhm at 110 V rms and 940 kOhm at 220 V rms, which both give 331 uA at the line peak. Rext must be rated for the full line voltage and its surge. The pad's own ESD diodes and about 1 pF of bond pad were part of every bench of the whole circuit (pad model 1 pF, pw2nd and pd2nw diodes of 50 um2).

The largest pin current is 400 uA peak, which covers a 230 V line 10% high through 940 kOhm (381 uA). Rext must keep the line's peak current at or below it. At 400 uA the clamp alone holds PIN at 1.83 V and -0.88 V at slow_cold (clamp bench of signoff/gw_clamp.toml, extracted clamp). A 253 V line through 940 kOhm keeps PIN at most 0.20 V above VDD and at -0.82 V at worst, with no current into VDD, at every corner (linemax bench, rows pin_high_max, pin_low_max and pin_to_vdd_max, flat extraction of the core).

Package, bond wire and board add capacitance at PIN beyond the 1 pF pad of the benches, and each pF delays the ground edge by about 0.94 us through 940 kOhm. The IP allows 0.7 pF beyond the pad, 1.7 pF in all outside the IP, with the mismatch of its trip points counted (section Capacitance at PIN).

Most of the negative clamp current flows in the pad's ESD diode to VSS, not in the IP. At the -331 uA peak of the specified cases that diode takes about 260 uA and the IP's clamp about 70 uA, as the design review records under R15. The IP's clamp sits inside a grounded p+ ring and an n-well collector ring, but the pad's diode lies outside them. The integrator must ring the pad's ESD diode in the same way or place it away from the core.

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Minimum and maximum are taken over those three corners. Rows marked extracted come from ``signoff run signoff/gelid_window.toml``, which simulates the flat extraction of the assembled core. Rows marked model come from the model bench of that run, which characterises the extracted blocks.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Source and run
   * - Supply current
     - 220 V, 940 kOhm, IBIAS included, code 01
     - 2.55
     - 2.63
     - 2.79
     - uA
     - extracted, line220
   * - Ground edge after the true crossing
     - 220 V, 50 Hz, 940 kOhm, code 01
     - 1.60
     - 1.64, 1.68
     - 1.68
     - us
     - extracted, crossing220
   * - Ground edge after the true crossing
     - 220 V, 50 Hz, 940 kOhm, code 01
     - 1.57
     - 1.61, 1.65
     - 1.65
     - us
     - model, model bench
   * - Ground edge, 0.7 pF at PIN beyond the pad
     - 220 V, 50 Hz, 940 kOhm, code 01
     - 2.201
     - 2.291, 2.293
     - 2.302
     - us
     - extracted, crossing220 at cboard = 0.7 pF
   * - Ground edge, 0.7 pF at PIN beyond the pad, mean and 3 sigma of 30 mismatch samples
     - 220 V, 50 Hz, 940 kOhm, code 01, slow_cold, the later of the two crossings
     -
     -
     - 2.377
     - us
     - extracted, crossing220 at cboard = 0.7 pF
   * - Ground edge, 1.0 pF at PIN beyond the pad
     - 220 V, 50 Hz, 940 kOhm, code 01
     - 2.42
     - 2.57, 2.54
     - 2.57
     - us
     - extracted, crossing220 at cboard = 1.0 pF
   * - POL's ground edges
     - 220 V, 50 Hz, 940 kOhm, code 01
     - 1.60
     - 1.63, 1.68
     - 1.68
     - us
     - extracted, crossing220
   * - POL's ground edges, 0.7 pF at PIN beyond the pad
     - 220 V, 50 Hz, 940 kOhm, code 01
     - 2.201
     - 2.290, 2.294
     - 2.305
     - us
     - extracted, crossing220 at cboard = 0.7 pF
   * - Capacitance allowed at PIN beyond the pad
     - ground edge within 2.5 us at each direction's lower trip point 3 sigma from ground, 30 mismatch samples
     - 0.81
     - 0.81
     - 0.87
     - pF
     - model, model bench
   * - Lower comparator delay
     - line slope of 97.7 mV/us, from the trip point
     - 0.36
     - 0.37, 0.42
     - 0.44
     - us
     - model, model bench
   * - Pulse width
     - 110 V, 60 Hz, 470 kOhm, code 01
     - 3.00
     - 3.31, 3.43
     - 3.74
     - us
     - extracted, crossing110
   * - Pulse width
     - 110 V, 60 Hz, 470 kOhm, code 01
     - 3.00
     - 3.33, 3.43
     - 3.75
     - us
     - model, model bench
   * - Model width error
     - 110 V, 60 Hz, 470 kOhm
     - 0.15
     - 0.15
     - 0.38
     - %
     - model against extracted blocks, model bench
   * - Lower trip point
     - PIN rising, code 01
     - 8.74
     - 9.59
     - 9.59
     - mV
     - extracted blocks, model bench
   * - Lower trip point
     - PIN falling, code 01
     - -9.47
     - -9.47
     - -8.70
     - mV
     - extracted blocks, model bench
   * - Lower trip point, mean and 3 sigma of 30 mismatch samples
     - PIN rising, code 01, mean plus 3 sigma
     - 17.2
     - 18.2
     - 18.2
     - mV
     - extracted blocks, model bench
   * - Lower trip point, mean and 3 sigma of 30 mismatch samples
     - PIN falling, code 01, mean less 3 sigma
     - -16.5
     - -16.5
     - -15.7
     - mV
     - extracted blocks, model bench
   * - Hysteresis, lower comparator
     - trip points at a 0.5 mV/us ramp, code 01
     - 17.4
     - 19.1
     - 19.1
     - mV
     - extracted blocks, model bench
   * - Hysteresis, upper comparator
     - trip points at a 0.5 mV/us ramp, code 01
     - 17.9
     - 19.8
     - 19.8
     - mV
     - extracted blocks, model bench
   * - Hysteresis midpoint, 3 sigma of 30 mismatch samples
     - lower comparator, code 01
     - -6.1
     -
     - 5.3
     - mV
     - extracted comparator, hysteresis
   * - REF
     - EN high
     - 0.180
     - 0.200
     - 0.220
     - V
     - extracted blocks, model bench
   * - PIN capacitance with the pad
     - PIN at 0 V
     - 1.179
     - 1.225
     - 1.225
     - pF
     - extracted, pincap
   * - PIN at the line peaks
     - 220 V, 940 kOhm
     - -0.81
     - -0.72, VDD - 0.09
     - VDD + 0.18
     - V
     - extracted, line220
   * - PIN at the line peaks
     - largest pin current, 253 V, 940 kOhm
     - -0.82
     - -0.73, VDD - 0.06
     - VDD + 0.20
     - V
     - extracted, linemax
   * - Valid OUT and POL after EN rises
     -
     -
     -
     - 20
     - us
     - extracted, enable

The edge error carries two figures at tt, the falling crossing first. Over the whole line range the model gives the curves below, at tt, with the transistor points of the two specified cases. The pulse width depends on the line slope 2 pi f Vpeak alone. The curves stop where the peak pin current reaches the largest pin current of 400 uA.

.. image:: model.png

Hysteresis codes
----------------

HYS[1:0] set the hysteresis of both comparators. Each comparator's load switches in a long narrow cross-coupled finger a side while HYS[0] is low, which raises the hysteresis by half, and a short cross-coupled finger a side while HYS[1] is high, which raises it about sixfold. The code must be set before EN rises. The specification's rows hold at code 01, which is the lowest code, since a hysteresis below 20 mV would not hold half its nominal value at 3 sigma of mismatch with loads small enough for the edge limit.

.. list-table::
   :header-rows: 1

   * - HYS[1:0]
     - Nominal hysteresis
     - Hysteresis, tt, slow_cold, fast_hot
     - Hysteresis 3 sigma low, tt, slow_cold, fast_hot
     - Ground edge at 220 V, tt, slow_cold, fast_hot
     - Rated line noise in 1 MHz
     - Supply current, tt
   * - 00
     - 30 mV
     - 31.7, 28.2, 31.7 mV
     - 24.6, 21.4, 25.1 mV
     - 1.78, 1.73, 1.76 us
     - 20 mV rms
     - 2.63 uA
   * - 01
     - 20 mV
     - 20.1, 18.4, 18.9 mV
     - 13.0, 11.7, 12.2 mV
     - 1.65, 1.60, 1.61 us
     - 20 mV rms
     - 2.63 uA
   * - 10
     - 125 mV
     - 126.0, 92.1, 144.7 mV
     - 112.9, 80.6, 131.0 mV
     - 2.24, 2.06, 2.31 us
     - 100 mV rms, missed at 110 V
     - 2.63 uA
   * - 11
     - 120 mV
     - 120.4, 86.2, 139.0 mV
     - 106.1, 74.4, 124.5 mV
     - 2.13, 1.94, 2.20 us
     - 100 mV rms, missed at 110 V
     - 2.63 uA

The hysteresis is the lower comparator's on the flat core, at a 1 mV/us ramp through 940 kOhm (code bench), where rows hold each code within 30% of its nominal value at every corner. The upper comparator's lies within 1.7 mV of it at codes 00 and 01 and within 0.6 mV at codes 10 and 11. The 3 sigma low figure is the mean less three standard deviations of 30 mismatch samples of the same bench, whose codes 10 and 11 ramp at 2 mV/us to save run time, which rows hold to at least half the nominal value at every corner, and the same samples hold each code's midpoint within 15 mV of ground at 3 sigma, where it reaches 11.1 mV at code 10 at fast_hot. The ground edge is the later of the falling and the rising crossing's from the model bench, which takes each code's trip points from its own block ramps. The supply current comes from line220 at tt with each code through ``signoff sim``, flat core. The rows on the ground edge with 0.7 pF at PIN beyond the pad hold at code 01, and a larger code moves the edge later by half its hysteresis over the line slope.

A code is rated for a line noise when the noisy bench gives one pulse at each of ten falling and ten rising crossings, each inside 40 us of line under its own stretch of noise, at 220 V through 940 kOhm and at 110 V through 470 kOhm, at every corner (rows noise_code0_220 to noise_code3_110). Over the rated noise the ground edges of the twenty crossings spread over the figures below at tt (``signoff sim`` of the noisy bench, flat core).

.. list-table::
   :header-rows: 1

   * - HYS[1:0]
     - Rated noise
     - Ground-edge spread, 220 V
     - Ground-edge spread, 110 V
   * - 00
     - 20 mV rms
     - not measured
     - 0.62 us
   * - 01
     - 20 mV rms
     - 0.25 us
     - 0.73 us
   * - 10
     - 100 mV rms
     - 0.89 us
     - two pulses at one crossing
   * - 11
     - 100 mV rms
     - 0.90 us
     - two pulses at one crossing

Three of the rated rows are not met. At 110 V and 100 mV rms codes 10 and 11 give two pulses at one crossing at tt, so the largest code is not rated for 100 mV rms at 110 V. Through 470 kOhm the pin's pole at about 280 kHz passes roughly two thirds of the line's noise, whose peaks then reach beyond half of 125 mV. At 220 V both codes hold 100 mV rms at every corner. At 220 V at tt the run of code 00 stops with timestep too small on the step of the kit's diode charge at PIN = -0.1 V, as do the 110 V runs of codes 10 and 11 at slow_cold, and a run that does not finish counts as failed. The three rows are listed as open.

POL
---

POL is the lower comparator's decision gated with EN, through a NAND2 and an inverter of its own sized as OUT's, so that its inv_1 and 10 fF load adds only one minimum gate to node lo. Its ground edges lie within 4 ns of OUT's: 1.63 and 1.68 us at 220 V at tt, which is also the worst corner (row pol_edge_error). With 0.7 pF at PIN beyond the pad POL's edge reaches 2.305 us at slow_cold against the 2.37 us of row pol_edge_error_board (crossing220). It makes one edge in each half cycle at both line cases with the specification's line noise (rows pol_one_edge_220 and pol_one_edge_110), stays below 0.2 mV with EN low and the line live (row disabled_pol), and makes no false edge as EN toggles near a crossing (rows enable_pol_false_edges and enable_pol_started).

Edge-error budget
-----------------

The ground edge follows the true crossing by the sum of the terms below, taken from the model at 220 V rms, 50 Hz and 940 kOhm, where the line slope is 97.7 mV/us. The model bench takes every term from block runs at the same corner.

.. list-table::
   :header-rows: 1

   * - Term
     - Falling line, tt
     - Rising line, tt
     - Origin
   * - RC lag, Rext times the pin capacitance
     - 1.138 us
     - 1.140 us
     - AC run at PIN
   * - Trip point over slope (half hysteresis and offset)
     - 0.097 us
     - 0.098 us
     - slow ramp on the lower comparator
   * - Comparator delay at that slope
     - 0.369 us
     - 0.418 us
     - ramps of 30, 70 and 160 mV/us
   * - AND gate, from lo at VDD/2 to OUT at VDD/2
     - 0.001 us
     - -0.004 us
     - the same ramps
   * - Sum of the terms
     - 1.605 us
     - 1.652 us
     -
   * - Model, pin equation integrated
     - 1.613 us
     - 1.646 us
     - model bench
   * - Transistors
     - 1.636 us
     - 1.678 us
     - crossing220, flat extraction of the core

The lag of about 1.1 us is most of the budget, and the limit is 2.5 us. The model integrates C dV/dt = (Vline - V)/Rext - I(V) with the pin's capacitance and current as functions of V, which is why its figure differs a little from the plain sum. At slow_cold the model gives 1.60 and 1.59 us and at fast_hot 1.57 and 1.61 us. The model bench prints each term and each direction's lag and edge.

Capacitance at PIN
------------------

Capacitance at PIN beyond the pad adds Rext times itself to the lag, and mismatch moves the lower comparator's trip points away from their nominal 9.6 and -9.5 mV at tt. The model bench runs 30 mismatch samples of the lower comparator's trip ramps at every code, and the allowance takes those of code 01, at the fixed seeds 1 to 30, and takes the falling trip point's mean less 3 sigma for a falling line and the rising trip point's mean plus 3 sigma for a rising line. With those trip points it gives the ground edge at 220 V against the added capacitance at each corner, and the allowance of each direction is the capacitance at which that edge reaches 2.5 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip points 3 sigma from ground, falling and rising
     - Ground edge at those trip points, falling and rising
     - Allowance, falling and rising
   * - tt
     - -16.5, 18.2 mV
     - 1.68, 1.73 us
     - 0.87, 0.81 pF
   * - slow_cold
     - -15.7, 17.2 mV
     - 1.67, 1.68 us
     - 0.88, 0.87 pF
   * - fast_hot
     - -15.8, 17.6 mV
     - 1.64, 1.70 us
     - 0.91, 0.85 pF

The model allows 0.81 pF at worst, for a rising line at tt (model bench, ``signoff sim signoff/gelid_window.toml model`` at each corner). The figure shows the later edge at each corner with the 3 sigma trip points and, dotted, with the nominal ones.

.. image:: added_capacitance.png

The model's edge runs 24 to 37 ns ahead of the flat extracted core with 0.7 pF added (model bench against crossing220), so the allowance stated for the IP is 0.7 pF beyond the pad, or 1.7 pF with the pad. crossing220 reads every output edge across a step of at most 5 ns (rows edge_resolution_220 and edge_resolution_220_board), and the largest such step at any corner is 1.6 ns. The row edge_error_board_mismatch holds the later of the two edges with 0.7 pF to 2.5 us at mean plus 3 sigma of 30 mismatch samples at slow_cold, where the nominal edge is latest. It gives a mean of 2.320 us and a sigma of 19 ns, so 2.377 us, and 2.365 us in the latest sample (flat extraction of the core). The same samples give 2.371 us at tt and 2.315 us at fast_hot (``signoff sim`` with ``--corner``). The row edge_error_board holds the nominal edge with 0.7 pF to 2.37 us at every corner, and the edge reaches 2.302 us at slow_cold, with POL's at 2.305 us. With 1.0 pF the edge reaches 2.57 us at slow_cold, and the stretch row at 1.0 pF is not met. The allowance holds at code 01, and the larger codes move the ground edge later by half their hysteresis over the line slope.

Noise
-----

The model estimates the rms noise at each comparator's decision from three terms. The line's 2 mV rms in 1 MHz is filtered by the pin pole. Rext adds kT/C at the pin. Each comparator's input-referred noise from .noise is integrated from 50 Hz to 1 MHz, which is more than the comparator's own bandwidth. The upper comparator also sees the divider's thermal noise at REF. This is an estimate from .noise, because ngspice's devices are silent in a transient. The margin is half the hysteresis over the rms noise, and the chance of a second pulse comes from the rate at which the noise crosses that margin while the pin moves away.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise at the decision, 110 V
     - Margin, 110 V
     - Noise at the decision, 220 V
     - Margin, 220 V
   * - tt
     - 1.21 mV
     - 7.9
     - 0.90 mV
     - 10.6
   * - slow_cold
     - 1.21 mV
     - 7.2
     - 0.91 mV
     - 9.6
   * - fast_hot
     - 1.23 mV
     - 7.3
     - 0.92 mV
     - 9.7

The figures are those of code 01. The rows model_noise_margin_110 and model_noise_margin_220 hold each margin to at least 5 at every corner. The largest chance of a second pulse at a crossing is 6.8e-15, at 110 V at slow_cold. All come from the model bench on the extracted blocks (``signoff sim signoff/gelid_window.toml model`` at each corner).

A part whose hysteresis lies 3 sigma low has less margin. For each code the model bench takes the mean less 3 sigma of the hysteresis of its 30 mismatch samples of the lower comparator, at the fixed seeds 1 to 30, ramped at 0.5 mV/us at code 01 and 1 mV/us at the others, and gives that comparator's margin there (code1_lower_noise_margin_3sigma_110 and _220 for code 01). At code 01 the 3 sigma low hysteresis is 12.7 mV at tt, 11.4 mV at slow_cold and 11.8 mV at fast_hot, and the margins there are 5.2 and 7.0 at tt, 4.7 and 6.3 at slow_cold, and 4.8 and 6.4 at fast_hot, at 110 and 220 V. At the other codes they are larger, at least 9.2 at code 00 and 30 at codes 10 and 11. No row holds them, so a part 3 sigma low at code 01 has a margin of 4.7 at 110 V at slow_cold against the 5 that the nominal rows hold.

The model bench gives the same noise figures for each hysteresis code, with the code in their names (code2_noise_margin_110), at the specification's 2 mV rms and at the line noise that the code is rated for, and each code's trip points and ground edge at 220 V, from its own ramps. At the rated noise the model's margins at tt fall to 0.8 to 1.7 at every code, while the noisy bench gives one pulse at every crossing of codes 00 and 01 and at 220 V of codes 10 and 11. The model's margin takes the whole noise to the comparator's input and its chance counts every crossing of the margin as a second pulse, while the comparator's own delay and the pin's lag filter the noise further, so at these levels the model's figures are a pessimistic bound and the transistors' runs set the rating.

Note that ngspice turns the body of sky130_fd_pr__res_xhigh_po into a behavioural source, which makes no noise. The .noise run at REF gives 3 to 5 uV rms, where the divider's 0.89 MOhm and 1.1 pF give about 60 uV, so the model adds the divider's thermal noise itself.

Special conditions
------------------

Magic's extraction models no substrate injection, so no simulation of the extracted core includes the electrons that the clamp injects at each negative peak, and no simulation bounds the share of them that reaches the IP's junctions. The clamp's p+ ring and n-well collector ring, and an n-well plate tied to VSS between the clamp and the row of gw_bias and gw_and, are what limit them. The injection bench feeds a share of the negative line current into the n-type junctions at a positive potential of every block, split by drawn area, and prints the pulse count and the supply current. One pulse per half cycle holds up to a share of 0.22 at tt, slow_cold and fast_hot and fails from 0.25. The supply current reaches 4 uA at a share of 2.81e-2 at tt, 2.87e-2 at slow_cold and 2.68e-2 at fast_hot, because most of that area is VDD well whose share is drawn from VDD. The tolerated share is the lower of the two limits, 2.68e-2. These are the injection runs of the design review (``make injection``, flat extraction of an earlier core), which were not repeated on the present core, whose junction areas, with the code's and POL's, the injection bench now carries.

With VDD absent and the line live, the pad's diode to VDD carries the pin current into the supply. The powerup run ramps VDD from 0 to 1.62 V in 1 ms under a 220 V line and gives 141.5 uA average and 327.0 uA peak into VDD, with OUT below 88 mV (``make powerup``, flat extraction of the core, tt). The system must accept this current or use a pad whose positive ESD path returns to VSS. Within the operating range no pin current enters VDD.

OUT and POL are valid for a crossing that comes at least 20 us after EN rises, at 220 V and at 110 V. The mirror gates stay on the bias master while EN is low, so after EN rises only the cascode bias and REF settle. The enable bench raises EN 50, 20 and 5 us before a falling crossing and 0.5 us after it, and drops EN 0.5 us after it, at each line case. The row enable_started holds the pulse after 20 us of lead to a ground edge within 0.1 us of the edge after 50 us of lead, and at 110 V to the specification's width of 2 to 8 us, at every corner on the flat core. The 220 V pulse is held to no width, because the specification gives the width at 110 V alone and the 220 V pulse is 1.81 to 2.15 us wide. The row enable_pol_started holds POL's edge in the same runs. The run with EN falling inside the pulse leaves no whole pulse, so only the false-pulse rows judge it. The table gives the enable bench's figures (``signoff sim`` at each corner, flat core). The enable bench steps at up to 50 ns and has no edge windows, so its edges and their shifts are read only to about 50 ns, half the 0.1 us that enable_started allows.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Ground edge after the crossing, 50 us of lead, 220 V
     - 1.654 us
     - 1.642 us
     - 1.587 us
   * - Its shift with 20 us of lead, 220 V
     - -0.045 us
     - 0.005 us
     - 0.039 us
   * - Pulse width with 20 us of lead, 220 V
     - 1.95 us
     - 1.80 us
     - 2.21 us
   * - Ground edge after the crossing, 50 us of lead, 110 V
     - 1.191 us
     - 1.184 us
     - 1.175 us
   * - Its shift with 20 us of lead, 110 V
     - 0.004 us
     - -0.013 us
     - -0.008 us
   * - Pulse width with 20 us of lead, 110 V
     - 3.31 us
     - 3.01 us
     - 3.61 us
   * - Start of the pulse after EN, 5 us of lead, 220 V and 110 V
     - 4.83, 3.23 us
     - 5.10, 3.67 us
     - 4.57, 2.81 us

No run of the enable bench gives a false pulse. With 15, 12, 10 and 8 us of lead at slow_cold the ground edge lies within 0.018 us of the edge after 50 us of lead at both line cases (``make startup``, flat core), but 20 us is the lead that the rows hold at every corner.

ngspice ignores the temperature coefficients of res_xhigh_po, so the divider's current stays flat over temperature in simulation. REF is a ratio of equal units and does not depend on it, but the divider's supply current at -40 C and 85 C and its thermal noise there are untested.
