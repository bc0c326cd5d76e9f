Design notes
============

Each entry is a failure met while the detector was built, with its cause and the change that mended it. Every figure comes from the schematic in ngspice. Figures named after a bench were run on it through ``signoff sim``. The others come from short plain ngspice decks of one block, such as a lone comparator with its bias under a ramp or the clamp under a DC current, which are not kept in the repository.

Second stage tripped before the latch
-------------------------------------

The first comparator had its second-stage NMOS the same size as the diode load on node ``a``. Its current then followed the input-side current of the pair, and the output changed state wherever that current crossed the 0.1 uA load, close to a balanced input and before the latch flipped. The hysteresis bench at tt showed trip points of +1.5 mV and -25.5 mV. The gain device now sinks several times the load current whenever node ``a`` is up, so only the latch decides.

Hysteresis set by more than the load ratio
------------------------------------------

A cross-coupled device 4/3 as wide as the diode, which a weak-inversion estimate gives as about 20 mV, gave 49 mV on the hysteresis bench. With equal widths the bench still showed about 13 mV, part of it the slow regeneration of a weak latch at the 1 mV/us ramp. The ratio was set by simulation instead, and 1.15 gives about 20 mV at 27 C.

Comparator too slow for the edge budget
---------------------------------------

With 12 um2 loads at L = 4 um, a 36 um2 gain device on node ``a`` and a 0.2 uA tail, the comparator took 1.3 us from a 0.1 V/us input crossing zero to its output, and crossing220 gave an edge error of 2.53 us at tt against the 2.5 us limit. Node ``a`` has to rise by about 0.45 V through its gate capacitance before the latch flips, and under a ramp that time grows as the square root of the capacitance over the tail current, so a larger tail alone helps little. The loads were cut to 6 um2 at L = 3 um, the gain device to W = 3 um at L = 1 um, and the tail raised to 0.3 uA. The delay fell to about 0.7 us and the edge error at tt to 1.75 us, while the 3 sigma midpoint of the hysteresis stayed within 9 mV.

PMOS gate-source voltage higher than planned
--------------------------------------------

The gm/ID tables (``make gmid``) give pfet_01v8 a gate-source voltage of 0.90 to 1.05 V at 100 nA for W = 5 um and L from 1 to 4 um at tt, well above the 0.83 V assumed for the IBIAS pin and the tail headroom. Wide, short devices are lowest, so the bias master, the input pairs and the mirrors use W = 20 um or more at L = 1 um, which puts IBIAS 0.84 V below VDD at tt.

Plain control lines do not take parameters
------------------------------------------

A ``tran`` line in a ``.control`` block written with ``{...}`` expressions ran under no simulator, because ngspice does not evaluate parameters there. The stop times are written as numbers.

Repeated time stamps in waveform files
--------------------------------------

The line benches failed in the measurement with "time does not increase", because ngspice printed times to ten digits and steps near a breakpoint shared one stamp. The benches now print fifteen digits, and the measurement keeps the last sample of any repeated stamp and still refuses time that goes backwards.

Pad diode series resistance
---------------------------

With the pad model's diodes written only as area=50 perim=28.3, the operating point at PIN failed with a singular matrix and line transients stopped with "timestep too small". The kit's diode subcircuits give their series resistance as ``rs_int``, whose default comes to about 1e-10 ohm once the area is in um2. The pad and clamp diodes now pass ``rs_int`` at the kit's value per um2 (981 and 600), which gives about 20 ohm for the 50 um2 pad diodes.

Positive clamp too high at slow_cold
------------------------------------

Two diode-connected nfet_01v8 at W/L = 25 with L = 1 um held PIN at 2.01 V with 331 uA at slow_cold, above the 1.92 V limit. Each device is now W = 28 um in two fingers at L = 0.18 um, which holds 1.80 V there, keeps the gate capacitance small, and leaks 0.44 nA at 0.2 V at fast_hot.

REF at VDD while disabled
-------------------------

