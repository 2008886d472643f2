.. ============================================================================
.. failures.rst  design failures met while building, with cause and fix
.. ============================================================================

Design failures
===============

Each failure met while the lane was built is listed with its cause and its fix, in the order met.
Decks that have since been removed (``benches/ecl_back.sp`` and its variants,
``benches/final_mux_edge.sp``) are still named where a failure was met in them.

1. Front end and clock buffers
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``ecl_latch``, ``ckbuf``
     - The operating point failed from a cold start because the HBT self-heating network
       produced a NaN temperature on the first Newton steps.
     - Every bench sets ``.nodeset`` on the bias line, the clock-buffer outputs and the
       level-shifter cascode bases.
   * - ``lvl_shift``
     - The switch gate-to-drain capacitance coupled the CMOS edges onto the outputs, which
       overshot VCC by 0.13 V and forward-biased the next data pair.
     - npn13G2 cascodes between switches and loads.
   * - ``lvl_shift``
     - The emitter of a switched-off cascode floated up and added about 90 ps to every edge.
     - A 10 uA keep-alive under each cascode.
   * - ``lvl_shift``
     - A cascode base at VCC - 0.5 V put 1.53 V across the off cascode at -40 °C.
     - Base at VCC - 0.3 V, which gives 1.27 V.
   * - ``ecl_latch``
     - The idle pair's emitter floated up, so the pair turned on with Vce at 0.23 V.
     - A 20 uA keep-alive on the track, hold and selector emitters, and loads sized for the
       tail plus 40 uA so the swing stays 0.3 V.

2. Tap chains and final muxes
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``tap_chain``
     - The first latch order, with E and O both taken by latches open while the clock is high,
       sent O[n] ahead of E[n] and swapped every symbol pair.
     - E and O are captured on the rising edge and the extra latch sits on the O side.
   * - ``final_mux``
     - 50 ohm loads at 6 mA gave 25 ps edges into about 500 fF (bus, 32 predriver bases and
       their tails).
     - 30 ohm rppd loads at 10 mA with Nx = 5 pairs.
   * - ``final_mux``
     - Latch outputs sit at VCC, so driving the selector directly put 0.40 to 0.44 V on its
       base-collector junctions and a 375 ohm source on Nx = 5 bases.
     - Input buffers inside the cell with a 0.08 V shift.
   * - ``benches/ecl_back.sp``
     - ``m = 16`` on the kit HBT scales its current but not its thermal resistance, so a
       stand-in load heated by 132 K and the cold run stopped at its first step.
     - Separate instances for the pairs that carry current.

3. Driver side
--------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``driver_slice``
     - rsil legs of 0.5 um have one contact (0.3 mA) but carry 0.73 mA at typical and 0.85 mA
       at fast.
     - Legs of 1 um with three contacts, which adds about 70 fF a pad. Return loss is then won
       by the output coil (section 6).
   * - ``benches/return_loss.py``
     - One shared 250 ohm source on all 16 slices' bases multiplied their base-collector
       capacitance and gave 513 fF a side.
     - One source for each base, as the predrivers drive them.
   * - ``benches/return_loss.py``
     - An ac drive of 0.5 A a side halved the fitted impedance (14 ohm instead of 40).
     - 1 A a side; the R fit is checked against the known back-termination.
   * - ``predriver``
     - Disabled pairs had no defined emitter level.
     - A 0.5 uA keeper on each emitter node.

4. Branch and lane
------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``cmos_branch``
     - The first cut had 244 ps of delay and 75 ps edges because the selector and output
       inverter were too weak.
     - A ``drive`` parameter of 5 on the line mux and a size-4 clock split, giving 167 ps and
       38 to 41 ps into a stand-in load.
   * - ck2 phase
     - Capture at 400 ps + n 500 ps suited a line delay near 150 ps, but the branch and level
       shifter take 296 ps at typical and about 400 ps at slow and cold, so the first ECL
       latch took wrong bits there (19 and 14 errors).
     - ck2 capture moved to 100 ps + n 500 ps, and ck4 and ck8 with it, so the window spans
       0.1 to 0.6 ns of delay.
   * - lane operating point
     - With some 900 HBTs the operating point failed at the level-shifter cascodes, with gmin
       stepping, source stepping and a pseudo-transient alike, and a node set that converged
       once failed after the next cell change.
     - The lane powers up from zero on a 0.2 ns supply ramp with the bias nodes at their DC
       levels, and clocks and data start after 13 ns. The branch bench runs a separate op
       before its transient, which converges where the transient's own did not, except at
       slow (open).
   * - ``trim_dac``
     - The supply ramp kicked the DAC's pMOS gate line up through 2 pF of gate capacitance,
       and its 110 uA reference took over 15 ns to pull it back, so the LSB tails ran at about
       two thirds of their current and the outer eyes closed (4 symbol errors).
     - pMOS mirrors of w = 0.5u, l = 1u in place of 1u by 2u, same ratio with a quarter of the
       gate area, which settles in 8 ns.
   * - ``bias``
     - The tail gate line carries about 40 pF of gates and was charged by the 100 uA
       reference alone, a time constant of some 40 ns, so tails ran low after any step.
     - A 5 mA line driver (tenfold copy and a fivefold pMOS mirror into a 50-unit diode),
       about 1 ns.
   * - lane decoupling
     - 270 pF of on-die decap with the package inductance rang for several ns.
     - 2.4 ohm in series with the VCC decap and 5.5 ohm with the VDD decap.

5. Logic
--------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``regs``, testbenches
     - Icarus 13 stops with "unpacked array parameters are not supported yet" on a parameter
       array of time-out reset values.
     - The reset values are one packed parameter in ``regs`` and a function in the testbench.
   * - ``trim_run``
     - Icarus 13 has no ``inside`` operator, and ``$value$plusargs`` with ``%f`` takes a
       non-numeric value as 0 with only a warning, so a garbled plusarg would have run.
     - Each plusarg is read as a string, its characters checked, and then converted with
       ``$sscanf``. A bad or missing one ends the run through ``$fatal``.
   * - logic bench
     - The line streams were first compared six clk250 edges after the PRBS self-check began,
       one edge early, so half of the bits differed. The data-port check waited for a clk250
       edge after the falling edge of clk125, which coincides with a clk250 edge, so it took the
       second half word as the first.
     - The capture starts at the clk250 edge that coincides with the clk125 edge entering the
       self-check, and the first half word is taken at the clk250 edge on which clk125 falls.
   * - ``regs``
     - Verilator lint found the trim code register brought out of ``regs`` and left unused at
       the top level, since ``regs`` drives the DAC code itself.
     - The register stays inside ``regs``.

6. Output coil
--------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - driver and pads
     - 32 collectors of 3.9 fF, 16 rsil legs 1 um wide, the bus and the pad shared one node of
       373 fF a side at typical and 419 fF at slow, so the return loss was 7.95 dB at typical
       and 5.83 dB at slow.
     - A 0.53 nH TopMetal2 coil between the driver node and each pad, giving 11.1 to 18.4 dB
       over the four corners.
   * - ``out_coil`` model
     - The strip resistance rho l / (w delta (1 - exp(-t / delta))) already rises by 45 % at
       0.6 GHz, where the current is still uniform, and the R-L ladder fitted to it put 0.19 nH
       of internal inductance into the coil at DC.
     - Resistance held at its DC value below the skin corner (0.93 GHz) and following
       t / delta above it, with ladder corners from 1 GHz up.
   * - ``driver_slice`` at slow
     - The coil's 1.1 ohm at 125 °C in series with the far end lowers the driver node by about
       7 mV, so the smallest driver Vce in ``return_loss`` at slow goes from 0.378 V to 0.371 V
       against the 0.4 V rule, and Vbc reaches 0.3999 V.
     - None yet. The driver's levels at slow must move by at least 30 mV (open).

