.. ============================================================================
.. design_review.rst  review findings of the plan and their cover
.. ============================================================================

Design review
=============

1. Findings
-----------

The findings come from readings of the plan against the requirements and the kit's model files by
hand calculation before design work (R rows), a second reading of the plan (C1 to C4) and a reading
of the first lane and its runs (L1 to L11). The table below gives each finding with its failing
case, severity, fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - rsil rises by 3100 ppm/K and 14% at wcs, so 16 legs of 800 ohm reach 74.5 ohm a side at
       125 °C and return loss falls to 7 dB with 300 fF on the pad.
     - blocks a row
     - 640 ohm a leg (40 ohm a side at typical, 27 to 60 ohm over corners). The pad node could
       not be held to 280 fF, so a series output coil was added (L2).
     - ``return_loss`` bench at every corner, printing R and C of the driver node and the coil's
       L, R and Q.
   * - R2
     - The predriver input pair sat 0.6 V forward-biased base to collector, because data at VCC
       levels met a predriver low level of VCC - 0.6 V.
     - breaks the device rule
     - Level plan: final mux high at VCC - 0.1 V, predriver 0.2 V swing from VCC - 0.2 V.
     - Every circuit bench prints ``vbc_max_v``, ``vce_min_v`` and ``vce_max_v``.
   * - R3
     - A 1.6 Vppd fallback at 32 mA puts the output pair 0.5 to 0.66 V forward base to collector.
     - blocks the eye rows if taken
     - No fallback. The driver current stays at 21 mA and the eye is won with the taps.
     - ``lane`` Vbc print and the eye rows ``eye_height`` and ``eye_width`` at slow.
   * - R4
     - rsil CML loads are 1.49 times larger at slow, so the final mux edge grows to 26 ps and
       fixed-current stages change swing.
     - blocks the eye at slow
     - rppd for every CML load, ladder and bias resistor, rsil only for the back-termination.
     - Final-mux block bench at slow (``benches/ecl_back.sp``, since removed, now the final
       stage's edge bench) and the ``model`` bench's tap sweep at slow.
   * - R5
     - No run made a trim code from the real logic at slow, cold, fast or for a mismatch sample.
     - blocks rlm and prbs_corners
     - Each bench fits the model at its own corner and runs the RTL around it.
     - ``rlm`` at every corner and 8 mismatch samples and ``lane`` at every corner, each printing
       the code, the final state and the cycles against the time-out;
       ``tests/test_trim_fit.py`` moves the code with an offset planted in the replica.
   * - R6
     - A decoder phase fixed over corners misses the slow eye, because the path from ck8 to the
       pad moves about 20 ps.
     - blocks prbs_corners
     - The decoder recovers its phase from the waveform and prints it.
     - ``tests/test_decoder.py`` (centred, quarter-UI offset, garbled record) and the phase
       printed by ``lane``.
   * - R7
     - The IBIS-AMI agreement row ran at the cold corner, for which no IBIS data existed.
     - blocks ami_agreement
     - A second [Model] from the cold run, ``pamdrv13_tx_cold`` in ``ibis/pamdrv13.ibs``,
       which the AMI model's cold corner pairs with.
     - ``make ibis`` builds the cold model, and sign-off holds the committed file equal to the
       rebuilt one. The ``lane`` bench at cold prints ``ami_eye_error_pct`` from that model
       (10.60 % in the sign-off run, datasheet section 16.4).
   * - R8
     - The agreement rows compared a peak-distortion eye with a record eye, which differ by 25 to
       50% with no model error.
     - blocks the agreement rows
     - All eyes come from the same 140-symbol record and sampling rule.
     - ``tests/test_decoder.py`` case in which the record eye and the peak-distortion eye differ;
       the model's record eye through the same decoder (``model`` bench, ``tests/test_model_eye.py``);
       the AMI eye through the same decoder (``lane`` bench, ``scripts/ami_lane.py``).
   * - R9
     - The package drop was left out of headroom, and a bench clock at VCC - 0.8 V forward-biased
       the clock pair by 0.44 V.
     - degrades margin
     - Headroom against the die supply, bench clocks at VCC - 0.95 V into single-level ckbuf pairs.
     - ``lane`` at cold runs with the package network and prints the lowest die VCC and the
       worst Vbc.
   * - R10
     - 140 symbols plus about 30 UI of pipeline and channel delay did not fit the transient.
     - minor
     - The lane transient covers the latency.
     - ``prbs_typical_count``.
   * - R11
     - The CMOS-to-ECL crossing was never exercised, because the lane starts at the lines.
     - degrades margin
     - The ``branch`` bench loads the branch with a level shifter and the first ECL latch.
     - ``branch`` bench, printing the crossing margin.
   * - C1
     - At slow the branch delay can push the line edge into the ck2 capture edge while the branch
       still counts no error at its own output, and the lane's line sources carry no delay.
     - blocks prbs_corners
     - ``branch.bit_errors`` is counted after the first ECL latch, its margins are rows of the
       project's own configuration, and the lane's line sources carry the measured branch delay.
     - ``branch`` bench and the rows ``branch_setup_margin`` and ``branch_hold_margin``. The
       bench showed the case at slow and cold (19 and 14 errors with ck2 at 400 ps), and the
       ck2 phase moved to 100 ps. The bench runs at all four corners.
   * - C2
     - A tap map chosen for each corner is never simulated at the other corners, while the product
       runs one register setting everywhere.
     - blocks the eye and PRBS rows
     - One tap map for the channel, recorded in ``settings/tap_map.txt`` and used at every corner.
     - ``make tap-sweep`` chooses the map over four corners in the model; ``lane`` reads it at
       every corner; the row ``tap_map_drift`` holds the ``model`` bench to it.
   * - C3
     - The crossing from the gearbox on clk250 to the CMOS tree on ck250m has no phase and no output
       constraint, so the flow reports no slack on it.
     - degrades margin
     - ck250m rises 3.0 ns after clk250, and the flow's output delays on ``lines``
       (``flow/gearbox_crossing.tcl``, 0.18 ns and -0.09 ns) are the branch's worst measured
       capture window over the corners with 100 ps of guard band.
     - ``branch`` bench measuring the window at every corner, with the rows
       ``gearbox_setup_cover`` and ``gearbox_hold_cover``; the ``flow`` bench's slack on
       ``lines`` against ck250m (datasheet sections 5.3, 6.7 and 14).
   * - C4
     - Static controls from 1.2 V logic reach the VCC blocks with no level shifter, so a pMOS switch
       at 2.2 V keeps 1.06 V of gate drive when it should be off.
     - breaks the switch matrix
     - ``static_ls``, an sg13_hv level shifter with VDD and VCC ports, on every tap enable and
       trim bit.
     - ``lane`` drives every enable and code bit through ``static_ls`` at the corner's VDD.

2. Review of the first lane
---------------------------

The first transistor lane was read as a designer would at a review, with short operating-point
experiments at the slow corner. The plan was then revised (clock levels, output coil, one tap map
over four corners, CPU budgets) and read once more by hand calculation, which added L8 to L11. The
table below gives each finding in the same form. Figures of the runs that cover them are in the
datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At slow the branch bench's operating point failed at the level shifter's cascode, so
       neither the branch bench nor the lane ran there.
     - blocks the eye rows and prbs_corners
     - The branch bench starts in two steps: an operating point with the npn13G2 self-heating off
       gives every node, thermal nodes included, as ``.nodeset`` for the real deck, and where
       that start fails, its solution at 25 °C is the ``.nodeset`` of the start at the bench's
       temperature. The lane starts from the operating point of a 40 ns power-up with static
       clocks. Self-heating is on in every figure.
     - ``branch`` and ``lane`` at slow; ``tests/test_spice_start.py``.
   * - L2
     - The pad node was 373 fF a side at typical and 419 fF at slow, so return loss was 5.8 to
       8.0 dB at the four corners.
     - blocks return_loss
     - ``out_coil``, a TopMetal2 spiral of about 0.53 nH a side between the driver node and the
       pad, modelled from the current-sheet formula with skin effect and substrate capacitance.
     - ``return_loss`` at every corner, printing the coil's L, R and Q at 8 GHz;
       ``tests/test_coil_model.py``.
   * - L3
     - A fixed 0.65 V shift in ckbuf left the clock pairs 0.42 to 0.51 V forward base to
       collector.
     - breaks the device rule
     - Each ckbuf's tail is a replica Vbe over rppd, so its level tracks Vbe and its swing
       cancels the rppd spread.
     - ``lane`` and ``branch`` printing the worst Vbc, Vce and tail margin with their devices at
       every corner; ``tests/test_npn_stress.py``.
   * - L4
     - The lane spent 15 of its 28.5 ns settling and CI took 42 minutes with four benches.
     - blocks CI's time limit
     - The lane settles for 2 ns after its power-up operating point and ends 28 UI after its last
       symbol, with smooth source edges and 5 ps steps; its branch figures come from 32 bits.
     - ``cpu_minutes`` printed by every bench and ``ci wall time`` printed by ``.ci/run``.
   * - L5
     - The tap map was a zero-forcing estimate with an ideal driver, not a sweep.
     - blocks the tap sweep and the eye rows
     - ``make tap-sweep`` sweeps every map in the fitted model at four corners and keeps the one
       with the largest smallest normalised margin.
     - ``model`` bench, row ``tap_map_drift``; ``tests/test_tap_sweep.py``.
   * - L6
     - The 140-symbol record holds no worst pattern of the post-cursor tail, so its eye flatters.
     - hides margin loss
     - The model prints the PRBS13 eye and the SER 1e-6 estimate beside the record eye.
     - ``model`` bench (``model_ser_eye`` stretch row).
   * - L7
     - The final muxes draw 78 mA against a 42 mA budget.
     - minor
     - None. The energy row holds at typical.
     - Row ``energy``.
   * - L8
     - In the final mux at cold there was almost no window between the Vbc rule and the tail's
       compliance.
     - breaks a device rule or starves the 16 GBd stage
     - Final-mux selector pairs at 1 mA an emitter with keep-alives, ck8's bench common mode at
       VCC - 1.1 V, and tails judged by Vds over Vdsat.
     - ``lane`` printing the smallest tail margin with its device at every corner.
   * - L9
     - The CPU table was short, and a circuit fault aimed at the lane would rerun it at every
       corner.
     - degrades margin
     - CPU budgets a bench, and the circuit fault ``replica_ladder_unequal`` aimed at
       ``rlm_trimmed``. The second circuit fault, ``post_minus_unexchanged``, is aimed at the
       short ``deemphasis`` bench with one entry, and the layout fault ``ck_n_via_short`` at
       LVS of the drawn block alone. The ``deemphasis`` bench still takes several times its
       budget of one CPU minute (datasheet section 9).
     - ``[[fault]]`` entries in ``signoff/lane.toml`` and ``signoff/final_stage.toml``, and
       ``ci wall time``.
   * - L10
     - Nothing tied the committed tap map to the circuits as they are.
     - degrades margin
     - ``settings/tap_map.txt`` records each corner's margin for the map and the best margin; the
       ``model`` bench recomputes both.
     - Row ``tap_map_drift`` (at most 5%).
   * - L11
     - The offset cancellation holds only while both flip points lie on the DAC, and a 30 mV
       offset puts one off it at fast.
     - degrades margin
     - Comparator input devices of 8 um2 and larger replica tails; the code margin with a
       3-sigma offset is printed at every corner.
     - ``rlm`` printing both flip codes and ``code_margin`` at every corner; ``model`` printing
       ``trim_code_margin``.

3. Review of the signed-off lane and of the output conditions
--------------------------------------------------------------

The signed-off lane was read again as a designer would at a review: its cells, the lane top level,
the benches, the drawn final stage and its script, the pending list and a clean-clone sign-off run,
with the whole lane also run at two crossed corners and on two channels that the benches were never
tuned on (S1 to S8). The plan's answer to those findings, its output conditions and protection, the
second post-cursor tap and the 20 GBd bin, was then read by hand calculation and four short
operating points of kit devices (P1 to P5). The table below gives each finding in the same form.
Figures of the runs that cover them are in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No clamp joined VCC and VSS, so a 2 kV zap into VCC put at least 3.2 V on the decap path
       and several volts more at the pad, where 32 collectors sit behind the coil.
     - the pads would fail ESD qualification
     - ``rail_clamp``, an RC-triggered sg13_hv clamp in the lane top level, with its capacitance
       and leakage simulated, and four diodes to VCC and one to VSS at each pad (P3).
     - ``esd`` bench, 16 pad zaps and a rail zap (clamp 1.29 A, rails 2.94 V), row
       ``esd_vcb_1kv``; lane at typical with the clamp in place (datasheet section 18). The pad
       voltage is printed but held by no row, since the row was set on the collector-to-base
       voltage (P3).
   * - S2
     - Every bench tied the far end to VCC. AC-coupled, the back-termination carries all the DC
       current, the pad's common mode falls and the driver pairs go forward base to collector.
     - a condition of use that no document stated
     - DC coupling, 50 ohm a side to the slice's own VCC, is an operating condition in the
       datasheet and in the IBIS file's [Notes]. The lane runs one AC-coupled case at slow as a
       record (``--ac-coupled``, ``make lane-ac``).
     - ``make lane-ac`` at slow: 0 of 127 errors, driver pairs 0.656 V forward and 0.122 V Vce,
       so AC coupling is not supported (datasheet section 5.4); ``tests/test_ibis.py`` checks the
       note.
   * - S3
     - The final stage's TopMetal1 rails had pins at one end, and the extracted netlist holds no
       resistance. The rail check on that drawing gave a VCC drop of 31.6 to 59.4 mV and a VSS
       rise of 12.9 to 23.8 mV at the far muxes.
     - degrades margin on the fastest nodes
     - TopMetal2 straps over the rails with pins at both ends, the tail bias copied as a current
       against the bias cell's own ground (port ``bias_vss``), and a rail check from the GDS.
     - Rows ``final_stage_vcc_drop`` and ``final_stage_vss_rise`` (bench ``rails`` of
       ``signoff/final_stage.toml``, worst 4.19 and 2.56 mV at slow); ``tests/test_rail_check.py``;
       the ``tool:`` row ``rail_resistance`` on the pending list.
   * - S4
     - The device rule failed at reachable crossings: predriver pairs 0.43 to 0.45 V Vbc, driver
       pairs 0.37 to 0.39 V Vce at 125 °C, a second-stage ECL pair at 0.415 V and a final-mux pair
       at 0.28 V Vce in the whole lane.
     - breaks the device rule
     - Predriver loads of 175 ohm a side (swing 0.15 V), the return-loss bench's driver bases from
       predriver loads, the crossings judged in ``signoff/crossed.toml``, and the whole lane at the
       crossings as the target ``make crossed-lane``. ECL latch and selector loads 5.0 um long
       instead of 5.5 um, about 8 % less swing, for the hold pairs at high VCC. The final-mux
       case is not mended.
     - ``signoff/crossed.toml`` (11 of 11 rows met); ``make crossed-lane`` at 1c2ad08, which
       decodes 0 of 127 at every crossing and meets the rule at four of them, with a second-stage
       latch's hold pair at 0.409 V at slow_cold_high (datasheet section 17.4); after the load
       change ``make crossed ONLY=slow_cold_high BENCHES=branch`` reads 0.371 V (0.404 V before),
       and ``make crossed-lane ONLY=slow_cold_high`` at ab578c9 keeps every ECL pair at or under
       0.375 V while a final-mux pair reaches 0.401 V. With the four-tap data path (final-mux
       selector at 9 mA, buffers 0.11 V under VCC) ``make crossed-lane ONLY=slow_cold_high`` at
       0abe890 keeps every signal pair at or under 0.376 V; the other four crossings were last
       run at 1c2ad08.
   * - S5
     - The lane printed no setup or hold at the ck4 stage, the tap chains or the final muxes, so
       zero errors proved a margin above zero but not its size.
     - degrades margin unseen
     - ``scripts/crossings.py`` measures each crossing from the lane's own waveforms, with the
       final mux's setup and hold taken to its opening and closing edges. Each slave latch closes
       on the edge that opens its master, so a cap_cmim across each master output (48 fF) and
       each tap output (20 fF) sets its hold.
     - Rows ``crossing_ck4_setup`` to ``crossing_final_hold`` (at least 10 ps) at four corners
       in the lane; ``tests/test_crossings.py`` (datasheet section 6.10).
   * - S6
     - On a channel with more delay the decoder locked early and the bench refused at the model
       step without printing the lane's errors or eyes, and at a crossed corner the AMI step
       refused with no lane figure printed. The model's width error was unseen.
     - a failing lane was reported as not measured
     - The record is sized from the branch's and the channel's measured delays, the transistor
       figures are printed before the model and AMI steps, ``model_width_error_ui`` is printed,
       and ``--skip-ami`` leaves the AMI step out at a corner that the AMI model does not hold.
     - ``tests/test_behavioural_lane.py`` (a channel 10 UI longer decodes with 0 errors),
       ``tests/test_lane_steps.py`` (a closed eye prints its errors first); the lane at typical,
       slow and fast.
   * - S7
     - The supply current was not broken down by block, and two more final muxes at the present
       current would take the slice over 20 pJ/bit.
     - blocks the energy row of the second post tap
     - Each block group takes VCC through its own 1 mOhm measurement shunt, and the lane prints
       the group currents and the far-end termination's share. The eight-mux budget is set by P2.
     - Lane at typical, slow and fast (final stage 104.5 of 221.8 mA at typical, datasheet
       section 11.1).
   * - S8
     - ``benches/final_mux_edge.sp`` instantiated a cell that no longer existed, seven
       ``ecl_back`` decks were referenced only by each other, and two layout runs at once collide
       in the kit's PCell library.
     - minor
     - The stale decks are removed, the two decks that the final stage's edge bench sources are
       renamed for it, and layouts run one at a time.
     - ``make blocks CORNER=typical`` (``ecl_front`` and ``driver`` both exit 0 at the time);
       the final stage's edge bench gives identical figures before and after the rename;
       ``tests/test_ecl_front_measure.py``, ``tests/test_final_stage_edge.py``. Later the
       ``ecl_front`` deck stopped at its operating point at typical; with 100 Gohm node shunts
       it runs again with 0 order errors (the deck with the option, run once by hand at typical).
   * - P1
     - An RC-triggered rail clamp fires through the lane's sub-nanosecond power-up, about 150 mA
       and 30 pJ/bit.
     - blocks the energy row
     - The clamp's trigger starts charged to VCC by ``.ic`` in the lane, and the datasheet states
       a VCC ramp of no less than 20 us, 20.8 trigger time constants at typical. The lane stops
       when an ``.ic`` names a node that the deck lacks.
     - Lane at typical with the clamp (56 pA, 18.61 pJ/bit); the ``esd`` bench's ramp, 5 % step
       and rail zap, row ``esd_clamp_off``.
   * - P2
     - The eight-mux budget of 94 mA was what six muxes draw, which would slow each selector's
       edge to about 25 ps at slow.
     - blocks the final stage's edge row
     - Eight muxes at 9 mA into the same 26 ohm loads (the edge follows the load, not the tail),
       input buffers at 1.2 mA, 106.8 mA for the block with all eight on at typical. The post2
       tap carries no slice with the chosen map, so its two muxes are switched off by the logic's
       ``mux_on`` (24.4 mA less), and the first ECL stage runs at 4 tail units (12.4 mA less).
     - The final stage's edge row at four corners (22.28 ps at slow, extracted), its rail check's
       currents with all on and post2 off, the lane's group currents and the energy row at
       typical.
   * - P3
     - One diodevdd_2kv of about 8.3 ohm leaves the pad about 10 V over VCC at 2 kV, against a
       BVcbo of 3.8 V.
     - blocks the ESD row
     - The pad's 150 fF is spent on four diodevdd_2kv and one diodevss_2kv with a 19 fF
       remainder, and the row holds the driver's collector-to-base voltage at 1 kV.
     - ``esd`` bench, rows ``esd_vcb_1kv`` (2.19 V) and ``esd_vcb_2kv`` (stretch, 3.47 V).
   * - P4
     - The CPU table did not fit CI's hour at the measured packing, with the de-emphasis bench at
       4.6 to 5.9 CPU minutes a corner.
     - blocks the CI limit
     - The de-emphasis transients start from their operating points by gmin stepping alone and the
       unstressed ones stop after the last symbol read, in three ngspice sessions at once; the IBIS
       rebuild's sweeps converge through 100 Gohm node shunts; the logic is routed by ``make orfs``
       on six cores before sign-off. With the four-tap data path the lane (19.4 to 22.6 CPU
       minutes a corner), the de-emphasis bench (8.3 to 10.6 for ten transients), the supply bench
       (28.2), the IBIS rebuild (18.6) and the flow (32.0) stay over their budgets, and ``make
       test`` runs the lane at ten jobs so the late supply runs overlap the rest. The 20 GBd record is not built yet.
     - ``.ci/run`` on clean clones: 2975 s at b38244a, 3821 s at 9381f2c with a second run sharing
       the machine for its last 22 minutes (limit 60 minutes, aim 45), the ten-job setting not run
       as a whole; each bench's printed CPU minutes; pending rows ``lane_cpu``, ``deemphasis_cpu``,
       ``flow_cpu`` and ``bench_cpu``.
   * - P5
     - The rlm and return-loss decks read predriver pairs at 0.43 to 0.45 V Vbc and driver pairs at
       0.376 V Vce at three crossings, and nothing in the plan changed those levels.
     - breaks the device rule
     - Predriver loads of 175 ohm a side instead of the plan's Vbe-over-rppd load current, whose
       swing would shrink to about 0.10 V at 125 °C (datasheet section 19).
     - ``signoff/crossed.toml`` rows ``crossed_predriver_*`` and ``crossed_driver_*``, all met.