The divider first had its NMOS switch at the bottom, as planned. With EN low REF then rose to VDD, and with PIN at its negative clamp the upper comparator's tail followed PIN down, so its REF input saw 2.51 V from gate to well at fast_hot on the disabled bench. After EN rose, REF also started above PIN, and the upper comparator reported PIN inside the window until REF had fallen. The switch is now a PMOS at the top of the divider, so REF rests at VSS when disabled.

Output pulse while the comparators start
----------------------------------------

After EN rises, each comparator's output load turns on as fast as its tail, but the tail must first charge the input pair's well before the first stage can hold the output low. The upper comparator's output therefore rose for about 0.5 us, and crossing220 at tt showed an OUT pulse at 9.3 us with PIN in the positive clamp. A first hold that sensed the tail voltage failed, because a starting tail sits at about 0.43 V, too close to its lowest value in operation. The hold in gw_comp now senses node ``b`` instead. It pulls the output low until ``b`` carries current, which it does only once the first stage reports the input above the reference input, and it costs 25 nA while the output is high. crossing220 at tt then shows one pulse at each crossing from the start of the run.

Output edges stepped over
-------------------------

The first crossing benches ran one transient across both crossings with a 0.5 us step limit. ngspice stepped across each output edge in a single step, so OUT went from 0 to 1.8 V between two samples 0.5 us apart, and the measured edge fell wherever linear interpolation put it. The edge errors of that bench (1.59 and 1.77 us at tt, and the figures of the entries above) carry up to 0.5 us of that error. Each crossing bench now runs two 200 us transients, one around each crossing, with a 50 ns step limit. A 10 ns limit, tried first, left crossing110 at slow_cold stalled at PIN = -0.1 V, with ngspice reporting the clamp diode's inner node, and it ran through with 50 ns. With the new benches ``signoff run`` gives edge errors of 1.75 and 1.85 us at tt, and 1.85 us at worst over the corners. The line, injection, disabled and powerup benches now use a 0.25 us limit, so that a gap between two pulses or a short glitch keeps samples of its own.

Mirror fingers in another model bin
-----------------------------------

The first bias bench loaded vbp and vbc with a tail written as one pfet of W = 60 um, while the drawn master is four fingers of W = 5 um. On the extracted gw_bias the tail then carried 202 to 211 nA over the corners against 272 to 275 nA on the schematic. The kit's models are binned by finger width, and at 100 nA a 5 um finger needs about 14 mV less gate voltage than one 20 um device, which in weak inversion moves a mirror's current by tens of percent. Every mirror in cells/ is now written finger by finger as it is drawn, with the same 5 um finger in the bias master, the comparators' tails and loads, and the hold load, and the bias bench loads vbp with the comparator's twelve tail fingers. The bias bench, with the tail held 0.55 V below VDD, then gives 284.7 nA at tt on both the schematic and the extraction (``signoff sim signoff/gw_bias.toml bias``).

Narrow load fingers cut the hysteresis
--------------------------------------

The comparator's loads were first drawn as common-centroid units of four fingers a device, 0.5 um for the diodes and 0.575 um for the cross-coupled pair. Those fingers fall in a different model bin from 1 um, and the extracted hysteresis fell from 19.7 to 13.0 mV at tt. The loads are now two fingers a device (1.0 and 1.15 um), interdigitated in one row each with vss dummies at the ends, and the extracted hysteresis is 20.9 mV at tt (``signoff run signoff/gw_comp.toml``).

Extracted clamp diode without series resistance
-----------------------------------------------

The clamp's diode carried the kit's series resistance as ``rs_int=981``. Magic's extraction writes only area and perimeter, so the extracted gw_clamp held PIN at -0.852 V with 331 uA out at slow_cold against -0.874 V on the schematic, and line220 at slow_cold on that extraction ran through with PIN at -0.812 V at worst. The series resistance is now a drawn poly resistor of about 98 ohm (res_generic_po, W = 3 um, L = 6 um) between the diode's cathode and PIN, written the same way in the schematic, and the diode carries no ``rs_int``. The clamp bench gives -0.8720 V extracted and -0.8720 V on the schematic at slow_cold (``signoff sim signoff/gw_clamp.toml clamp``). The diode's own spreading resistance is in neither netlist, so on silicon the negative clamp sits a few tens of millivolts lower at the peak.