7. Level trim
-------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``replica``
     - With the predriver's 0.2 V between the bases, the off device of each pair passed about
       1.6 % of its current at 125 °C. In the replica that current lands on the other output,
       so the loop trimmed the LSB current 3.5 % low and the pad RLM at slow fell from 0.981
       untrimmed to 0.950 trimmed.
     - The replica's low base level sits at VCC - 0.6 V. The off devices then pass under 1e-4
       and the trimmed RLM at slow is 0.99.
   * - ``replica``
     - pMOS switches of w = 2u that selected the base levels from the m and l ports dropped
       25 mV of base current, and with them the operating point of the rlm deck under KLU failed
       at slow for one of two codes (trouble at the replica's MSB device).
     - The bases are wired to the trim state, which is the only state the trim loop uses, and the
       m and l ports are gone.
   * - ``strongarm``
     - The clock came up to VCC through ``static_ls``, whose weak pull-ups took 2.8 ns at fast
       and left little of the 4 ns evaluation phase.
     - A level shifter of its own with 10 um pull-downs and 1 um cross-coupled loads, about 1 ns.
   * - ``trim_fit.py``
     - The comparator search read each decision 1.5 ns after the clock edge, before the decision
       (1.4 to 3 ns) had reached q, and moved the input while q was still changing.
     - The search moves the input after the clock falls, 5 ns after the edge, and reads q at
       7.5 ns.
   * - ``trim_fit.py``
     - A model of resistive drops alone, v_lsb = vcc - r_lsb i_lsb with a constant midpoint,
       missed the replica by 1.2 mV at slow, a whole DAC step, because leakage moved both outputs
       with the code.
     - The comparator input v_mid - v_lsb is fitted directly against the code bits, weighted
       around the flip, and r_lsb scales the fitted volts back to the tail's bit currents.
   * - ``rlm`` bench
     - The npn13G2 stress figures, three ngspice vector expressions for each of 904 devices,
       took over a CPU minute a run, because every new vector slows the look-up of the next.
     - The bench writes the device nodes with ``wrdata`` and reduces them in Python.
   * - ``rlm`` bench
     - ngspice warnings on stderr were interleaved with the figures on stdout and garbled a line.
     - stdout and stderr are read apart, and both are searched for errors.
   * - ``replica``
     - With the slice's own tail devices, eight mismatch samples at typical put slice 1's LSB to
       MSB tail ratio at 0.96 to 1.04 times the replica's, and sample 1 trimmed the pad to RLM
       0.9307 (flip codes 10 and 22, code 16 against 27 without mismatch).
     - Replica tails at the slice's W/L with three times the length, nine times the area.
   * - ``strongarm``
     - The same eight samples gave comparator offsets from -17.7 to +7.9 mV, 9.3 mV rms, against
       4.95 mV for a 4 um2 input pair alone. In the two largest samples, enlarging the 0.5 um2
       precharge switches alone took the offset from 18.4 and -15.4 mV to 11.0 and -1.7 mV.
     - Input pair 8 um2, cross-coupled pairs 4 um2, precharge switches 8 um2, and a 16 ns clock in
       the fit's search, because the larger latch resolves a fraction of a millivolt more slowly.

8. Corners and run time
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``branch`` bench at slow
     - The operating point of the CMOS branch, level shifter and latch together failed at the
       level-shifter cascode (``xshift.xq1``) from 75 °C up, through gmin and source stepping
       and the transient fallback. The npn13G2 self-heating network is the cause, since the
       same deck converges with ``selft=0`` on every instance.
     - Every bench deck starts in two steps. A copy with ``selft=0`` finds the operating point
       and writes every node, thermal nodes included, and the real deck takes these as
       ``.nodeset``. Self-heating stays on in every figure.
   * - ``branch`` bench run time
     - The 127-bit run took 26 minutes at cold with 2 ps steps, and the output-resistance run
       spent 30 ns on one line level at a time.
     - 64 bits (the row's minimum) with 5 ps steps, and both line levels in one 11.5 ns run
       of two branches, read after the first word has flushed the pipeline.
   * - lane start
     - The lane powered up from zero and spent 15 of its 28.5 ns settling in 2 ps steps. Its
       operating point by Newton iteration ran over 7 CPU minutes at typical without KLU and
       gave NaN under KLU.
     - The operating point is a 16 ns power-up with static clocks in 200 ps steps
       (``optran``), long enough for the npn13G2 thermal nodes. Clocks run from the start and
       the lines from 2 ns, and the run ends 28 UI after the last symbol, 12.5 ns in all.
   * - lane run time
     - Every corner of the PULSE clocks and PWL lines is a breakpoint at which the simulator
       restarts with a tiny step, about one every 8 ps over 38 sources.
     - Clocks and lines are smooth ``tanh`` waveforms of time with the same 20-80 % edges and
       crossings, and the step is limited to 5 ps. Against 2 ps steps at typical (19 CPU
       minutes) the eye heights read 1 to 4 mV higher and the widths 0.02 to 0.03 UI narrower.
       7 ps steps cut the widths by 0.08 UI, and 10 ps steps stopped at the first driver edge.
   * - tail margin print
     - ngspice binds ``lt`` and ``gt`` tighter than ``*``, so a current threshold written
       without brackets compared against the wrong value and counted every time point.
     - Both operands of every comparison are bracketed.
   * - tail margin print
     - A level-shifter tail under its switch falls into triode whenever the switch opens,
       which gave a negative margin that says nothing about compliance.
     - A tail counts only while it carries half its mean current and, under a switch, while
       the switch passes the same current within a tenth.

9. Real-number model
--------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - model fit deck
     - The transistor back end (six final muxes, 32 predrivers, 16 slices, coil, pads, channel)
       with an ac sweep and a 64-symbol transient took 7 CPU minutes at typical, against 4 for
       the whole model bench.
     - KLU, a 24-symbol pattern and the ac sweep in a deck of its own with the slices held at one
       level, which takes 3 s. The transient now takes about 2 CPU minutes.
   * - model fit deck
     - ``m=3`` on a subcircuit of one npn13G2 gave 1.26 mA where three instances gave 1.60 mA, so
       slices on the same tap could not be folded into one multiplied instance.
     - Every predriver and slice stays its own instance.
   * - ``model_fit`` step response
     - The inverse FFT of a transfer that falls as 1/f rang at 0.5 % of its peak at the end of the
       record, which is the time before the step.
     - The one-pole term that carries the jump is fitted from the two top frequencies, taken out,
       transformed exactly and put back.
   * - ``model_fit`` step response
     - The exact one-pole term was divided by the time step once too often, which scaled the
       network's response by about 5e11 and drove the fitted tail currents to 1e-15 A.
     - Corrected, with a test of an RC step response at DC and at one time constant.
   * - lane model in Icarus
     - Two maps with 300 response taps took 17 s in Icarus, so 481 maps with 2,000 taps would
       take hours.
     - Verilator for the bench and the sweep (20 s to build, about 20 s for every map at 16
       steps a UI). Icarus runs the known-answer tests of the same sources.
   * - ``model_fit`` tests
     - A tanh stage's knee and gain trade off exactly when its input takes only two values, so a
       square-wave test fitted a wrong knee with no residual.
     - The test drives the stage with a filtered edge, as the measured predriver input is.

10. Clock levels
----------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``ckbuf``
     - A fixed rppd drop of 0.65 V set the clock high level, while the clock pairs' collectors
       sit one Vbe below the data above them. At -40 °C and at fast the final-mux clock pairs
       reached 0.50 V base to collector, and rppd spread moved the level by a further 10%.
     - The buffer's tail is the Vbe of a replica npn13G2 over rppd, so the shared resistor
       drops a set share of Vbe and rppd spread cancels. Each instance sets its share for the
       pairs it serves.
   * - ``ckbuf`` reference
     - The first reference was a self-biased loop. With its pMOS diode in the replica branch
       its loop gain was about 9 and it rested at zero current, and once corrected it still
       kept the lane's operating point in gmin stepping for over 10 CPU minutes.
     - The replica and its level shift run from a 0.1 mA copy of the bias line, and a
       follower puts their Vbe across rppd. With no loop the point is found at once, and the
       follower's Vbe differs from the replica's by Vt ln of the current ratio, about 5 mV.
   * - ``ckbuf`` reference
     - An sg13_hv_nmos matched pair put the resistor 75 mV under the replica's Vbe at -40 °C
       (body effect and a pMOS mirror pushed into triode).
     - npn13G2 level shift and follower.
   * - ``ckbuf`` reference
     - The pMOS gate sits about 1 V under VCC at -40 °C, which left the follower 0.54 V
       forward base to collector.
     - A 15 k rppd lifts its collector 0.3 V above the gate, with the same 20 uA sunk from
       the gate and from the tail gate so the copy stays exact.
   * - ``ckbuf``
     - The tail current rose 9% more from cold to fast than Vbe over rppd, through channel
       length modulation in the mirrors, so the level at fast sat 60 mV lower than planned.
     - Mirrors and sinks of l = 2u, tail and its diode of l = 1u, which leaves about 5%.
   * - ``ckbuf``, ck8
     - The ck8 final-mux buffer overshot its high level by about 60 mV at each edge, and with
       ck8 at VCC - 0.95 V its own input pair reached 0.42 V forward at fast.
     - cap_cmim from the shared node to VCC, ck8 at VCC - 1.1 V and a 0.24 V swing on the
       final-mux clock.
   * - ``ckbuf`` for ck2 and ck4
     - At 0.58 x Vbe the ck4 latch clock pairs reached 0.40 V base to collector at -40 °C.
       The track pair's emitter dips about 0.12 V each time its input crosses while the
       latch is open, so the static level needs that much room.
     - 0.60 x Vbe with a 0.22 V swing, which keeps the buffers' own input pairs, on ck2 and
       ck4 at VCC - 0.95 V, at the same distance from the rule.
   * - ``final_mux``
     - Selector data pairs of Nx = 5 at 2 mA an emitter needed a clock level too low for the
       ck8 buffer's own input pair at fast.
     - Nx = 10 data pairs at 1 mA an emitter, 50 mV less Vbe. The clock pair stays Nx = 5 to
       keep the ck8 load.
   * - ``final_mux``
     - The input buffers reached 0.39 V base to collector at -40 °C, 0.3 V static plus the
       latch edges.
     - Buffer swing 0.2 V in place of 0.22 V.
   * - ``final_mux``
     - The deselected selector pair had no keep-alive, so its emitter floated up and its Vce
       fell to 0.36 V at typical.
     - 0.3 mA keep-alives on both selector emitters, which leave 0.396 V at typical in the
       lane. 0.5 mA gave 0.394 V there and raised the data pairs' Vbc to 0.404 V at slow, so
       the low point is an edge, not the keep-alive's level (open). At 125 °C the deselected
       pair falls to about 0.30 V (open, below).
   * - ``benches/ecl_back.sp``, ``benches/ecl_front.sp``
     - The block benches ran on the corner's VCC with the bench clocks on the same supply, so
       headroom at -40 °C was 0.17 V better than in the lane and the clock common mode was
       not the lane's.
     - The die supply sits 0.17 V under the corner's VCC and the bench clocks stay on the
       board VCC, as in the lane.
   * - ``benches/ecl_back.sp``
     - The operating point at fast failed at the replica of the tap-chain clock buffer.
     - ``.nodeset`` on the reference nodes of both buffers.
   * - ``final_mux``, ``ckbuf`` at slow
     - The final-mux output edge is 25.6 ps (20-80%) at 125 °C into its 32-input load
       (``benches/ecl_back.sp`` at the bench phase alone). The Vbe-over-rppd tail makes
       the ck8 final-mux clock swing follow Vbe, 0.21 V at 125 °C against 0.33 V from the
       former fixed tail, so the selector's clock pair steers its 10 mA over the whole clock
       edge.
     - Open. A larger swing at 125 °C is held back by the buffer's own input pair at fast,
       where the swing is largest. A swing that does not follow Vbe (its own fixed-current
       load branch) or Nx = 10 clock pairs are the candidates.
   * - ``ecl_latch``, ``final_mux`` at slow
     - A pair that is not selected carries only its keep-alive, so its Vce is the
       keep-alive's Vbe less the data swing, 0.30 V at 125 °C in the latches and the
       selector. The stress print counts it, because its mean current is that of a working
       pair.
     - Open. It needs a smaller data swing or about 0.2 mA a side of keep-alive in every
       gate.

11. Trim code margin
--------------------

The code margin is the distance of the trim code from the nearer end of the DAC less a 3-sigma
comparator offset in DAC steps (rlm bench). Before these changes it was 6.9, 16.0, 8.5 and -5.2
codes at typical, slow, cold and fast, with codes 27, 31, 31 and 22 and the 7.55 mV offset bound.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``trim_dac``
     - The reference nMOS that copies the bias line had its drain on the pMOS diode, 1.40 V at
       fast against 0.87 V on the bias diode's drain, 0.05 to 0.3 V at the other corners. Its
       channel-length modulation put 7.6 % more current into the DAC at fast and 3.5 % at
       typical, so code 32 gave an LSB to MSB tail ratio of 0.544 at fast and 0.503 at slow. The
       trim used 10 codes of the DAC's 32 at fast, and the untrimmed RLM was 0.891 there.
     - A cascode holds the reference's drain near the bias diode's level, biased by two diodes
       at the same density fed from their own copy of the bias line (28 uA). The pMOS units are
       four times wider (2 um), so the cascode keeps its headroom at slow and cold. The codes
       are 31 to 33 and the untrimmed RLM is 0.982 or better at every corner.
   * - ``trim_dac``, first cascode
     - The cascode gate came from two diodes fed by a 50 kohm rppd from VCC. Their current
       went from 5 uA at slow to 18 uA at fast, and the ratio at code 32 spread from 0.484 to
       0.498.
     - The stack is fed by a pMOS mirror of its own nMOS copy of the bias line, so its density
       follows the reference. A copy of pg would have needed a start-up circuit.
   * - ``trim_dac``, wide units
     - With pMOS units four times wider than before (2 um) for more headroom, the 110 uA
       reference took over 20 ns to charge their 380 um2 of gates. With supplies stepped on,
       the LSB line reached 87 % (slow) to 99 % (fast) of its current at 16 ns, where the lane
       takes its operating point, against 99.98 % before.
     - Units of 1 um and a 220 uA reference into 64 diode units reach over 99.96 % at 16 ns at
       every corner (stepped transient of the bias cell, the DAC and 17 LSB tails), but the rlm
       bench then found codes 37 at typical and 38 at fast and untrimmed RLM of 0.952 and 0.939,
       so that version was not kept. In the lane at cold the slow start showed: after a 16 ns
       power-up the far-end level means moved by up to 15 mV between the two halves of the
       record, the smallest eye was 44.8 mV and the model error 59.4 %. The lane's power-up,
       which stands for the sequencer's bias wait, is now 40 ns (the same stepped transient of
       the bias cell, the DAC and 17 LSB tails puts the DAC past 99.96 % at 30 ns); in the lane
       bench at cold the smallest eye is then 63.9 mV and the model error 12.5 %, with the
       lane at 10.5 to 13.4 CPU minutes a corner (schematic).
   * - ``strongarm``
     - The offset bound was 7.55 mV, of which the 4 um2 latch pairs gave the largest share. With
       the DAC step at 0.77 to 0.83 mV at fast, a 3-sigma offset alone took 27 codes.
     - First attempt: latch nMOS and pMOS at 16 um2, precharge switches at 32 um2, the pair kept
       at 8 um2 (bound 4.84 mV). A decision on 0.1 mV then takes 3.3 to 7.2 ns, so the fit's
       search clock went from 16 to 32 ns, the loop's own compare time.
   * - ``strongarm``, first attempt
     - Over eight samples at typical the offsets were -11.5 to +12.7 mV, 7.5 mV rms, above the
       4.84 mV bound. The kit also draws each device's length with a fixed 3 nm sigma and its
       mobility, and at the start of a decision the pair runs at over 1 V of overdrive, where
       those set a current mismatch that the threshold-only bound leaves out. A 32 um2 pair of
       the same 1 um length gave nearly the same offsets (-3.7, -8.8, +0.9 and +11.6 mV in
       samples 1 to 4, against -3.7, -10.0, -1.1 and +12.7 mV).
     - Second attempt: the pair at w = 16 um, l = 2 um gave 5.1 mV rms over the same eight
       samples (comparator search alone). The pair at l = 4 um gave -6.0 and +7.1 mV in the two
       largest samples and is kept (bound 3.57 mV, decision on 0.1 mV in 3.9 to 8.6 ns).
   * - ``replica``
     - The comparator's kickback lands on both 1 pF filters, and ``out_n`` (355 ohm) recovers
       within a nanosecond while the ladder midpoint (25 kohm) takes 25 ns. During the
       decision this left a difference that follows the input exchange and does not cancel.
       A clocked transient of the replica and comparator at typical, both passes, put the
       flip one code above the static balance with the first latch and two codes above it
       with the larger one. The rlm bench runs the loop on the model, so it did not show.
     - ``out_n`` reaches its filter through 25 kohm, the midpoint's own source resistance. The
       same transient then flips both passes at the static balance with the 8 um2 pair, and
       within one code of it with the final 64 um2 pair (typical only).

12. Lane at the logic's trim code
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - lane bench at fast
     - At trim code 22 the lane's power-up in 200 ps steps failed at its first transient point,
       with a NaN in the self-heating of a slice npn13G2 (``xslice15.xq4``). At code 32 the same
       deck converged.
     - Power-up in 100 ps steps, which converges at code 22 (136 s of CPU for the power-up
       against 112 s at 200 ps and code 32).
   * - lane model agreement
     - The model's fit decks held the trim DAC at code 32 while the transistor lane ran at the
       logic's code (27 at typical, 22 at fast), so the model's LSB current was up to 7.5 % high.
       Its outer eyes read 11.9 % (typical) and 12.6 % (slow) over the transistors' and its
       middle eye low.
     - The lane bench fits the model with the DAC at the code that the logic found. The model
       bench keeps code 32, which its tap sweep and committed margins assume.
   * - lane at fast
     - The lane drew 635.6 mW at fast, 20.14 pJ/bit with the far end and the branches, over the
       20 pJ/bit of the energy row. The trim code moves it by about 0.06 pJ/bit.
     - Open. The supply current at fast was not broken down by block in this run.

13. Crossed corners
-------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``benches/branch.py`` at ff, bcs, 1.14 V, 2.375 V, 125 °C
     - The operating point of the start deck with self-heating off does not converge (the
       level-shifter cascode), while the same deck converges at 25 °C and at 125 °C with tt
       MOS. A larger keep-alive and ``rshunt`` do not help.
     - ``scripts/spice_start.py`` falls back on a start solved at 25 °C, given as ``.nodeset``
       at the bench's temperature, when the start with self-heating off fails. The bench then
       gives 0 errors in 64 bits there (datasheet, section 17.2).
   * - ``driver_slice`` at 125 °C with VCC +5 % or ff MOS
     - The pad current rises about 7 % (outer level 576 to 619 mV), so the driver's Vbc
       reached 0.405 V and its Vce 0.375 V in ``rlm``, and 0.448 V Vbc in ``return_loss``.
     - The predriver's high level moved to VCC - 0.24 V (section 14), after which
       ``return_loss`` reads 0.399 V Vbc at the crossings. Its Vce there, 0.376 V, and the
       predriver and final-mux pairs' Vbc of 0.43 to 0.45 V remain open (datasheet, section
       17.3; pending row ``crossed_device_rule``).
   * - ``ecl_latch`` at -40 °C with VCC +5 % and wcs rppd
     - The hold pair's Vbc is the latch swing, 0.431 V in the branch's slave latch.
     - With the present cells the branch bench reads 0.404 V there. Open:
       a tail current that tracks the rppd corner (pending row ``crossed_device_rule``).
   * - ``benches/model.py`` at crossed corners
     - ``settings/tap_map.txt`` records margins at the locked corners only, so the bench
       stopped before printing any figure.
     - It prints every figure and then fails for the missing drift reference.
   * - ``benches/model.py`` at cold
     - The four-level split of ``scripts/decoder.py`` on the 8127 samples of the long
       pattern did not settle in 100 passes, so the bench printed no figure (seen with ``make
       crossed`` and with ``signoff sim signoff/lane.toml model --corner cold``). Rerun from the
       same model record, the split creeps one boundary sample at a time and settles after 112
       passes at one phase, and after 57 and 58 at the others.
     - The pass limit is 2000, with a known-answer test of a split that creeps for 18 passes
       and must fail with a limit of 10 (``tests/test_decoder.py``).

