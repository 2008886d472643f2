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
     - Final-mux block bench at slow (``benches/ecl_back.sp``) and the ``model`` bench's tap
       sweep at slow.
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