Generated units reloaded empty
------------------------------

The layout script takes resistor bars, the MIM capacitor, the clamp's diode and its series resistor from the kit's Magic generators. On a second run Magic loaded the unit saved by the first, without its generated device cell, and wrote an empty GDS. The script now deletes the saved unit before it calls Magic.

Silent divider in .noise
------------------------

A plain ngspice .noise run of the extracted gw_ref at tt, not kept, gave 2.9 nV/rtHz and 1.5 uV rms at REF, where the divider's Thevenin resistance of 0.89 MOhm should give about 120 nV/rtHz and some 60 uV. The kit writes the body of sky130_fd_pr__res_xhigh_po as a resistor whose value depends on its own voltage, and ngspice turns it into a behavioural source, which makes no noise and also drops the temperature coefficients. Only the heads and the switch were left in the figure. The model now takes the divider's resistance and capacitance from an AC run at REF and adds their thermal noise itself, and the model bench prints the simulated figure beside it.

Faster ground comparator
------------------------

With 0.7 pF at PIN beyond the pad, the first comparator gave a ground edge of 2.43 us at slow_cold on the schematic and 2.55 us on the extracted blocks. Its first stage regenerates with a net positive feedback of 15% of gm across about 0.1 pF of long load gates, and that sets most of its delay. Four attempts preceded the present sizes. Each was run as crossing220 with 0.7 pF added at tt, slow_cold and fast_hot on the schematic, and the hysteresis bench with 30 mismatch samples at tt.

Twice the tail current in both comparators brought the edge to 2.32 us at slow_cold, but the supply current at tt came to 1.61 uA against the 1.5 uA stretch limit. Loads and cross-coupled devices of a quarter of the area (0.5 by 1.5 um) brought it to 2.23 us, but the 3 sigma midpoint grew to 17.4 mV against 15 mV and single samples kept as little as 1.9 mV of hysteresis. Half-width fingers at the old length moved the devices into another model bin, and the hysteresis of single samples fell to 1.6 mV. A second stage of one 1 by 0.5 um device gave 2.53 us at slow_cold.

The comparator then had one finger of 1 by 3 um for each load and 1.15 by 3 um for each cross-coupled device, eighteen tail fingers for 0.45 uA, a second-stage device of half the former width, and a 0.2 uA second-stage load. The upper comparator shares the drawn cell and so the faster sizes. With 0.7 pF the edge is 2.23 us at slow_cold on the schematic and 2.31 us on the extracted blocks, both from crossing220 through ``signoff sim`` at slow_cold with cboard = 0.7 pF, before the whole circuit moved to the flat core. The hysteresis bench on the extracted comparator gives a 3 sigma midpoint of 12.0 mV at tt, and its 30 samples there keep 8.8 mV of hysteresis at least.

Clamp current crossing in metal
-------------------------------

With all lower fingers of the clamp on one side of its row and all upper fingers on the other, the stack's current crossed between them in metal. Three quarters of the peak ran in a 0.5 um met1 bar and half of it in 0.29 um stubs, and all current into the diode branch crossed a met2 overlap of 0.3 by 0.5 um. The fingers now alternate, so that each middle column lies between an upper and a lower finger and the current crosses in the diffusion. The pin and vss strips are 0.6 um wide, and the pin plate overlaps its pad by 2.5 by 1.65 um.

Series resistor longer than its netlist
---------------------------------------

The kit's generator leaves 1.9 um of bare poly between the body marker of res_generic_po and each contact row, and the extraction counts only the marked length. The clamp's 6 um resistor therefore drew about 157 ohm against 96 ohm in both netlists. It is now generated at 2.2 um with the marker stretched to the contact rows, so that drawing, extraction and schematic all carry 6 um. The clamp bench gives the same figures on the schematic and the extraction within 0.1 mV (``signoff sim signoff/gw_clamp.toml clamp``, each corner).