14. Device rule, final-mux edge and level-shifter sources
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``scripts/npn_stress.py``
     - The smallest Vce was taken over the whole run, so a latch or selector pair switched off
       by its clock pair, which sits on its keep-alive and carries no signal, read about
       0.30 V at 125 °C.
     - The smallest Vce of a signal-carrying device is taken where its collector current is at
       least half its peak. Vbc and the largest Vce stay over the whole run, and the smallest
       Vce over the whole run is printed beside it.
   * - ``final_mux`` at slow
     - The output edge (25.6 ps in ``benches/ecl_back.sp``, 22.4 ps in the shorter
       ``benches/final_mux_edge.sp``) is set by 30 ohm loads against about 500 fF a side, not
       by the clock. An ideal clock with 5 ps edges at the selector gave the same edge, a ck8
       swing of 0.36 V in place of 0.24 V saved 1.3 ps and Nx = 10 clock pairs 1.5 ps.
     - 25 ohm loads at 12 mA with Nx = 10 clock pairs, 19.9 ps in
       ``benches/final_mux_edge.sp`` at slow for about 0.9 pJ/bit more. ``benches/ecl_back.sp``
       was not rerun (seven runs of about 10 CPU minutes each at slow).
   * - ``lvl_shift``
     - The switches, gated from VDD, left 0.17 and 0.20 V on their sources at cold and slow,
       while the sources on the bias line needed 0.21 and 0.29 V of Vdsat, so they sat in
       triode there even with the switch fully on.
     - Sources at a quarter of the tail density from their own 0.1 mA diode, 40 um switches
       and drivers twice as wide. At the operating point with the switch on the margin is
       100 mV at cold and 80 mV at slow. In the lane at cold the print gave 49.5 mV, 0.5 mV
       short. A longer XR4 (33 um, 0.09 mA) gives 58.1 mV in the lane at cold.
   * - ``lvl_shift`` source gate
     - The first source gate copied a bias unit through a pMOS mirror. Its operating point at
       125 °C failed in the branch bench even with self-heating off, and the lane's power-up
       stopped at its first step.
     - The diode is fed from VCC through 15.6 k rppd, which starts like any resistor-fed node.
       The source current then follows VCC - Vgs, 133 to 228 uA from cold to fast, and the
       branch bench sets the source gate with ``.nodeset``.
   * - tail margin print
     - A tail under a switch counted wherever the switch current crossed the tail current,
       which happens while the switch gate ramps and the tail's drain is still rising, so a
       level shifter with 0.17 V of margin at its operating point read -0.07 V.
     - A switched tail also needs its drain to move slower than 0.5 V/ns. A tail held in
       triode with its switch on still counts.
   * - ``predriver``, ``driver_slice`` at slow
     - The driver pairs reached 0.371 V Vce in ``return_loss`` at slow, because the pad falls
       to VCC - 0.58 V there and the coil lowers the driver node about 7 mV more.
     - Predriver shift 0.24 V in place of 0.2 V, so the driver emitters sit 40 mV lower,
       0.413 V at slow.
   * - ``benches/branch.py``
     - The bench's ck2 buffer drove the clock pairs of two latches, where the lane's drives
       32, so its clock edges were faster and the latch clock and track pairs read 0.402 to
       0.408 V Vbc at typical, cold and fast.
     - The other 30 clock pairs stand in with their tails and collectors 0.75 V under VCC,
       with the lane's 20 fF of wire a side.
   * - ``benches/branch.py`` at slow
     - With the stand-ins written in the deck itself, the operating point at 125 °C failed
       again at the level-shifter cascode, because the start copy switches self-heating off
       only in included netlists and the 60 stand-in devices kept theirs.
     - The stand-in cell is written to a file of its own in the run folder and included.
   * - ``benches/branch.py`` at fast
     - With the present cells the first operating point at fast (self-heating off) failed, and
       the lane at fast was not rerun.
     - The fallback on a 25 °C start of section 13. The branch bench at fast then gives 0 of 64
       bits, and the lane at fast 0 of 127 symbols.

