gelid-window datasheet
======================

Function
--------

gelid-window detects the zero crossings of the mains line for a sky130A SoC. The line reaches PIN through an external resistor Rext, and a clamp inside the IP holds PIN between about -0.7 V and +1.7 V for most of the cycle. Near each crossing PIN follows the line with a lag of Rext times the pin capacitance. The lower comparator trips at ground and the upper one at REF = VDD/9, and each has about 19 mV of hysteresis. OUT is the AND of the two decisions and EN, so it is a pulse while PIN lies between ground and REF. The ground edge of the pulse (the falling edge at a falling line, the rising edge at a rising line) marks the crossing.

.. image:: crossing.png

The figure shows PIN, the comparator outputs lo and hi, and OUT at a falling and a rising crossing at 220 V rms, 50 Hz through 940 kOhm, at tt (``make plots``, crossing220 bench, extracted blocks).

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
     - -1.0 V to VDD + 0.3 V
     - line through Rext
   * - IBIAS
     - analog
     - 0.69 to 0.99 V below VDD
     - 100 nA bias current sunk from this pin
   * - EN
     - digital input
     - VSS or VDD
     - high enables the IP, low holds OUT low and stops every branch but IBIAS
   * - OUT
     - digital output
     - VSS to VDD
     - high while PIN lies between ground and REF

Application circuit
-------------------

Rext connects the line to the PIN pad. It sets both the peak current into the clamp and the lag of the crossing edge. The specified cases are 470 kOhm at 110 V rms and 940 kOhm at 220 V rms, which both give 331 uA at the line peak. Rext must be rated for the full line voltage and its surge. The pad's own ESD diodes and about 1 pF of bond pad were part of every bench of the whole circuit (pad model 1 pF, pw2nd and pd2nw diodes of 50 um2).

Most of the negative clamp current flows in the pad's ESD diode to VSS, not in the IP. At the -331 uA peak that diode takes about 260 uA and the IP's clamp about 70 uA, as the design review records under R15. The IP's clamp sits inside a grounded p+ ring and an n-well collector ring, but the pad's diode lies outside them. The integrator must ring the pad's ESD diode in the same way or place it away from the core.

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Minimum and maximum are taken over those three corners. Rows marked extracted come from ``signoff run signoff/gelid_window.toml``, which simulates the extracted blocks wired by the top cell's schematic. Rows marked model come from the model bench of that run.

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
     - 220 V, 940 kOhm, IBIAS included
     - 0.99
     - 1.04
     - 1.15
     - uA
     - extracted, line220
   * - Ground edge after the true crossing
     - 220 V, 50 Hz, 940 kOhm
     - 1.77
     - 1.80, 1.89
     - 1.90
     - us
     - extracted, crossing220
   * - Ground edge after the true crossing
     - 220 V, 50 Hz, 940 kOhm
     - 1.76
     - 1.80, 1.88
     - 1.88
     - us
     - model, model bench
   * - Pulse width
     - 110 V, 60 Hz, 470 kOhm
     - 2.91
     - 3.29, 3.35
     - 3.71
     - us
     - extracted, crossing110 in the model bench
   * - Pulse width
     - 110 V, 60 Hz, 470 kOhm
     - 2.93
     - 3.24, 3.35
     - 3.68
     - us
     - model, model bench
   * - Model width error
     - 110 V, 60 Hz, 470 kOhm
     - 0.88
     - 1.57
     - 1.57
     - %
     - model against extracted, model bench
   * - Lower trip point
     - PIN rising
     - 8.76
     - 9.75
     - 9.82
     - mV
     - extracted, model bench
   * - Lower trip point
     - PIN falling
     - -9.60
     - -9.43
     - -8.34
     - mV
     - extracted, model bench
   * - Hysteresis, lower comparator
     - trip points at a 0.5 mV/us ramp
     - 17.1
     - 19.2
     - 19.4
     - mV
     - extracted, model bench
   * - Hysteresis, upper comparator
     - trip points at a 0.5 mV/us ramp
     - 17.9
     - 19.7
     - 19.8
     - mV
     - extracted, model bench
   * - Hysteresis midpoint, 3 sigma of 30 mismatch samples
     - lower comparator
     - -10.5
     -
     - 9.2
     - mV
     - extracted, hysteresis
   * - REF
     - EN high
     - 0.180
     - 0.200
     - 0.220
     - V
     - extracted, model bench
   * - PIN capacitance with the pad
     - PIN at 0 V
     - 1.165
     - 1.183
     - 1.198
     - pF
     - extracted, model bench
   * - PIN at the line peaks
     - 220 V or 110 V
     - -0.81
     - -0.72, VDD - 0.09
     - VDD + 0.18
     - V
     - extracted, line220 and line110
   * - Valid OUT after EN rises
     -
     -
     -
     - 20
     - us
     - extracted, enable