Injection limited by supply current
-----------------------------------

With the share split over every block, the supply current reaches 4 uA from a share of 2.68e-2 at fast_hot, while one pulse per half cycle holds to 0.22. VDD wells make 86% of the drawn junction area, and the current they collect is drawn from VDD. The tolerated share is therefore set by the supply row, and the datasheet gives that figure. With the present comparator the one-pulse limit lies between 0.22 and 0.25, against between 0.178 and 0.198 with the first one. Which node fails first was not probed in either.

Schematic fault invisible on the flat core
------------------------------------------

The fault that swaps the upper comparator's inputs patched only the top's schematic. Once the whole circuit simulated the flat extraction of the core, the slip no longer reached any simulation, and the fault's runs could not even probe lo and hi, since a core that no longer matches its schematic keeps only the names labelled in its top cell. The patch now swaps the inputs in the top's layout as well, with PIN brought to the upper comparator's inp on met2 below REF's feed, so the faulty core stays DRC clean and LVS matched and the rows edge_error and function fail as before.

Line bench stopped on the flat core
-----------------------------------

The first run of line110 on the flat extraction of the core stopped at slow_cold at 29.1655 ms, a rising crossing that falls on a step of the noise source, with timestep too small. Gear integration and a 1 TOhm shunt on every node stopped at the same instant. A 0.2 us step limit in place of 0.25 us ran through, as did a noise source delayed by 0.25 us and a gmin of 1e-10 S, and all three gave one pulse a half cycle with PIN between -0.813 and VDD + 0.183 V. Runs with 50 and 100 Newton iterations a step had not finished after 16 minutes and were stopped. The bench now uses the 0.2 us limit, which only resolves the waveform more finely, while the delayed noise would have moved the failing instant without a reason and the larger gmin leaks 0.1 nA from PIN into the pin-to-VDD figure.

Second-pulse chance from the wrong Gaussian
-------------------------------------------

The model integrated Rice's rate of the noise reaching the margin as 2 exp(-m^2), where m is the margin in rms units, in place of exp(-m^2/2). That is the rate of noise with half the variance, and it put the chance eleven orders too low at code 1, 1.7e-26 against 4.2e-15 at 110 V at tt on the schematic. A Monte Carlo run of one-pole noise against a receding level, not kept, gave 1.57 and 0.51 expected crossings at margins of 1 and 2 against 1.57 and 0.56 from the corrected integral, and 0.09 against 0.13 at a margin of 3 from some 20 events. A test now holds the figure to a numerical integral of the rate.

Comparator noise taken at code 0
--------------------------------

The sources of the hysteresis code in the model's comparator decks had no dc value, so op and .noise took their value at time 0, which is code 0, while the transients ran code 1. The input noise used for code 1 was therefore that of code 0, 182 uV against 173 uV for the upper comparator at tt on the schematic. The sources now carry the code as their dc value too.

Code fingers slowed the ground comparator
-----------------------------------------

The first drawing of the hysteresis code brought nodes ``a`` and ``b`` to the switched fingers on long tracks side by side, one of them 22 um long and the ``b`` track extended by 13.6 um. Magic's extraction of gw_comp gave 15.2 and 15.0 fF of wiring on ``a`` and ``b`` against 10.6 and 10.4 fF before, and 4.1 fF between them against 2.2 fF. A scratch deck of the extracted lower comparator, its bias and gw_and, driven at the 220 V slope with a 2 ns step limit and not kept, gave 15 ns more from the input's zero crossing to OUT's rising edge at tt and slow_cold. With the board row passing by 20 ns on a 50 ns grid, that was too much. Each node now drops straight down below its own riser to its diode finger, its cross-coupled finger and its switch, with a static gate track between the two, which leaves 12.1 and 12.7 fF on ``a`` and ``b`` and 2.3 fF between them.