15. Drawn final stage
---------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``final_stage`` clock buffer
     - Written out with 10 um gate fingers on every device, the buffer's tail fell from
       10.9 mA to about 8.6 mA, its high level rose from VCC - 0.78 V to VCC - 0.62 V and the
       final-mux clock pairs reached 0.47 to 0.55 V Vbc (model fit deck, de-emphasis and edge
       benches, schematic). The ckbuf cell's tail mirror reference is one 130 um finger,
       which carries about 27 % less current for its width than 10 um fingers, and the lane
       was tuned on that ratio.
     - Mirror reference XM8 100 um in ten 10 um fingers, a tenth of the tail XM1. The tail is
       10.7 mA at typical and the clock pairs stay at 0.26 to 0.36 V Vbc in the edge bench
       (extracted).
   * - ``final_stage`` loads
     - The final-mux loads XRP and XRN, rppd 10 um wide, carry 13.5 mA settled and 14.5 mA at
       the peak at fast, over rppd's 1.2 mA/um.
     - 13 um wide with l = 1.045 um, the same 26.2 ohm in the kit's model (1.11 mA/um at fast).
   * - ``layout/final_stage.py``
     - An n-tap via stack reached Metal4 under the gate_n line and shorted it to VCC (LVS).
     - The stack stops below the line.
   * - ``layout/final_stage.py``
     - A TopMetal1 strap to the tail-gate capacitor was narrower than the metal around its
       via stack (TM1.b notch), a pMOS stood more than 20 um from an n-tap (LU.a), a local vss
       plate joined the rail into TopMetal1 wider than 30 um (Slt.c.TM1), and thick-oxide gaps
       of 0.5 to 0.76 um lay between neighbouring sg13_hv devices (TGO.e).
     - Strap as wide as its via outline, a second n-tap along the pMOS row, a shorter plate
       with the follower resistor's vss end on Metal2, one thick-oxide shape over each group.
   * - ``layout/final_stage.py``
     - Redrawn with ten fingers in place of thirteen, the mirror's drain bar ended short of the
       diode strap, and LVS split tail_g.
     - A Metal2 stub carries the drain bar to the strap.
   * - ``benches/final_stage_edge.sp``
     - Probe names built from control variables are not translated to the extracted
       netlist's names, so the extracted run failed.
     - The 65 npn13G2 devices are written out by name in the deck.
   * - ``scripts/npn_stress.py``
     - In the extracted netlist each gate finger is a device and alternate fingers have drain
       and source exchanged. A tail whose source is ground then took every finger with its
       drain on ground as a switch above it, and ngspice refused the 35,000-character
       expressions of the model fit deck ("let: too many args").
     - Fingers on the same gate, drain and source stand as one device, taken from a finger
       whose drain is on the emitter node or off ground, with the finger count in the
       switch-current check. A device with its drain on ground is never a switch, and a tail
       with no finger the right way round fails the bench.