The edge error carries two figures at tt, the falling crossing first. Over the whole line range the model gives the curves below, at tt, with the transistor points of the two specified cases. The pulse width depends on the line slope 2 pi f Vpeak alone, so it falls below 2 us where a 470 kOhm line runs above about 170 V rms. A line of that voltage takes 940 kOhm.

.. image:: model.png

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
     - 1.112 us
     - 1.116 us
     - AC run at PIN
   * - Trip point over slope (half hysteresis and offset)
     - 0.097 us
     - 0.100 us
     - slow ramp on the lower comparator
   * - Comparator delay at that slope
     - 0.562 us
     - 0.698 us
     - ramps of 30, 70 and 160 mV/us
   * - AND gate, from lo at VDD/2 to OUT at VDD/2
     - 0.005 us
     - -0.021 us
     - the same ramps
   * - Sum of the terms
     - 1.776 us
     - 1.893 us
     -
   * - Model, pin equation integrated
     - 1.795 us
     - 1.882 us
     - model bench
   * - Transistors
     - 1.80 us
     - 1.89 us
     - crossing220, extracted blocks

The lag of about 1.1 us is most of the budget, and the limit is 2.5 us. The model integrates C dV/dt = (Vline - V)/Rext - I(V) with the pin's capacitance and current as functions of V, which is why its figure differs a little from the plain sum. At slow_cold the model gives 1.81 and 1.88 us and at fast_hot 1.76 and 1.84 us.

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
     - 1.23 mV
     - 7.8
     - 0.93 mV
     - 10.4
   * - slow_cold
     - 1.22 mV
     - 7.9
     - 0.92 mV
     - 10.6
   * - fast_hot
     - 1.24 mV
     - 6.9
     - 0.94 mV
     - 9.1

The largest chance of a second pulse at a crossing is 3e-24, at 110 V at fast_hot. The figures come from the model bench of ``signoff run signoff/gelid_window.toml``.

Note that ngspice turns the body of sky130_fd_pr__res_xhigh_po into a behavioural source, which makes no noise. The .noise run at REF gives 3 to 5 uV rms, where the divider's 0.89 MOhm and 1.1 pF give about 60 uV, so the model adds the divider's thermal noise itself.

Special conditions
------------------

Magic's extraction models no substrate injection, so no simulation of the extracted core includes the electrons that the clamp injects at each negative peak. The clamp's p+ ring and n-well collector ring are what limits them. The injection bench feeds a share of the clamp's negative current into the comparators' n-type junctions, split by drawn area. It gives one pulse per half cycle up to a share of 0.1 at tt, slow_cold and fast_hot, and fails at 0.2 and 0.3, which were run at tt only. These are the injection runs of the design review, made through ``signoff sim`` on the extracted blocks.

With VDD absent and the line live, the pad's diode to VDD carries the pin current into the supply. The powerup run ramps VDD from 0 to 1.62 V in 1 ms under a 220 V line and gives 142 uA average and 327 uA peak into VDD, with OUT below 65 mV (``make powerup``, extracted blocks, tt). The system must accept this current or use a pad whose positive ESD path returns to VSS. Within the operating range no pin current enters VDD.

OUT is valid for a crossing that comes at least 20 us after EN rises. At slow_cold with the extracted blocks, 15 us of lead gives a pulse that starts 0.25 us late, 12 us gives none, and no lead gives a false pulse (``make startup``).

ngspice ignores the temperature coefficients of res_xhigh_po, so the divider's current stays flat over temperature in simulation. REF is a ratio of equal units and does not depend on it, but the divider's supply current at -40 C and 85 C and its thermal noise there are untested.