Start-up sense on node b
------------------------

The start-up hold sensed node ``b`` with two 2 by 0.5 um fingers, 2 um2 of gate on a regenerating node. The scratch deck above gave 20 to 26 ns less delay at tt and slow_cold with one finger, and crossing220 with 0.7 pF at slow_cold on the extracted core read 2.388 us with two fingers against 2.346 us with one (``signoff sim``, both on a 50 ns grid). One finger still pulls the hold low once ``b`` carries current, and the enable bench gives the started pulse at every corner.

Pulse lost 20 us after enable
-----------------------------

With the code fingers and POL in place, the enable bench at slow_cold on the extracted core gave no pulse at all for a crossing 20 us after EN rose, where the former core had given a pulse of 0.2 us. The first stage's bias was the cause. EN low cut vbp from the bias master and pulled it to VDD, and pulled vbc to VDD too. At enable vbp settled in about 8 us through 100 nA, and only then did the 25 nA cascode branch start to bring vbc down across twenty cascode gates, which took until 25 us after EN (probes of vbp and vbc on the flat core in a copy of the enable bench, not kept). vbp now stays on the master while EN is low, since IBIAS flows anyway, and EN opens a switch in the common source of the cascode branch's two sinks, so that vbc alone rises to VDD and turns off every cascoded branch. The branch runs at 50 nA from two master fingers, with two hvt diode fingers to keep vbc where it was, and the enable bench now gives the pulse 6.5 us after EN at slow_cold and about 5 us at the other corners. The disabled state still stops every branch but IBIAS.

Edges on a finer step
---------------------

Runs of crossing220 on the flat core with a step limit of 5 or 10 ns, meant to read the board edge more finely than the bench's 50 ns, stopped with timestep too small at the clamp diode's inner node or ran past 30 minutes, at tt and slow_cold. A source of 5 ns breakpoints in a window round the crossing stopped in the same way. The bench keeps its 50 ns limit.

Each crossing bench now keeps the 50 ns limit and adds breakpoints every 5 ns, from a pulse source of no other use, in two windows of each run. One opens after the pin passes ground and the other after it passes REF, each placed from Rext times the pin's capacitance and the line slope, and the window after ground closes before PIN reaches -0.1 V. With them crossing220, at cboard 0, 0.7 and 1.0 pF, and crossing110 ran through at tt, slow_cold and fast_hot, every edge of OUT and POL was read across a step of at most 2.1 ns, and runs with breakpoints every 2 ns moved no edge by more than 0.7 ns (``signoff sim`` with ``--at tick=2n``, flat core). Against the 50 ns grid the edges moved by up to 29 ns. With 0.7 pF at slow_cold the ground edges are 2.332 us at the falling crossing and 2.367 us at the rising one, where the grid gave 2.351 and 2.338 us, and POL's rising edge is 2.372 us. The bench's post prints the longest step across which an edge is read, and rows hold it to 5 ns, so an edge that falls outside its window fails.

POL crossing out's pad
----------------------

POL's first route took a met2 stub from its pad in gw_and to the channel, which crossed out's pad and shorted the two outputs, and a met3 route straight down crossed the ibias and bias lines. POL now rises to met4 at its pad, crosses the channel on met4 and comes down to the core's edge on a met3 column of its own.

Transients held at PIN = -0.1 V
-------------------------------

Runs of the noisy bench either stopped advancing or ended with timestep too small on the clamp diode's node, with PIN at -0.1 V. An operating point of a lone pw2nd diode of the pad's size (area 50, perimeter 28.3) at tt showed its charge stepping by 0.33 fC between 0.10000 and 0.10001 V of forward bias, while its capacitance stayed at 73 fF, and the clamp's diode (perimeter 13) steps by 0.15 fC at the same point. 0.1 V is where the sidewall charge takes its forward-bias form, half of php = 0.2 V, and the step is within 1% of what the bottom junction's pb and mj would give there in place of the sidewall's. One such diode with 470 kOhm and 1 pF under a ramp stopped at that point with a 2 ns step limit, and ran through with 10 ns or with its perimeter set to zero. A step that carries PIN across the point converges only if it passes it by more than the charge step over the pin capacitance, about 0.4 mV, so with short steps near it time creeps towards it. These lone-diode runs were plain ngspice decks, not kept. The crossing110 stall at PIN = -0.1 V with a 10 ns limit (entry Output edges stepped over) fits the same cause.