16. De-emphasis and supply benches
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``benches/supply.py`` at slow
     - The ideal-supply deck's operating point failed under KLU with gmin and source stepping
       and with the lane's 40 ns power-up (NaN in the self-heating network at the first step),
       while the package deck converged.
     - Both runs use ngspice's default solver and reach the operating point by gmin stepping
       in about 13 s, at about twice the transient CPU time.
   * - ``benches/supply.py``
     - A package run started from a power-up and an ideal run started by gmin stepping gave
       eye widths 0.007 UI apart with no supply difference in them.
     - Both runs start the same way.
   * - ``benches/deemphasis.py``
     - A singular-matrix warning printed during gmin stepping that then completed voided a
       finished run (p = 4 at typical).
     - Such a warning is taken back when the stepping completes; anywhere else it fails the run.
   * - ``benches/deemphasis.py``
     - Seven transistor runs of the final stage, 32 predrivers and 16 slices cost 4.1 to 6.6
       CPU minutes a corner on the schematic (operating point 5 to 12 s, transient about 16 s,
       stress print about 15 s, parsing 3 s each), against the 1 CPU minute of the
       architecture's budget, and 4.6 to 5.9 on the extracted final stage with the stress read
       at p = 0 and 6 only (sign-off run).
     - Not mended: the budget cannot hold seven transistor runs. Stress is read at p = 0 and 6,
       and the bench keeps one fault entry, so the faults add one rerun at four corners. See
       datasheet section 9.
   * - ``scripts/merge_fingers.py``
     - Magic's netlist gives each of the final stage's 1103 gate fingers as a device, and the
       lane's operating point at fast took 97 s against 58 s on the schematic, its transient
       about twice as long. Merged into devices of ng fingers with summed areas, the lane at
       fast stalled in its power-up (over 24 CPU minutes in the operating point, 40 CPU minutes
       for the bench in a CI run), while typical, slow and cold ran normally.
     - One finger with m equal to the count and the mean junction areas: the operating point at
       fast takes 66 s and the first 0.5 ns 75 s, against 58 s and 61 s on the schematic.


17. Logic flow
--------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``rtl/prbs.sv``
     - The PRBS checker's compare, its count of 128 symbols and the saturating add missed clk125
       by 1.15 ns at slow (routed, 5 % derate).
     - The count is registered and added in the next cycle, and a word is counted as compared in
       that same cycle. The logic bench still passes, 0 failures of 503 checks.
   * - ``flow/config.mk``, ``flow/fastroute.tcl``
     - Detailed routing took over 20 CPU minutes, because the global router filled Metal2, which
       every Metal1 pin needs for its via. The first whole flow took 31 CPU minutes.
     - One site of padding beside each cell, and 70 % of the Metal2 tracks kept back from the
       global router. The whole flow then took 15.1 CPU minutes.