On the lone diode, trtol, chgtol, gmin, gear integration and more Newton iterations each left the stall in place. On the flat core, the noisy bench through ``signoff sim`` with gear integration, a minimum breakpoint spacing of 1 ns or 50 Newton iterations a step still stopped in runs that had stopped without them, and so did reruns of one stopped run's deck in ngspice with signoff's start-up file and trtol = 1, reltol = 1e-4 or abstol = 1e-14. Trapezoidal integration damped with xmu = 0.2 carried that run through, and most of the others, so the bench sets it. Some runs still stop at levels between the ratings, for example codes 0 and 1 at 10 mV and code 2 at 30 and 70 mV at 110 V, while every run that finished gave one pulse per crossing up to 50 mV for codes 0 and 1 and up to 100 mV for codes 2 and 3. A run that does not finish counts as failed, so each code is rated at the highest level whose runs all finished with one pulse per crossing at every corner and both line cases. The step can only be removed from the clamp's and the pad's diodes, which are the kit's.

Hysteresis lost to load mismatch
--------------------------------

With loads of 1 by 3 um and cross-coupled devices of 1.15 by 3 um, 30 mismatch samples of the code bench at 1 mV/us on the flat core gave code 01 a mean hysteresis of 18.6 mV with a sigma of 4.1 mV at tt, and 16.2 mV with 3.7 mV at fast_hot. A part 3 sigma low then kept 6.4 and 5.2 mV, against the half of its 20 mV nominal that the hysteresis rows ask for, and at code 00 it kept none. Each trip point moves with the threshold difference of one diode and the cross-coupled device on its gate, which form a mirror, so the spread falls only with the square root of their area, while the width ratio sets the nominal. A larger area slows the first stage, whose node ``a`` has to swing about 0.5 V across the load gates before the latch flips.

Four sizings were run on the schematic, each as crossing220 with 0.7 pF at slow_cold and tt and the hysteresis bench with 30 mismatch samples at code 01 at fast_hot and tt. Loads of 1.8 times the area brought the sigma at fast_hot from 4.7 to 3.4 mV on that bench, and the ground edge with 0.7 pF about 60 ns later, as read with the bench's former 50 ns step. Twice the area with 30 tail fingers gave 2.7 mV and the former edge on that step, and 2.5 times the area with twice the tail current gave 2.4 mV, a low point of 11.4 mV, and an edge 17 ns later than before on a rising line. The rising edge is the second stage's load charging node ``lo``, and twice that load current took the rest back.

The loads are now 1.4 by 5.4 um and the cross-coupled devices 1.61 by 5.4 um. The bias master runs 100 nA through two fingers instead of four, with the other two drawn as dummies, so every mirror finger carries 50 nA. The tails carry 0.9 uA, the second-stage loads 0.4 uA and the hold 50 nA, while the cascode bias branch keeps its two fingers at 100 nA, which sets the cascode gates lower and returns the mirror drains some of the headroom that the larger current takes. With 50 nA a finger the master puts IBIAS 1.02 V below VDD at slow_cold, 18 mV beyond the 1.0 V that the plan budgets for that pin, and the bias bench's current source still reaches 0 V. The code bench's mismatch rows on the flat core give code 01 a low point of 13.0, 11.7 and 12.2 mV at tt, slow_cold and fast_hot, and crossing220 with 0.7 pF gives 2.302 us at slow_cold (``signoff sim signoff/gelid_window.toml codes`` and ``crossing220`` at each corner). The supply current at tt rises from 1.47 to 2.63 uA (line220), within the 4 uA row but above the 1.5 uA stretch row, which is listed as open.