18. IBIS generator
------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``ibis/make_ibis.py``
     - A DC sweep whose first point was -3.1 V never converged, with gmin stepping, source
       stepping and a transient operating point all failing.
     - Each sweep starts at the state's own operating point and walks outward to each end.
   * - ``ibis/make_ibis.py``
     - Below about -2.2 V on the pin the forward base-collector junctions of the driver HBTs
       carry over 0.7 A from VCC, and the model with self-heating finds no DC solution.
     - The driver tables stop at -2.0 V, with the reason in the file's comments. Simulators
       extrapolate below it.
   * - ``ibis/make_ibis.py``
     - ngspice notes on stderr landed inside the buffered stress lines, and
       ``npn_stress.parse`` refused them as garbled.
     - stderr goes to a file of its own, and both files are checked for errors.
   * - ``ibis/make_ibis.py``
     - Uniform sweeps in steps of 10 to 50 mV took 2 to 4 CPU minutes each at cold.
     - A behavioural source steps through exactly the table voltages, under KLU. The two sweeps
       at cold went from 205 and 226 s to 72 and 61 s, with values within 1.2 uA.
   * - ``ibis/pamdrv13.ibs``
     - pyibis-ami refused ``[`` inside the notes text, package rows indented away from column 1
       and the platform name ``Linux_gcc_x86_64``.
     - Plain notes, rows in column 1 and ``Linux_gcc_64``.
   * - ``ibis/make_ibis.py``
     - Sampled every 50 ps, the 16 GHz clock ripple on the low level looked like a 4 GHz wander.
     - Edge times are measured against the DC levels, and the ripple is measured and written
       into the file.

19. IBIS-AMI model
------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``scripts/ami_lane.py``
     - pyibis-ami's initialize discards AMI_Init's return value, so a refused corner would have
       carried on silently with a null handle.
     - The lane refuses the run on the model's error message.
   * - ``scripts/ami_lane.py``
     - pyibis-ami 10.1 does not parse the rising and falling waveform tables.
     - A small reader of those tables of its own.
   * - ``scripts/ami_lane.py``
     - The first IBIS file's clamp tables had their knee exactly at the high level, so the slope
       at that point took the conducting segment and gave 24 ohm instead of 40 ohm.
     - The clamps count by their chord across the swing.
   * - ``ibis/make_ibis.py``, ``scripts/ami_lane.py``
     - IBIS orders C_comp by value, so its min column holds the fast corner's value, while the
       corners had been read as min for slow.
     - The slow corner takes the max column and the fast corner the min, in the generator and
       in the AMI lane.
   * - ``scripts/ami_lane.py``
     - The keyword overrides of ``AMIModelInitializer`` skip its setters and crash on plain
       floats.
     - The properties are set after the initializer is built.

20. Protection, rails, crossings and bias ready
-----------------------------------------------

The failures below were met while the rail clamp, the pad diodes, the final stage's straps and bias
copy, the lane's crossing and supply measurements, the predriver's crossed-corner levels and the
bias ready output were added. Those marked open are not fixed.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``rail_clamp`` in the lane
     - The clamp fired through the lane's 40 ns power-up, whose supplies start in under a
       nanosecond. A deck of clamp, decap and package with the lane's power-up drew 0.40 A at the
       start of the transient and pulled die VCC to 1.86 V at typical.
     - The trigger starts charged to VCC by ``.ic`` in the lane, and the supply ramp is an
       operating condition.
   * - ``rail_clamp`` in the lane
     - ``.ic`` on the trigger node was ignored by the power-up. A capacitor takes its initial
       charge from its own terminals, and cap_cmim's capacitor sits on an internal node behind
       its series resistor. A gate-capacitance trigger of the first design did not take the value
       either.
     - A cap_cmim trigger with ``.ic`` on both the trigger node and the cap_cmim's internal node.
       In a small deck the settled clamp then drew 41 pA against 0.56 A without the ``.ic``.
       The lane stops when an ``.ic`` names a missing node, because ngspice only warns.
   * - ``benches/esd.py``
     - An ideal HBM step, the charged capacitor straight into 1.5 kohm, lifted the whole die by
       347 V in the first picosecond, because the die floats on its package inductance. The pad
       peak read 349 V at 1 kV.
     - 1.36 uH in series for the standard's fastest rise of 2 ns.
   * - ``benches/esd.py``
     - The step check read the clamp cell's supply current and found 248 uA, which was the
       displacement current of the clamp's drain junction during the 100 ps edge and the trigger
       resistor's charging current, not a firing.
     - The trigger checks read the clamp transistor's channel current.
   * - ``rail_clamp``
     - A stated ramp of 10 us was 10.4 trigger time constants at typical and under ten at slow,
       where the time constant is 1.19 us.
     - The stated ramp is 20 us, 16.8 time constants at slow.
   * - ``final_stage`` layout
     - The 1.7 um bottom VCC rail of TopMetal1 could not enclose a 0.9 um TopVia2 by 0.5 um on
       each side (TV2.c).
     - The rail is 2.5 um wide, with nothing else on TopMetal1 within 7 um.
   * - ``final_stage`` layout
     - A ThickGateOx box drawn 0.02 um short of the pmosHV PCell's own left a 0.7 um notch in the
       bias copy column (TGO.e, 0.86 um).
     - The column's ThickGateOx covers the PCells' own.
   * - ``final_stage`` bias copy
     - The copy's gain moves with corner, -4.3 % at slow to +3.2 % at fast of a mux's current
       (extracted), because the converter sits at VCC less the pMOS diode's Vsg while the bias
       cell's diode sits at its own Vgs, and channel-length modulation acts on the difference.
       A longer pMOS changed nothing, a longer converter made it worse through its threshold, and
       an sg13_lv cascode halved the gate-voltage error but would see over 1.32 V before the bias
       line is up, while an sg13_hv cascode has no headroom at slow.
     - Open. A pMOS current output of the bias cell delivered to the block's local diode would
       remove it.
   * - ``final_stage`` bias copy
     - The converter's body is the block's substrate, so a rise of the block's ground
       forward-biases it, +2.4 % of the block's current for 20 mV.
     - Accepted. The straps hold the block's own rise to 2.6 mV, about 0.3 %, against -11.9 %
       for 20 mV with the global line.
   * - ``benches/lane.py``, ``scripts/make_lane_top.py``
     - With an ideal 0 V source between VCC and each of the eleven block groups the power-up at
       typical ran over 15 CPU minutes and failed with a time step too small at
       ``xlane.xs1msb0.xa1.xq5``.
     - 1 mOhm shunts as the measurement points. The power-up with the shunts finishes in about 90
       CPU seconds with pad voltages within 11 uV of the lane without meters.
   * - ``ecl_mux2``, ``tap_chain``
     - Hold at the slave latch of a master-slave pair on one clock net is the master's
       clock-to-output delay: 8.3 ps at ``xs2lsb1.xb2`` and 9.2 ps at ``xchainlsb.xpreo`` at
       typical, 5.7 and 6.7 ps at fast, against the 10 ps rows.
     - Open. A slower master or a slave clock a few ps early. The rows stand on the pending list.
   * - ``benches/lane.py``
     - The lane took 21 to 32 CPU minutes a corner against 14 after the shunts, the crossing
       waveforms and the longer record were added. The transient alone took about 19 CPU
       minutes at fast on a lightly loaded machine, against 14.9 for the whole earlier bench.
     - Open. The eleven shunts and the extra waveform writes are the suspects. No A/B timing was
       run.
   * - ``predriver``
     - The input pairs reached 0.43 to 0.45 V Vbc at slow_cold_high, slow_hot_high and
       fast_mos_slow_passives in ``rlm``. The low level is a fixed current on rppd, so with wcs
       rppd and VCC 5 % high it fell 0.51 V under VCC while the final mux's high level stayed
       0.1 V under it.
     - Per-side loads of 175 ohm instead of 250, a swing of 0.15 V at typical, with the 0.24 V
       shift kept.
   * - ``benches/return_loss.py``
     - The driver pairs read 0.376 V Vce at slow_hot_high and fast_mos_slow_passives, on the
       bench's fixed stand-in 0.24 V under VCC for the predriver's high level, which grows to
       0.277 V in the predriver with wcs rppd at 125 °C.
     - The bench takes its base levels from predriver loads and an nbias tail, so they follow the
       corner as the predriver's do.
   * - ``predriver``, ``driver_slice``
     - With the smaller swing the driver's MSB pair is not fully switched at 125 °C, and RLM
       after trim fell from 0.984 to 0.992 to 0.956 to 0.985 at the crossings.
     - Open. It holds the 0.95 row.
   * - ``bias`` ready detector
     - The filter capacitor went from the sense node to ground, so the node started at 0 V, which
       reads as a tail above threshold, and ready followed VDD up during the ramp before any
       reference.
     - The capacitor goes to VCC, so the sense node rises with the supply.
   * - ``bias`` ready detector
     - A single w = 2 um tail copy on nbias gave thresholds of 16 to 26 uA over the corners,
       because the narrow device's ratio to the w = 10 um tail fingers moved with corner.
     - Five tail fingers of w = 10 um in series, a copy ratio within 4.5 to 5.1. The rest of the
       spread, 45 to 60 uA, is that of the threshold's rppd current.
   * - ``benches/bias.py``
     - The bench printed 1.327 V across sg13_lv nodes at fast, which was trapezoidal ringing of
       ready's edge, alternating 60 mV from step to step.
     - The bench integrates with gear, and the worst is then 1.267 V at VDD 1.26 V.
   * - ``benches/bias.py``
     - A transient ramp of the reference at 5 uA/us overshot the threshold by about 6 uA, since
       near the threshold the small difference current slews the 0.6 pF filter slowly.
     - The threshold comes from a DC sweep up and then down, which keeps ready's state from point
       to point.
   * - ``model/bias.sv``
     - An event-driven model of the flag failed 155 checks in Icarus 13, because the variable of
       the forked block was shared.
     - The model re-evaluates every 4 ns and changes ready once the reference has stood past its
       threshold for the hold time.
   * - ``tb/logic_bench.sv``
     - The restart could release reset while ready was still high from the case before, so the
       sequencer left the bias wait before the registers were written.
     - The restart holds reset until the flag has fallen.
   * - ``benches/deemphasis.py``
     - In one session the stress print at p = 0 and p = 6 took about 100 CPU seconds each, against
       44 before, because ngspice slows with every new vector name in a plot.
     - ``scripts/npn_stress.py`` reuses one set of names, cleared with ``unlet`` before each
       device.
   * - ``benches/deemphasis.py``
     - ``.nodeset`` of every node from a first operating point stopped with "KLU mode cannot
       create a new element" and then ran out of memory.
     - Dropped. Each run keeps its own operating point from a cold start.
   * - ``benches/deemphasis.py``
     - Settled levels from two-UI runs moved p = 6 by +0.07 dB, because the far end still
       settles 0.3 % after 1.5 UI.
     - The settled level is taken from the operating point of the leading run.
   * - ``scripts/pad_deck.py``, ``ibis/make_ibis.py``
     - The rebuilt IBIS file differed in one value (cold Pulldown at 0.600 V), because the shared
       reference line wrote 100u where the model decks had 0.0001, two doubles one step apart,
       and the sweep converged to a point that moved with it.
     - The shared line keeps each deck's spelling of the current, and the model decks keep
       0.0001.
   * - ``benches/esd.py``
     - After the lane's top level gained its supply-group shunts, the decap lines that the ESD
       bench takes from the lane's generator sat on the group net ``vcc_other``, which nothing
       in the ESD deck drives, and the step check's operating point met a singular matrix.
     - The bench moves the decap back onto ``vcc`` when it reads the lines.
   * - ``scripts/rail_check.py``
     - With the bias cell's ready flag in place, the first Newton steps of the rail check's
       operating point met a singular matrix at 125 °C, where the same deck with the earlier
       bias cell converged directly. A start from the solution with self-heating off failed on
       the predriver stand-in's thermal nodes.
     - ``.nodeset`` of the flag's nodes at the bias cell's own operating point.
   * - ``benches/supply.py``
     - With the final stage's tail bias copied as a current, the package deck's operating point
       at slow failed Newton, gmin and source stepping and the transient operating point,
       with the old and the new bias cell alike.
     - Both runs find their operating point by a 40 ns power-up with static sources, as the
       lane does. The eye-width loss at slow is 0.0019 UI (0.0085 UI before).
   * - ``tests/test_ibis.py``
     - The read-back test compared C_comp and C_pin with pytest's default absolute tolerance of
       1e-12, which is larger than any capacitance in the file, so any value passed.
     - Capacitances are compared with no absolute tolerance, against the rebuilt file's figures.

21. Internal crossings, CPU and CI time
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``ecl_mux2``, ``tap_chain``
     - Each slave latch at the ck4 stage and in the tap chains closes on the edge that opens its
       master, so its hold was the master's clock-to-output delay: 5.8 ps at the ck4 stage and
       6.8 ps at ``xpreo`` at fast (CI run of bb70ebe). The inner tap latches held 12 ps only
       because their masters drive more load.
     - A cap_cmim across each master output: 48 fF on the b master of each ECL mux and on the
       capture latch of each tap chain, 20 fF on each tap output. The slaves pay from a setup of
       64 ps or more.
   * - ``tap_chain``
     - With 32 fF on the tap outputs the tap streams reached the final stage late, and its setup
       fell to 13.8 ps at slow, with the slow eye 1.5 to 2.7 mV lower.
     - 20 fF on every tap output, the same on all three taps so the streams stay aligned; the
       final-stage setup is 21.5 ps at slow.
   * - ``ecl_latch``, ``ecl_mux2``
     - A hold pair carries its latch's swing as Vbc, and the swing rises with VCC through the
       tails' Vds: 0.409 V at a second-stage hold pair in the whole lane at slow_cold_high and
       0.404 V in the branch bench there.
     - Loads 5.0 um long instead of 5.5 um, about 8 % less swing; 0.371 V in the branch bench at
       slow_cold_high.
   * - ``benches/lane.py``
     - Power-up steps of 200 ps converged at fast and cold but ended in NaN at typical (trim
       code 32), and 10 ps steps in the lane's branch run stopped with a time step too small at
       slow.
     - Kept at 100 ps and 5 ps.
   * - ``benches/lane.py``
     - The lane's CPU growth to 16.9 to 19.8 minutes a corner had been put on its block-group
       shunts and crossing waveforms. Measured, saving 102 vectors instead of 3,581 moves the
       transient by 2.6 s of 490 s, and without the shunts the power-up takes 6,501 iterations
       instead of 1,875. Most of the growth was the machine's load.
     - The model fit inside the lane runs without its own stress print, which the lane does not
       read. A 16-bit branch run was tried and not kept, because it averages the branch power
       over one ck250 word and reads it 10 % low.
   * - ``benches/deemphasis.py``
     - Merging the identical post slices into one instance with m gave a first-UI swing of
       610 mV instead of 1043 mV, because the kit's npn13G2 subcircuit fixes m = 1 on its device
       while rsil and sg13_hv_nmos scale.
     - Not used. The seven runs go to three ngspice sessions at once instead.
   * - ``benches/deemphasis.py``
     - A ``.nodeset`` that names a node joined only by rppd resistors aborts the analysis under
       KLU.
     - Not used.
   * - ``ibis/make_ibis.py``
     - The pull-down and pull-up sweeps restarted many points by gmin stepping (9,192 Newton
       iterations for 62 points at fast), because the self-heating npn13G2's predictor divides
       by time steps that a DC sweep never sets.
     - 100 Gohm shunts from every node to ground in the driver decks (values move by at most
       20 nA), one sweep per state, and each saved vector released after its last stress line;
       11.1 to 12.8 CPU minutes for the rebuild instead of 24.7.
   * - ``ibis/make_ibis.py``
     - A short transient before the sweep cut its iterations tenfold but landed on a second DC
       solution of the driver deck, 0.585 A into the pin at 2.6 V.
     - The sweep stays the deck's first analysis.
   * - ``flow/config.mk``
     - Detailed routing rips up every net for three iterations from about 1,250 violations after
       its first, 9.5 minutes of wall on two cores, and the flow ran last in sign-off because its
       rows come last in the locked file, so CI waited on it alone.
     - ``make orfs`` builds the routed logic before sign-off, beside the IBIS rebuild, with a
       manifest that the ``flow`` bench checks. Skipping the timing repair on global-route
       parasitics saved 2.5 CPU minutes but took 0.17 ns of slow setup slack and was not kept.
   * - ``benches/ecl_front.sp``
     - The block deck's operating point at typical met NaN in a self-heating node and failed gmin
       and source stepping, so ``make block-ecl_front CORNER=typical`` stopped before its
       transient, while slow, cold and fast ran.
     - ``.options rshunt=1e11``. The deck then runs at typical with 0 order errors, and its worst
       Vbc is 0.416 V at a ck4 clock pair of the O slave (``xs2_o.xb2``), over the device rule;
       the lane at typical reads 0.377 V at a final-mux pair.

22. Second post-cursor tap
--------------------------

The failures below were met while the data path gained its post2 tap and the final stage its eight
muxes.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Block
     - Cause
     - Fix
   * - ``final_stage``, eight muxes
     - With the first cut (selector tail 10 mA at 26 ohm, input buffers at VCC - 0.08 V with a
       0.2 V swing) the deselected data pair, which carries only the 0.3 mA keep-alive, fell to
       0.369 V Vce at slow in the edge bench (schematic), because the keep-alive's Vbe is about
       0.63 V at 125 °C.
     - Selector tail 9 mA (swing 0.23 V) and input buffers at VCC - 0.11 V with a 0.15 V swing,
       which keeps the buffer's own Vbc. 0.432 V at slow (extracted), 8 mA less at typical, and
       the edge 0.1 ps slower than at 10 mA.
   * - ``final_stage`` clock buffer
     - With eight clock pairs on c8f its swing was raised from 0.24 to 0.29 V, which put the
       buffer's switching pair at 0.401 V Vbc at fast (edge bench, schematic).
     - Swing kept at 0.24 V. 12 mA at the same swing gained 0.45 ps at slow but needs a tail
       wider than the 96 um column, and was not taken.
   * - ``final_stage`` enable, layout
     - The inverter's ntap sat 0.08 um from the ThickGateOx that the pmosHV PCell draws 0.38 um
       beyond its own active, and DRC failed TGO.b in all eight muxes.
     - ntap moved 0.5 um away from the pMOS and its well widened.
   * - ``final_stage`` enable, pass device
     - With a 2 um by 2 um pass device, chosen because a 2 um by 0.5 um one pulled the shared
       ``tail_bias`` line 81 mV down when a tap turned on, each mux's gate line charged with a time
       constant of about 0.1 us, because the device's source sits 1 V above the substrate. The muxes
       were only partly on after the lane testbench's 40 ns power-up, and the final stage drew
       33.5 mA instead of about 85 mA (lane at typical, eyes 44.6 mV and 0.276 UI).
     - Pass device 10 um by 0.5 um. The gate lines settle with the shared line (1 % in 35 to 46 ns
       after an enable), at the price of an 84 to 92 mV dip of ``tail_bias`` when a tap turns on,
       which only a map change causes.
   * - Extracted ``final_stage``, floating nets
     - Magic leaves the body of each of the 77 rppd resistors as a floating node, which costs 15 to
       18 % of the edge bench's CPU time.
     - Left as extracted (part of the kit's PCell). Grounding or folding them onto the resistors'
       heads in a copy moved the edge by under 0.02 ps.
   * - ``benches/final_stage_edge.sp``
     - The bench has one meter for the whole block, so the current of a switched-off tap cannot be
       told from the others there.
     - The off tap's current is read from a second operating point of the rail check, which
       meters every supply terminal of the extracted block.
   * - ``scripts/rail_check.py``
     - The mux net pattern took letters only, so the post2 muxes' devices would have been charged
       to the buffer, and the operating deck had no drive for the post2 ports.
     - Digits in the mux name, post2 in the port patterns, and a test on the eight-mux port list.
   * - ``scripts/rail_check.py`` at slow
     - The eight-mux block's operating point met a singular matrix (``xfinalprelsb_e_top``) and a
       NaN in the self-heating network, and the run was refused.
     - The point starts from the solution without self-heating, as the large decks do.
   * - ``model/lane_model.sv``
     - ``$fscanf`` into elements of a two-dimensional int array of maps stopped Icarus 13 at run
       time ("argument 6 (a vpiConstant) is not assignable").
     - One one-dimensional array for each tap's count.
   * - ``scripts/tap_sweep.py``, map lines
     - ``map_lines`` padded the tap name to five characters, so post2 lines read "15 post2-" and
       the lane and the deck writer refused them.
     - Six characters.
   * - ``scripts/lane_model.py``
     - The fit's list of transient probes kept three taps while the deck probed four, so every fit
       stopped ("transient probes changed without the fit").
     - post2 probes added, and a test checks the probe slices against the fit map.
   * - ``scripts/tap_sweep.py``
     - Running every one of the 4991 four-tap maps in the Verilator model took 5.1 CPU minutes a
       corner (47 ms a map), over the model bench's whole budget.
     - Records formed from the model's identity (linear in the counts, odd cubic compression,
       linear network and channel), bounds widened by the check error, and every decoded map run
       on its own: 0.4 CPU minutes a corner, the same map and margin.
   * - model records
     - A 64-symbol settle left the previous map's tail, or the start of the run, in the first 16
       UI of each record (0.1 mV against the identity, 1.3 mV between a map run alone and in a
       batch), because the fitted network and channel responses last about 131 UI together.
     - The settle is as long as both responses plus 4 symbols (about 135).
   * - ``tests/test_ami.py``
     - The pulse test put the weights of a four-count map into three bits ("could not broadcast
       input array from shape (4,) into shape (3,)").
     - The model applies post2 at three bits, and the test expects the change at bits 3 to 6.
   * - ``benches/deemphasis.py``
     - A ``.nodeset`` of every node from another run's operating point stopped under KLU at nodes
       joined only by rppd. With 1e15 ohm shunts KLU accepts it, but Newton still ended in NaN in
       the npn13G2 thermal network for a neighbouring tap map, and for the same map the nodeset
       rows cost as much as gmin stepping.
     - Not used. Each run keeps its own operating point, found by gmin stepping without the futile
       direct Newton (100 iterations less).
   * - ``benches/deemphasis.py``
     - An operating point by transient took 727 to 842 iterations and landed 0.07 to 1.9 mV off
       the pad level.
     - Not used.
   * - ``benches/deemphasis.py``
     - Records cut short after the last symbol read moved the stress print (final-mux Vbc 0.4025
       instead of 0.4039 V at typical), because the later tap-stream edges no longer reached the
       final muxes.
     - The three stressed runs keep the whole record, and the other seven stop 0.14 ns after the
       centre of the last symbol read is sent.
   * - ``benches/deemphasis.py``
     - A 3 or 4 ps maximum step moved p = 0 by +0.015 and +0.035 dB, and a figure from one edge
       alone differed from the two-edge figure by up to 0.032 dB.
     - The 2 ps step and both edges stay.
   * - ``tb/logic_bench.sv``
     - With codes 6 and 7 valid, the tap load's time-out case had no stall, because it stalled
       the step with code 6 as an invalid map.
     - The time-out is set to 20 cycles, under the settle count of 32, and the map holds a post2
       code.
   * - ``tb/logic_bench.sv``
     - In Icarus 13 a check on ``$onehot`` of a slice's enables failed in all 64 uses although
       the enables equalled the expected one-hot value, and a task variable named ``before``
       stopped the compile with a syntax error.
     - The check compares the enables with 1 shifted by the code, which pins exactly one enable,
       and the variable is named ``previous``.
   * - ``tb/logic_bench.sv``
     - The time-out cases first expected the final muxes to stay off before every time-out, but
       the PRBS self-check runs with them on like the tap load, so that case failed.
     - The muxes are expected on before the tap load and self-check time-outs and off after
       every time-out.

23. Datasheet statements
------------------------

The faults below were in the documents, not the circuit.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Block
     - Cause
     - Fix
   * - ``lane_top`` (datasheet 3.1)
     - In ngspice 45 an instance line of ``lane_top`` (166 ports) renames each node that is also
       a ``.param`` name, so ``vcc`` and ``vdd`` become ``{vcc}`` and ``{vdd}`` without a
       message; a deck that named its supply nodes after its supply parameters left the lane's
       supplies open. The lane bench names them ``vcc_die``, ``vdd_die`` and ``vss_die``, so no
       bench saw it, and the datasheet did not say it.
     - Section 3.1 says that the supply ports must be connected to nodes of other names.
   * - ``trim_loop`` (datasheet 4.3)
     - Section 4.3 and the comment above the search in ``rtl/trim_loop.sv`` called the trim code
       the code nearest the balance, while each flip code is the lowest code judged to carry too
       much LSB current, so with no comparator offset the code lies up to one code above the
       balance, as section 8.3 says.
     - Both now say that the code lies up to one code above the offset-free balance.

24. Drawn final stage, substrate ties
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Cause
     - Fix
   * - ``layout/final_stage.py``, ck8 buffer
     - The buffer column had one substrate tie, below its tail's lower nMOS row, so the middle
       of the upper row's top edge (x 325.5 to 332.5 um, y 43.8 to 47.6 um) lay about 24 um
       from it, over the 20 um of LU.b. The kit's deck passes an active area that comes within
       20 um of a tie anywhere, so sign-off's DRC did not show it.
     - A ptap row over the upper row (y 48.4 to 49.2 um), as over the muxes' tails, joined to
       the row's source bar by three Metal2 straps. A klayout.db script outside the project
       finds no part of an nMOS active area over 20 um from a p-tap on the GDS of commit
       e46c34b; DRC, LVS and the block's four rows pass (``signoff run
       signoff/final_stage.toml``, same commit).