Codes below the default
-----------------------

Code 00 switched a long diode finger into each load and gave about 10 mV. At the present load area its hysteresis sigma is still about 2.2 mV, so a code of 10 mV would keep 3 mV at 3 sigma against the 5 mV that half its nominal asks, and no code below the specified 20 mV holds its spread within the edge budget. The fingers of hys0 low are now cross-coupled, with the gate of each taken from the other node, so code 00 gives about 30 mV, and code 01 is the lowest code. The switch row is unchanged, and the gate net of the finger on ``a`` takes a track of its own beside the switches, because the two gate nets now cross.

Largest code beyond the code bench's ramp
-----------------------------------------

The first large-code fingers, 1 by 1 um, gave code 10 about 160 mV at fast_hot with the reworked loads, which puts its trip points near 80 mV and its mismatched ones beyond the code bench's 90 mV. A span of 110 mV stopped at slow_cold with timestep too small on the clamp diode's node, and crept at tt and fast_hot, as PIN held below -0.1 V (entry Transients held at PIN = -0.1 V). A length of 1.3 um brought the gate riser of one of those fingers within 0.13 um of a switch's contact riser in met1. The fingers are now 0.9 by 1 um, which keeps the drawn pitch and gives code 10 144.7 mV at fast_hot on the flat core.

Line110 stalled again on the reworked core
------------------------------------------

With the reworked comparator, line110 at slow_cold stopped again at 29.1655 ms with timestep too small, first reporting the pad diode's inner node. A 0.15 us step limit alone and the trapezoidal damping xmu = 0.2 alone each stopped at the same instant, and the two together ran through with one pulse a half cycle and PIN between -0.813 V and VDD + 0.183 V (``signoff sim signoff/gelid_window.toml line110`` at slow_cold). The bench now uses both. The failing instant is a rising crossing that falls on a step of the noise source, so this remedy is no more than the one that ran through here, and another circuit change may need the same search.

Noise rows on the short noisy bench
-----------------------------------

The noisy bench now holds 40 us of line round each crossing in place of 100 us. On the reworked core, at 20 mV rms, code 00 at 220 V at tt stopped at 0.682 ms with timestep too small on the clamp diode's node, and code 11 at 110 V and 100 mV rms gave two pulses at one crossing at tt and stopped at slow_cold at 0.123 ms. With code 10 rated for 100 mV rms as the largest code, its 110 V runs gave two pulses at tt, stopped at slow_cold and crept at fast_hot until they were stopped (``signoff sim signoff/gelid_window.toml noisy`` at each corner). A 0.15 us step limit, a gmin of 1e-10 S and a damping of xmu = 0.4 each carried one of the stopped runs through and stopped another, so none was kept. To see how often runs stop, copies of the deck were run with twelve other noise seeds at both line cases for code 10 at 100 mV rms at tt, where the bench as kept stops in 5 of 24 runs. xmu of 0.3, 0.1, 0.05 and 0 stopped 9, 5, 4 and 4, gear integration 10 and with maxord = 1 21, step limits of 0.1 and 0.5 us 12 and 5, and noise steps shifted by 0.25 us against the crossings 13 of 24 at 20 mV. ngspice 45 ignored minbreak and delmin. A trtol of 12 to 200 stopped 1 to 3 runs at tt but 8 of 48 at slow_cold and fast_hot, as many as before, and it moved the ground edges by up to 294 ns, so it was not kept. The stops fall where a step is cut short to land on a step of the noise as PIN arrives at -0.1 V, where the ground edge of codes 10 and 11 comes near -0.1 V, or where the noise turns PIN back just past it. The seeds served only to count stops, and the bench keeps signoff's seed. The double pulses are the comparator's: through 470 kOhm the pin's pole near 280 kHz passes about two thirds of the 100 mV rms, and its peaks reach beyond half of the 125 mV hysteresis. The three rows stay open, and a run that creeps is stopped after 3 minutes and fails, so that it cannot hold CI.
